# pl::clockpair: the latch's clock-steering npn13G2 pair, drawn as a pl::diffpair cell placed
# whole (so its matching, dummies and substrate tie are that procedure's), with the clock wires
# shielded:
#
#   collectors CA (A side) and CB (B side): the pair's Metal3 buses above the row
#   ---------- row of devices ----------
#   inner shield  (Metal3, VSS)
#   CKB           (the pair's inner base bus, run to both cell edges)
#   CK            (the pair's outer base bus, run to both cell edges)
#   outer shield  (Metal3, VSS)
#   Metal4 over the two shields and the clock wires, on VSS, with Via3 along each shield
#   [SIG]         (with -signal 1: a Metal3 signal wire beside the outer shield, no device on it)
#
# So each clock wire has VSS on the far side, the other clock wire of the pair (whose swing is
# opposite) on the near side, and VSS above; CK and CKB run the cell's full width, so slices
# placed side by side join their clock wires by abutment. The shields reach VSS through a Via1 and
# Via2 stack at each end onto the pair's substrate ring (its Metal1), which the pair contacts
# itself. The SIG wire exists to measure what couples past the shields (the clock_coupling row);
# the slice's own wires take its place.
# Spacing: shield_s between a shield and the wire beside it (Mn.e 0.24 for wires over 0.39 um, 60
# nm spare); the pair's bus spacing (-bus_s) leaves room for the inner shield between its inner
# base bus and the row.
# Parameters: -units, -nx (as pl::diffpair; -nx in the kit's range 1..10, checked here by
# pl::npn_nx before the pair is drawn), -bus_w, -bus_s (the pair's Metal3 buses), -shield_w (the
# shields' width, um), -signal 0|1; lengths on the 5 nm grid.
# Ports, in order: CK CKB CA CB E VSS, then SIG with -signal 1.
# Cell name: pl_clockpair_n<units>_nx<Nx>, then _sig with the signal wire, then _bw<w>, _bs<s> and
# _sw<w> for a bus width, bus spacing or shield width other than the default (pl::nametags; the
# pair inside carries its own _bw and _bs), so every parameter that changes the drawing is in the
# name.
proc pl::clockpair {args} {
    set defaults {-units 2 -nx 1 -bus_w 0.4 -bus_s 1.0 -shield_w 0.4 -signal 0}
    array set p [pl::options pl::clockpair $defaults $args]
    if {$p(-signal) ni {0 1}} { error "pl::clockpair: -signal is 0 or 1" }
    set n [pl::whole pl::clockpair -units $p(-units)]
    set nx [pl::npn_nx pl::clockpair $p(-nx)]
    set sw [pl::length pl::clockpair -shield_w $p(-shield_w) [pl::r mx_w] Mn.a]
    set bw [pl::length pl::clockpair -bus_w $p(-bus_w) [pl::r mx_w] Mn.a]
    set bs [pl::length pl::clockpair -bus_s $p(-bus_s) [pl::r mx_s_wide] Mn.e]
    set shield_s [expr {[pl::r mx_s_wide] + 0.06}]   ;# Mn.e, 60 nm spare
    if {$bs < $sw + 2 * $shield_s} {
        error "pl::clockpair: -bus_s $bs leaves no room for the inner shield (needs [expr {$sw + 2 * $shield_s}])"
    }
    set pair [pl::diffpair -units $n -nx $nx -bus_w $bw -bus_s $bs]
    set dev [pl::npn $nx 0.9]
    lassign [pl::cellget $pair bbox] bx1 by1 bx2 by2
    set pins [pl::cellget $pair pins]
    lassign [pl::geom $dev ring] rx1 ry1 rx2 ry2
    lassign [pl::geom $dev psd] px1 py1 px2 py2
    set rw [pl::geom $dev ring_w]
    # the ring's outer sides (their Metal1 centre lines) and the row's pSD bottom, in the pair's frame
    set xl [expr {$bx1 + ($rx1 - $px1) + $rw / 2.0}]
    set xr [expr {$bx2 - ($px2 - $rx2) - $rw / 2.0}]
    set yring [expr {$ry1 + $rw / 2.0}]
    set mh [expr {$rw / 2.0 - 0.05}]                  ;# the pair's ring Metal1 half width
    set pin_y [pl::pin_centres $pins]
    set y_ckb [dict get $pin_y B2]
    set y_ck [dict get $pin_y B1]
    set yrow [expr {$y_ckb + $bw / 2.0 + $bs}]        ;# the row's pSD bottom (pl::diffpair's buses)

    set name "pl_clockpair_n${n}_nx$nx"
    if {$p(-signal)} { append name "_sig" }
    append name [pl::nametags $defaults p {-bus_w bw -bus_s bs -shield_w sw}]
    pl::newcell $name
    pl::place $pair 0 0 pair

    # the clock wires run the full width
    foreach y [list $y_ck $y_ckb] {
        pl::rect m3 $bx1 [expr {$y - $bw / 2.0}] $bx2 [expr {$y + $bw / 2.0}]
    }
    # shields: the inner one in the middle of the gap between CKB and the row, the outer one
    # shield_s outside CK
    set ys_in [expr {($y_ckb + $bw / 2.0 + $yrow) / 2.0}]
    set ys_out [expr {$y_ck - $bw / 2.0 - $shield_s - $sw / 2.0}]
    foreach y [list $ys_in $ys_out] {
        pl::rect m3 $bx1 [expr {$y - $sw / 2.0}] $bx2 [expr {$y + $sw / 2.0}]
    }
    # Metal4 over both shields and the wires between, Via3 along each shield (Magic cuts the area
    # into squares), inset Vn.c1
    set m4y1 [expr {$ys_out - $sw / 2.0}]
    set m4y2 [expr {$ys_in + $sw / 2.0}]
    pl::rect m4 $bx1 $m4y1 $bx2 $m4y2
    set vi [expr {[pl::r via_enc_end] + 0.005}]
    foreach y [list $ys_in $ys_out] {
        pl::rect via3 [expr {$bx1 + $vi}] [expr {$y - $sw / 2.0 + $vi}] [expr {$bx2 - $vi}] [expr {$y + $sw / 2.0 - $vi}]
    }
    # each shield to the ring at both ends: the ring side's Metal1 run down, a Via1 and a Via2
    set vh [expr {[pl::r via] / 2.0 + [pl::r via_enc_end]}]
    set m2h 0.26                                      ;# Metal2 between the vias: 0.52 x 0.29 um, over M2.d (0.144 um2)
    foreach x [list $xl $xr] {
        pl::rect m1 [expr {$x - $mh}] [expr {$ys_out - $vh}] [expr {$x + $mh}] $yring
        foreach y [list $ys_in $ys_out] {
            pl::via via1 $x $y
            pl::via via2 $x $y
            pl::rect m2 [expr {$x - $m2h}] [expr {$y - $vh}] [expr {$x + $m2h}] [expr {$y + $vh}]
        }
    }
    set ybot $m4y1
    if {$p(-signal)} {
        set ysig [expr {$ys_out - $sw / 2.0 - $shield_s - $bw / 2.0}]
        pl::rect m3 $bx1 [expr {$ysig - $bw / 2.0}] $bx2 [expr {$ysig + $bw / 2.0}]
        set ybot [expr {$ysig - $bw / 2.0}]
    }

    # ports, in the documented order: the pair's pins under the clock pair's names
    set lw 0.2
    set xm [expr {($bx1 + $bx2) / 2.0}]
    set i 1
    foreach {new old} {CK B1 CKB B2 CA C1 CB C2 E E VSS VSS} {
        lassign [dict get $pins $old] layer x1 y1 x2 y2
        pl::pin $new $layer $x1 $y1 $x2 $y2 $i
        incr i
    }
    if {$p(-signal)} {
        pl::pin SIG m3 [expr {$xm - $lw}] [expr {$ysig - $lw}] [expr {$xm + $lw}] [expr {$ysig + $lw}] $i
    }
    return [pl::writecell $name [list $bx1 [expr {min($by1, $ybot)}] $bx2 $by2]]
}

# The centre line (y) of each of a cell's pins, from pl::cellget's pins dict.
proc pl::pin_centres {pins} {
    set out [dict create]
    dict for {pin spec} $pins {
        lassign $spec layer x1 y1 x2 y2
        dict set out $pin [expr {($y1 + $y2) / 2.0}]
    }
    return $out
}
