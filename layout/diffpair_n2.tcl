# Library cell: 2 units a side, abab, the pair that pl::clockpair places whole inside
# pl_clockpair_n2_nx1_sig, signed off on its own (the sizing's cross pair had 2 units before it
# took 3). pl::clockpair draws the same cell, so the Makefile runs this script first.
lappend auto_path [file join [pwd] lib]
package require peaklatch
pl::diffpair -units 2 -nx 1
quit -noprompt
