# Reference cell: the smaller pair, 4 units a side (architecture 3.1: the cross-coupled pair size), abab.
lappend auto_path [file join [pwd] lib]
package require peaklatch
pl::diffpair -units 4 -nx 1
quit -noprompt
