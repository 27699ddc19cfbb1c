# Reference cell: the 4-unit pair, abab (architecture 3.1's cross-coupled pair size; 3 units at
# the sized point).
lappend auto_path [file join [pwd] lib]
package require peaklatch
pl::diffpair -units 4 -nx 1
quit -noprompt
