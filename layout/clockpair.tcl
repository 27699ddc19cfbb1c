# Reference cell: the slice's clock pair (2 units a side, Nx = 1, on the latch's tail),
# with the signal wire beside the shields that the clock_coupling row measures.
lappend auto_path [file join [pwd] lib]
package require peaklatch
pl::clockpair -units 2 -nx 1 -signal 1
quit -noprompt
