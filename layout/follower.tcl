# Reference cell: one npn13G2 unit, Nx = 1; benches/follower.sp biases it at the slice's sink
# current (isink, benches/lib/slice_levels.inc).
lappend auto_path [file join [pwd] lib]
package require peaklatch
pl::follower -units 1 -nx 1
quit -noprompt
