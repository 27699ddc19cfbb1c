# Makes one npn13G2 device cell (GDS, geometry, .mag) for the build: NX and LE from the environment.
lappend auto_path [file join [pwd] lib]
package require peaklatch
pl::npn $env(NX) $env(LE)
quit -noprompt
