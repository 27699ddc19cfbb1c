# Reference cell: a load pair of 400 ohm a side at tt, the slice's preamp load R0 at architecture
# 3.1's starting numbers and its latch load RL at the sized point (design/slice_sizes.json): four
# rppd segments of w = 1 um, l = 5.86 um in parallel a side, interleaved abab: 1575 ohm a segment
# by the kit's card, and each segment's Via1 and Via2 (9 ohm each in Magic's extraction) bring the
# side to 400 ohm.
lappend auto_path [file join [pwd] lib]
package require peaklatch
pl::rload -w 1 -l 5.86 -units 4 -pattern abab
quit -noprompt
