# Reference cell: the larger pair, 8 units a side (architecture 3.1: the preamp and track-pair size), abab.
lappend auto_path [file join [pwd] lib]
package require peaklatch
pl::diffpair -units 8 -nx 1
quit -noprompt
