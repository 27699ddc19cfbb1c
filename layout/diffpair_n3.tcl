# Reference cell: the sized slice's track pair, 3 units a side (design/slice_sizes.json), abab.
lappend auto_path [file join [pwd] lib]
package require peaklatch
pl::diffpair -units 3 -nx 1
quit -noprompt
