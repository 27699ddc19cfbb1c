# pl::follower: an npn13G2 emitter follower, its devices in parallel in one row; with
# -collector C the same drawing serves as the preamp's common-base stage.
#
#   row:  Q Q ... Q      (-units devices, no dummies: the follower matches nothing on its own)
#   every device: collector on the collector port (VDD, or C), base on B, emitter on E; the
#   substrate ring on VSS.
#
# Why: the latch outputs (collectors loaded by RL to VDD) drive one follower each, whose emitter is
# the slice output QP or QN, pulled down by a mirror leg; the follower shifts the level down by
# one VBE and isolates the latch's collectors from the load.
# Why -collector: the preamp's common-base stage (architecture section 3.1) is the same row of
# devices, but there the base port B goes to VDD, the emitter E to an input pair's collector and
# the collector to OP or ON, so a collector port named VDD would name the wrong net: -collector C
# names it C. The default VDD keeps the follower's ports and name.
# The kit's npn13G2 carries a p+ substrate ring; neighbours share it (pitch = ring width less one
# ring side), and the cell contacts that ring all round with Metal1 on VSS, as pl::diffpair does:
# the cell's own substrate tie, so Magic puts no bulk on the global sub!.
# Wiring: collectors: Via1 on each collector bar, a Metal2 stub up to a Metal3 bus (VDD or C) just
#   outside the ring's pSD above the row; bases: the same downwards to a Metal3 bus (B) below the
#   row; emitters: one Metal2 strap through the emitter pads (E). Each bus spans the devices'
#   collector and base bars, which keeps a one-unit bus over the Metal3 minimum area (Mn.d).
# Parameters: -units (devices in parallel), -nx (emitters per device, the PCell's Nx: 1..10, the
# kit's range, checked by pl::npn_nx as in every npn13G2 primitive), -le (emitter length, um: 0.9
# only; the kit's npn13G2 card scales with Nx only, so pl::diffpair's reasons hold here), -bus_w
# (the Metal3 buses' width, um, on the 5 nm grid), -collector (the collector port's name: VDD,
# the default, or C; nothing else).
# Ports, in order: B E VDD VSS, or B E C VSS with -collector C. Cell name:
# pl_follower_u<units>_nx<Nx>, then _cb with -collector C, then _bw<w> for a bus width other than
# the default (pl::nametags).
proc pl::follower {args} {
    set defaults {-units 1 -nx 1 -le 0.9 -bus_w 0.4 -collector VDD}
    array set p [pl::options pl::follower $defaults $args]
    set n [pl::whole pl::follower -units $p(-units)]
    set nx [pl::npn_nx pl::follower $p(-nx)]
    if {![string is double -strict $p(-le)] || abs($p(-le) - 0.9) > 1e-9} {
        error "pl::follower: -le $p(-le) is not modelled: the kit's npn13G2 scales with Nx only; le is 0.9 um"
    }
    set bw [pl::length pl::follower -bus_w $p(-bus_w) [pl::r mx_w] Mn.a]
    set cport $p(-collector)
    if {$cport ni {VDD C}} { error "pl::follower: -collector $cport is VDD or C" }

    set name "pl_follower_u${n}_nx$nx"
    if {$cport eq "C"} { append name "_cb" }
    append name [pl::nametags $defaults p {-bus_w bw}]
    set dev [pl::npn $nx $p(-le)]
    lassign [pl::geom $dev C] cx1 cy1 cx2 cy2
    lassign [pl::geom $dev B] bx1 by1 bx2 by2
    lassign [pl::geom $dev E] ex1 ey1 ex2 ey2
    lassign [pl::geom $dev psd] px1 py1 px2 py2
    set via [pl::r via]
    set venc [pl::r via_enc_end]
    set stub_half [expr {($via + 2 * $venc + 0.01) / 2.0}] ;# Metal2 stub: via plus Mn.c1 both sides, on grid

    pl::newcell $name
    # the devices and their shared substrate ring, contacted all round (pl::npnrow)
    set row [pl::npnrow $dev $n]
    dict with row {}

    # Buses: Metal3, the collector's (VDD or C) just above the ring's pSD, B just below it, each
    # over the bars' span.
    set yc [expr {$py2 + $bw / 2.0}]
    set yq [expr {$py1 - $bw / 2.0}]
    set xa [expr {min($cx1, $bx1)}]
    set xz [expr {($n - 1) * $pitch + max($cx2, $bx2)}]
    foreach y [list $yc $yq] {
        pl::rect m3 $xa [expr {$y - $bw / 2.0}] $xz [expr {$y + $bw / 2.0}]
    }

    # Each device: a stub from its collector bar up to the collector bus, one from its base bar
    # down to B.
    set ccx [expr {($cx1 + $cx2) / 2.0}]
    set ccy [expr {($cy1 + $cy2) / 2.0}]
    set bcx [expr {($bx1 + $bx2) / 2.0}]
    set bcy [expr {($by1 + $by2) / 2.0}]
    for {set i 0} {$i < $n} {incr i} {
        set x [expr {$i * $pitch + $ccx}]
        pl::via via1 $x $ccy
        pl::rect m2 [expr {$x - $stub_half}] [expr {$ccy - $via / 2.0 - $venc}] \
            [expr {$x + $stub_half}] [expr {$yc + $bw / 2.0}]
        pl::via via2 $x $yc
        set x [expr {$i * $pitch + $bcx}]
        pl::via via1 $x $bcy
        pl::rect m2 [expr {$x - $stub_half}] [expr {$yq - $bw / 2.0}] \
            [expr {$x + $stub_half}] [expr {$bcy + $via / 2.0 + $venc}]
        pl::via via2 $x $yq
    }

    # Emitter strap through the pads (Metal2, inside the pads' height); one unit: inside its pad.
    set ecy [expr {($ey1 + $ey2) / 2.0}]
    set eh [expr {min(0.3, ($ey2 - $ey1) / 2.0)}]   ;# a 0.6 um strap, or the pad's height if less
    pl::rect m2 $ex1 [expr {$ecy - $eh}] [expr {($n - 1) * $pitch + $ex2}] [expr {$ecy + $eh}]

    # Ports, in the documented order; each pin box 0.4 um, inside the wire it labels.
    set lw 0.2
    set xm [expr {($xa + $xz) / 2.0}]
    set xe [expr {(($n - 1) * $pitch + $ex1 + $ex2) / 2.0}]
    pl::pin B m3 [expr {$xm - $lw}] [expr {$yq - $lw}] [expr {$xm + $lw}] [expr {$yq + $lw}] 1
    pl::pin E m2 [expr {$xe - $lw}] [expr {$ecy - $lw}] [expr {$xe + $lw}] [expr {$ecy + $lw}] 2
    pl::pin $cport m3 [expr {$xm - $lw}] [expr {$yc - $lw}] [expr {$xm + $lw}] [expr {$yc + $lw}] 3
    pl::pin VSS m1 [expr {$xl - $mh}] [expr {$yb - $mh}] [expr {$xl + $mh}] [expr {$yb + $mh}] 4
    set bbox [list $px1 [expr {$py1 - $bw}] [expr {($n - 1) * $pitch + $px2}] [expr {$py2 + $bw}]]
    return [pl::writecell $name $bbox]
}
