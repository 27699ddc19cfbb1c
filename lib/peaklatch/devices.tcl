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

# The npn13G2's emitter count Nx, checked once for every primitive that takes -nx: a whole
# number in the kit's PCell range 1..10 (npn13G2_code.py's RangeConstraint); returned as an
# integer. Outside it the procedure `who` stops with one line naming the range.
proc pl::npn_nx {who nx} {
    if {![string is double -strict $nx] || $nx != int($nx)} {
        error "$who: -nx $nx must be a whole number (the kit's npn13G2 range is 1..10)"
    }
    if {$nx < 1 || $nx > 10} {
        error "$who: -nx $nx is outside the kit's npn13G2 range 1..10"
    }
    return [expr {int($nx)}]
}

# The cell name of an npn13G2 of the given size: pl_npn13g2_le0p90_nx1.
proc pl::npn_name {nx le} {
    return "pl_npn13g2_le[pl::numtag $le]_nx$nx"
}

# Make sure the device's GDS and geometry exist (write them with KLayout if not, and then its
# .mag too), read it into Magic once, and return its cell name. Its geometry is in pl::devgeom.
# The build makes each device first (layout/device.tcl), so parallel cell runs only read it.
proc pl::npn {{nx 1} {le 0.9}} {
    variable builddir
    variable libdir
    set nx [pl::npn_nx pl::npn $nx]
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
    return [pl::readdevice $name $gds $tcl $made]
}

# Place ndev copies of the npn13G2 device `dev` in a row from the origin, neighbours sharing one
# side of the kit's p+ substrate ring (pitch = ring width less one ring side), and contact that
# shared ring all round: contacts along every ring side, Metal1 over them, 0.05 um inside the
# ring's Activ. That is the cell's own substrate tie, so Magic puts no bulk on the global sub!.
# Returns a dict: pitch; xl, xr (centres of the first and last vertical ring sides); yb, yt
# (centres of the bottom and top ring sides); mh (the ring Metal1's half width).
proc pl::npnrow {dev ndev} {
    lassign [pl::geom $dev ring] rx1 ry1 rx2 ry2
    set rw [pl::geom $dev ring_w]
    set pitch [expr {$rx2 - $rx1 - $rw}]
    for {set i 0} {$i < $ndev} {incr i} {
        pl::place $dev [expr {$i * $pitch}] 0 q$i
    }
    set xl [expr {$rx1 + $rw / 2.0}]
    set xr [expr {($ndev - 1) * $pitch + $rx2 - $rw / 2.0}]
    set yb [expr {$ry1 + $rw / 2.0}]
    set yt [expr {$ry2 - $rw / 2.0}]
    set ch [expr {([pl::r cont] + 0.04) / 2.0}]   ;# contact area: one cut across (Cnt.a), 20 nm spare a side
    set mh [expr {$rw / 2.0 - 0.05}]
    for {set i 0} {$i <= $ndev} {incr i} {
        set x [expr {$xl + $i * $pitch}]
        pl::rect psc [expr {$x - $ch}] [expr {$yb - $ch}] [expr {$x + $ch}] [expr {$yt + $ch}]
        pl::rect m1 [expr {$x - $mh}] [expr {$yb - $mh}] [expr {$x + $mh}] [expr {$yt + $mh}]
    }
    foreach y [list $yb $yt] {
        pl::rect psc [expr {$xl - $ch}] [expr {$y - $ch}] [expr {$xr + $ch}] [expr {$y + $ch}]
        pl::rect m1 [expr {$xl - $mh}] [expr {$y - $mh}] [expr {$xr + $mh}] [expr {$y + $mh}]
    }
    return [dict create pitch $pitch xl $xl xr $xr yb $yb yt $yt mh $mh]
}

# rppd comes from Magic's own generator (sg13g2::rppd_draw, the kit's Magic device library) with
# 'bar 0' (CntB.h1), its guard ring off ('guard 0': every Peaklatch cell ties its own substrate),
# no port labels and no vias (the primitives wire the heads). Magic writes rppd without EXTBlock
# (111/0), so lib/pcell/rppd_gds.py adds it (Rppd.d) to the GDS and writes the geometry; Magic
# then reads that GDS after `gds readonly true`, like the npn13G2, and extraction sees the
# resistor (the kit's cifinput makes rppd only under EXTBlock).
# Sizes the kit cannot draw or model are refused with one line naming the rule: w >= 0.5 um
# (Rppd.a), l >= 0.5 um (Rppd.e, the SalBlock length), both on a 10 nm step so that the
# generator's centred body and heads fall on the 5 nm grid.
proc pl::rppd_check {w l {who pl::rppd}} {
    if {![string is double -strict $w] || $w < 0.5 - 1e-9} {
        error "$who: -w $w is below 0.5 um (Rppd.a, the kit's minimum rppd width)"
    }
    if {![string is double -strict $l] || $l < 0.5 - 1e-9} {
        error "$who: -l $l is below 0.5 um (Rppd.e, the kit's minimum rppd length)"
    }
    foreach {k v} [list w $w l $l] {
        if {abs($v * 100 - round($v * 100)) > 1e-6} {
            error "$who: -$k $v is not a multiple of 0.01 um (its half must lie on the 5 nm grid)"
        }
    }
}

# The cell name of an rppd of the given size: pl_rppd_w1p00_l5p86.
proc pl::rppd_name {w l} {
    return "pl_rppd_w[pl::numtag $w]_l[pl::numtag $l]"
}

