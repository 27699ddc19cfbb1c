# Peaklatch layout primitives for Magic (IHP SG13G2): package require peaklatch
package ifneeded peaklatch 0.1 [list source [file join $dir peaklatch.tcl]]
