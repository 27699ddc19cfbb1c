# Library cell: the common-centroid pattern (A B B A A B B A), 4 units a side, so the abba branch
# of pl::diffpair is drawn and signed off too.
lappend auto_path [file join [pwd] lib]
package require peaklatch
pl::diffpair -units 4 -nx 1 -pattern abba
quit -noprompt
