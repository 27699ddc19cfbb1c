# Reference cell: the averaging chain's half segment R1/2 = 100 ohm (R0/R1 = 2 with R0 = 400 ohm,
# architecture 3.1): rppd w = 2 um, l = 0.5 um, about 100 ohm at tt by the kit's card.
lappend auto_path [file join [pwd] lib]
package require peaklatch
pl::rseg -w 2 -l 0.5
quit -noprompt
