# Peaklatch: layout primitives for IHP SG13G2, drawn in Magic.
# Load with:  lappend auto_path lib; package require peaklatch
# Each primitive is a procedure in namespace pl that takes named parameters (-name value),
# draws one cell, writes $pl::builddir/layout/NAME.mag and $pl::builddir/gds/NAME.gds, and
# returns the cell's name. Dimensions are microns on the 5 nm grid.
package provide peaklatch 0.1

namespace eval pl {
    variable libdir [file dirname [file normalize [info script]]]
    variable builddir build   ;# relative to Magic's working folder (the project root)
    variable devgeom [dict create]
    variable cellinfo [dict create]
    variable curpins [dict create]
    variable grid 0.005       ;# the kit's manufacturing grid, um
}

source [file join $pl::libdir rules.tcl]
source [file join $pl::libdir util.tcl]
source [file join $pl::libdir devices.tcl]
source [file join $pl::libdir diffpair.tcl]
source [file join $pl::libdir guardring.tcl]
source [file join $pl::libdir rseg.tcl]
source [file join $pl::libdir rload.tcl]
source [file join $pl::libdir follower.tcl]
source [file join $pl::libdir tailmirror.tcl]
source [file join $pl::libdir clockpair.tcl]
