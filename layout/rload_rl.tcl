# Reference cell: the slice's latch load pair, RL = 500 ohm a side at tt (architecture 3.1's
# starting number; the sizing step regenerates it by parameters only): four rppd segments of
# w = 1 um, l = 7.42 um in parallel a side, common-centroid abba (A B B A | B A A B): 1976 ohm a
# segment by the kit's card, and each segment's Via1 and Via2 (9 ohm each in Magic's extraction)
# bring the side to 500 ohm.
lappend auto_path [file join [pwd] lib]
package require peaklatch
pl::rload -w 1 -l 7.42 -units 4 -pattern abba
quit -noprompt
