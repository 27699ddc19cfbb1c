# Reference cell: a segment of the reference ladder, 50 ohm: rppd w = 4 um, l = 0.5 um, about
# 50 ohm at tt by the kit's card.
lappend auto_path [file join [pwd] lib]
package require peaklatch
pl::rseg -w 4 -l 0.5
quit -noprompt
