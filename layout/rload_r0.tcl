# Reference cell: the slice's preamp load pair, R0 = 400 ohm a side at tt (architecture 3.1's
# starting number; the sizing step regenerates it by parameters only): four rppd segments of
# w = 1 um, l = 5.86 um in parallel a side, interleaved abab: 1575 ohm a segment by the kit's card,
# and each segment's Via1 and Via2 (9 ohm each in Magic's extraction) bring the side to 400 ohm.
lappend auto_path [file join [pwd] lib]
package require peaklatch
pl::rload -w 1 -l 5.86 -units 4 -pattern abab
quit -noprompt
