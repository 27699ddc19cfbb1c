# Reference cell: the sized slice's averaging-chain half segment R1/2 = 150 ohm (R0/R1 = 1 with
# R0 = 300 ohm, design/slice_sizes.json): rppd w = 2 um, l = 0.89 um, about 150 ohm at tt by the
# kit's card.
lappend auto_path [file join [pwd] lib]
package require peaklatch
pl::rseg -w 2 -l 0.89
quit -noprompt
