# Reference cell: the sized slice's track pair and cross-coupled pair, 3 units a side each
# (design/slice_sizes.json), abab.
lappend auto_path [file join [pwd] lib]
package require peaklatch
pl::diffpair -units 3 -nx 1
quit -noprompt