# Make sure the rppd device's GDS and geometry exist (draw them if not, and then its .mag too),
# read it into Magic once, and return its cell name. Its geometry is in pl::devgeom: poly, body,
# psd, ext (EXTBlock) and the Metal1 heads T1 (top) and T2 (bottom), in um about its centre;
# body is the SalBlock over the body (0.2 um wider than the poly each side).
proc pl::rppd {w l} {
    pl::rppd_check $w $l
    set p [dict merge [sg13g2::rppd_defaults] [list w $w l $l guard 0 bar 0 doports 0 vias 0 m 1 nx 1]]
    return [pl::gendevice [pl::rppd_name $w $l] rppd $p rppd_gds.py]
}

# sg13_hv_nmos comes from Magic's own generator (sg13g2::sg13_hv_nmos_draw, the kit's Magic
# device library) as one row of nf fingers in one Activ under one ThickGateOx box, so a row of
# units needs no ThickGateOx spacing between them (TGO.e). Gates contacted at the top only
# (topc 1, botc 0), each finger's pad its own (conn_gates 0): the primitive wires them. Source and
# drain strips carry Metal1 and Metal2 (viasrc, viadrn 100), the gate pads Metal1 only (viagate 0,
# so a drain's Metal2 can pass between them). No guard ring (the primitive ties the substrate) and
# no port labels. lib/pcell/mos_gds.py writes the GDS unchanged with its geometry; Magic then
# reads it after `gds readonly true`, like the other devices.
# Sizes the kit cannot draw or model are refused with one line naming the rule: l >= 0.45 um
# (Gat.a3, the least channel length of the 3.3 V NFET), w >= 0.15 um (Act.a, and the model's own
# wmin), both on a 10 nm step so that the generator's centred fingers fall on the 5 nm grid, and
# a whole number of fingers >= 1.
proc pl::hvnmos_check {w l nf {who pl::hvnmos}} {
    if {![string is double -strict $l] || $l < 0.45 - 1e-9} {
        error "$who: -l $l is below 0.45 um (Gat.a3, the kit's least 3.3 V NFET channel length)"
    }
    if {![string is double -strict $w] || $w < 0.15 - 1e-9} {
        error "$who: -w $w is below 0.15 um (Act.a, the kit's least Activ width)"
    }
    foreach {k v} [list w $w l $l] {
        if {abs($v * 100 - round($v * 100)) > 1e-6} {
            error "$who: -$k $v is not a multiple of 0.01 um (its half must lie on the 5 nm grid)"
        }
    }
    if {![string is integer -strict $nf] || $nf < 1} {
        error "$who: $nf fingers: the finger count must be a whole number >= 1"
    }
}

# The cell name of an sg13_hv_nmos row: pl_hvnmos_w10p00_l1p50_nf58 (w per finger).
proc pl::hvnmos_name {w l nf} {
    return "pl_hvnmos_w[pl::numtag $w]_l[pl::numtag $l]_nf$nf"
}

# Make sure the row's GDS and geometry exist (draw them if not, and then its .mag too), read it
# into Magic once, and return its cell name. Its geometry is in pl::devgeom: activ, tgo, gates
# (finger boxes), sd (source/drain Metal1 strips, nf + 1) and gpad (gate pads, nf), in um about
# its centre, each list left to right.
proc pl::hvnmos {w l nf} {
    pl::hvnmos_check $w $l $nf
    set p [dict merge [sg13g2::sg13_hv_nmos_defaults] [list w $w l $l nf $nf m 1 \
        guard 0 doports 0 topc 1 botc 0 full_metal 1 conn_gates 0 viasrc 100 viadrn 100 viagate 0]]
    return [pl::gendevice [pl::hvnmos_name $w $l $nf] sg13_hv_nmos $p mos_gds.py]
}

# A device from one of Magic's own generators (sg13g2::<kind>_draw, the kit's Magic device
# library): make sure its GDS and geometry exist (if not, draw it with the parameters `p` into a
# draft cell, write that with `gds write`, and let the GDS step lib/pcell/<script> write the
# device's GDS and geometry; then its .mag too), read it into Magic once, return its cell name.
proc pl::gendevice {name kind p script} {
    variable builddir
    variable libdir
    set gds [file join $builddir gds dev $name.gds]
    set tcl [file join $builddir gds dev $name.tcl]
    set made 0
    if {![file exists $gds] || ![file exists $tcl]} {
        set here [cellname list self]
        set tmp [file normalize [file join $builddir tmp $name]]
        file mkdir $tmp [file dirname $gds]
        set draft ${name}_draft
        if {[lsearch -exact [cellname list allcells] $draft] >= 0} { cellname delete $draft }
        cellname create $draft
        load $draft
        box values 0 0 0 0
        sg13g2::${kind}_draw [sg13g2::${kind}_check $p]
        select top cell
        gds write [file join $tmp draft.gds]
        if {$here ne "" && $here ne "(UNNAMED)"} { load $here }
        cellname delete $draft
        set failed [catch {exec klayout -zz -r [file join $libdir .. pcell $script] \
            -rd src=[file join $tmp draft.gds] -rd out=$gds >@ stdout 2>@ stderr} err]
        file delete -force $tmp
        if {$failed} { error "pl::gendevice: the GDS step failed for $name: $err" }
        set made 1
    }
    return [pl::readdevice $name $gds $tcl $made]
}

# Read a device's geometry (once) and its GDS into Magic after `gds readonly true`, which keeps
# the shapes as the kit's PCell or the GDS step wrote them; save its .mag when this run made it.
proc pl::readdevice {name gds tcl made} {
    variable builddir
    variable devgeom
    if {![dict exists $devgeom $name]} {
        source $tcl
    }
    if {[lsearch -exact [cellname list allcells] $name] < 0} {
        set here [cellname list self]
        gds readonly true
        gds read $gds
        if {[lsearch -exact [cellname list allcells] $name] < 0} {
            error "pl::readdevice: $gds holds no cell $name"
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
