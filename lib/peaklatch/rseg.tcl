# pl::rseg: one rppd segment for the averaging chain and the reference ladder, drawn so that
# segments abut end to end into a chain with no extra wiring.
#
#   row:   |=A=[ rppd body ]=B=|      (current along x; the device is the generator's, turned 90)
#          |==== p+ tie (VSS) ====|
#
# The resistor lies across the cell; the Metal1 over each head runs to the cell's edge, so the B
# head of one segment and the A head of the next, placed one pitch apart, share their Metal1. The
# pitch leaves end_gap between the two heads' GatPoly, which lets their pSD and EXTBlock overlap
# (one merged region, EXTB.b) while SalBlock, which stops at the body, stays end_gap plus two
# heads (0.43 um each) apart, over Sal.b (0.42).
# Below the resistor runs the cell's own p+ substrate tie (Activ in pSD, contacts, Metal1) from
# edge to edge, so abutted segments also share one tie. It sits tie_gap from the GatPoly:
# the tie's pSD then stays 0.34 um clear of the resistor's EXTBlock (EXTB.c asks 0.31) and its
# Activ 0.35 um clear of SalBlock (Sal.d asks 0.20).
# Parameters: -w, -l (the rppd's width and length, um; the kit's limits in pl::rppd_check).
# Ports, in order: A B VSS (A left head, B right head, VSS the tie), all Metal1.
# Cell name: pl_rseg_w<w>_l<l>. Its pitch (the abutment step, um) is the bbox's width; the info
# file gives it as the first and third bbox values.
proc pl::rseg {args} {
    array set p [pl::options pl::rseg {-w 2.0 -l 0.5} $args]
    pl::rppd_check $p(-w) $p(-l) pl::rseg
    set name "pl_rseg_w[pl::numtag $p(-w)]_l[pl::numtag $p(-l)]"
    set dev [pl::rppd $p(-w) $p(-l)]

    set end_gap 0.30     ;# GatPoly head to head across an abutment: over Gat.b (0.18), EXTBlock overlaps
    set tie_gap 0.55     ;# GatPoly to the tie's Activ: EXTB.c 0.31 + Rppd.d 0.18 + pSD.c1 0.03, 30 nm spare
    set tie_h [expr {[pl::r cont] + 2 * [pl::r cont_activ_enc]}]   ;# Cnt.a + 2 Cnt.c
    set ch [expr {([pl::r cont] + 0.04) / 2.0}]   ;# contact area: one cut across, 20 nm spare a side

    # The device as drawn is vertical: poly y from -ph to ph, heads' Metal1 at +-hc.
    lassign [pl::geom $dev poly] px1 py1 px2 py2
    lassign [pl::geom $dev T1] tx1 ty1 tx2 ty2
    set ph $py2
    set hw [expr {$p(-w) / 2.0}]
    set hc [expr {($ty1 + $ty2) / 2.0}]
    set mh [expr {$tx2}]                            ;# half height of the head Metal1 once turned
    set hh [expr {($ty2 - $ty1) / 2.0}]             ;# half length of the head Metal1 along x
    set half [pl::snap [expr {$ph + $end_gap / 2.0}]]   ;# half the pitch

    pl::newcell $name
    box values 0 0 0 0
    getcell $dev 90 child 0 0 parent 0 0
    # Metal1 from each head to the cell's edge.
    pl::rect m1 -$half -$mh [expr {-$hc + $hh}] $mh
    pl::rect m1 [expr {$hc - $hh}] -$mh $half $mh
    # The substrate tie, edge to edge.
    set yt2 [expr {-$hw - $tie_gap}]
    set yt1 [expr {$yt2 - $tie_h}]
    set yc [expr {($yt1 + $yt2) / 2.0}]
    pl::rect psd -$half $yt1 $half $yt2
    ;# the cuts keep half of Cnt.b from the edge, so abutted ties' cuts stay Cnt.b apart
    set cm [expr {[pl::r cont_s] / 2.0}]
    pl::rect psc [expr {-$half + $cm}] [expr {$yc - $ch}] [expr {$half - $cm}] [expr {$yc + $ch}]
    pl::rect m1 -$half $yt1 $half $yt2

    set pw 0.16   ;# pin box: M1.a wide, inside the wire it labels
    pl::pin A m1 -$half [expr {-$pw / 2.0}] [expr {-$half + $pw}] [expr {$pw / 2.0}] 1
    pl::pin B m1 [expr {$half - $pw}] [expr {-$pw / 2.0}] $half [expr {$pw / 2.0}] 2
    pl::pin VSS m1 [expr {-$pw / 2.0}] $yt1 [expr {$pw / 2.0}] $yt2 3
    lassign [pl::geom $dev body] bx1 by1 bx2 by2
    return [pl::writecell $name [list -$half $yt1 $half [expr {$bx2}]]]
}
