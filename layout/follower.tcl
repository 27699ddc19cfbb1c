# Reference cell: one npn13G2 unit, Nx = 1; benches/follower.sp biases it at the slice's 0.15 mA sink.
lappend auto_path [file join [pwd] lib]
package require peaklatch
pl::follower -units 1 -nx 1
quit -noprompt
