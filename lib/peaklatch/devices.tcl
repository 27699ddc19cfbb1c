# Device layer: the kit's devices as cells the primitives place.
#
# npn13G2 comes from the kit's KLayout PCell (library SG13_dev), written to GDS by
# lib/pcell/npn13g2.py under `klayout -zz -r`, and read into Magic after `gds readonly true`,
# which keeps the PCell's layers as drawn (Magic's own npn generator gives GDS that the kit's
# DRC deck refuses). The script also writes NAME.tcl with the device's ring and pin boxes,
# which the primitives read so that they draw around any Nx and le.
# Seen here: `gds write` of a cell that places these devices prints "N problems occurred" (25 for
# one pair of units), each a sliver 0.03 um wide at the seam where the PCell's substrate-ring
# polygon closes on itself. Magic copies the readonly device's GDS unchanged, and the kit's DRC
# deck and the LVS of every signed-off pair pass on the written file.

# The cell name of an npn13G2 of the given size: pl_npn13g2_le0p90_nx1.
proc pl::npn_name {nx le} {
    return "pl_npn13g2_le[pl::numtag $le]_nx$nx"
}

# Make sure the device's GDS and geometry exist (write them with KLayout if not, and then its
# .mag too), read it into Magic once, and return its cell name. Its geometry is in pl::devgeom.
# The build makes each device first (layout/device.tcl), so parallel cell runs only read it.
proc pl::npn {{nx 1} {le 0.9}} {
    variable builddir
    variable devgeom
    variable libdir
    set name [pl::npn_name $nx $le]
    set gds [file join $builddir gds dev $name.gds]
    set tcl [file join $builddir gds dev $name.tcl]
    set made 0
    if {![file exists $gds] || ![file exists $tcl]} {
        if {![info exists ::env(PDK_ROOT)]} {
            error "pl::npn: PDK_ROOT is not set; the npn13G2 PCell cannot be drawn"
        }
        set ::env(KLAYOUT_PATH) [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech klayout]
        # The kit's PCell library writes preprocessed modules to the temp folder under fixed names
        # (via_stack_code_pre.py) and deletes them, so two KLayout runs at once break each other:
        # give each run a folder of its own.
        set tmp [file normalize [file join $builddir tmp $name]]
        file mkdir $tmp
        set saved [array get ::env TMPDIR]
        set ::env(TMPDIR) $tmp
        set failed [catch {exec klayout -zz -r [file join $libdir .. pcell npn13g2.py] \
            -rd nx=$nx -rd le=$le -rd out=$gds >@ stdout 2>@ stderr} err]
        unset ::env(TMPDIR)
        array set ::env $saved
        file delete -force $tmp
        if {$failed} { error "pl::npn: KLayout failed on the npn13G2 PCell: $err" }
        set made 1
    }
    if {![dict exists $devgeom $name]} {
        source $tcl
    }
    if {[lsearch -exact [cellname list allcells] $name] < 0} {
        set here [cellname list self]
        gds readonly true
        gds read $gds
        if {[lsearch -exact [cellname list allcells] $name] < 0} {
            error "pl::npn: $gds holds no cell $name"
        }
        if {$made} {
            set dir [file normalize [file join $builddir layout]]
            file mkdir $dir
            load $name
            cellname filepath $name $dir
            save
        }
        if {$here ne "" && $here ne "(UNNAMED)"} { load $here }
    }
    return $name
}

# Geometry of a device: pl::geom NAME KEY -> {x1 y1 x2 y2} or a number.
proc pl::geom {name key} {
    variable devgeom
    return [dict get $devgeom $name $key]
}

# Place a cell with its origin at x y (um), unrotated, and return the instance's use name.
proc pl::place {cell x y {use ""}} {
    box values 0 0 0 0
    getcell $cell child 0 0 parent [pl::snap $x]um [pl::snap $y]um
    if {$use ne ""} {
        identify $use
    }
    return $use
}
