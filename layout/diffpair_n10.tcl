# Reference cell: the sized slice's preamp input pair, 10 units a side (design/slice_sizes.json),
# abab.
lappend auto_path [file join [pwd] lib]
package require peaklatch
pl::diffpair -units 10 -nx 1
quit -noprompt
