# Reference cell: the sized slice's cross-coupled pair, 2 units a side (design/slice_sizes.json),
# abab. pl::clockpair draws the same cell inside pl_clockpair_n2_nx1_sig (the Makefile orders the
# two runs).
lappend auto_path [file join [pwd] lib]
package require peaklatch
pl::diffpair -units 2 -nx 1
quit -noprompt
