# Reference cell: the preamp's common-base stage, two npn13G2 unit devices (Nx = 1), collector port C.
lappend auto_path [file join [pwd] lib]
package require peaklatch
pl::follower -units 2 -nx 1 -collector C
quit -noprompt
