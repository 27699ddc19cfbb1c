# Reference cell: the larger pair, 8 units a side, abab: the preamp's size (architecture 3.1 and
# the sized point; architecture 3.1's track pair too, 3 units at the sized point).
lappend auto_path [file join [pwd] lib]
package require peaklatch
pl::diffpair -units 8 -nx 1
quit -noprompt
