# Reference cell: 2 units a side, abab: the sized slice's cross-coupled pair
# (design/slice_sizes.json), and the pair that pl::clockpair places whole inside
# pl_clockpair_n2_nx1_sig. pl::clockpair draws the same cell, so the Makefile runs this script first.
lappend auto_path [file join [pwd] lib]
package require peaklatch
pl::diffpair -units 2 -nx 1
quit -noprompt
