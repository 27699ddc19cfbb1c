# Reference cell: the sized slice's preamp load pair, R0 = 300 ohm a side at tt
# (design/slice_sizes.json): four rppd segments of w = 1 um, l = 4.33 um in parallel a side,
# interleaved abab: 1182 ohm a segment by the kit's card, and each segment's Via1 and Via2 (9 ohm
# each in Magic's extraction) bring the side to 300 ohm.
lappend auto_path [file join [pwd] lib]
package require peaklatch
pl::rload -w 1 -l 4.33 -units 4 -pattern abab
quit -noprompt
