# pl::rload: a matched rppd load pair in one row, interleaved, a dummy segment at each end.
#
#   row:  T  D  A B A B ... A B  D  T     (pattern abab; abba gives D A B B A B A A B D for 4 units)
#
# Each resistor is `units` equal rppd segments in parallel (one segment carries units x R), all
# drawn vertical, side by side. A segments join A, B segments join B; every segment's top head is
# on TOP (the common supply end). Dummies have both heads and their substrate on VSS. T is the
# cell's own p+ substrate tie, one strip at each end of the row (Activ in pSD, contacts, Metal1),
# so the resistors' substrate terminal is VSS.
# Both patterns are mirror images of themselves with A and B exchanged (A at position k, B at
# 2N-1-k), so each side has the same neighbours, dummies included. abba is common-centroid: its
# first half runs A B B A A B B A .., its second half is the first's mirror image with A and B
# exchanged (A B B A | B A A B for 4 units); that needs units a multiple of 4 (pl::pair_sides,
# shared with pl::diffpair). (The plain A B B A A B B A puts A at both ends, beside the dummies,
# and gives A more capacitance; with the bus asymmetry below, A read 5.0 % more than B in a first
# extraction of the 500 ohm cell.)
# Wiring, mirror-symmetric in the same way:
#   top heads:    one Metal1 bar over the active segments' top heads: TOP;
#   bottom heads: Via1 on each head, a Metal2 stub down to two Metal3 buses below the row (B inner,
#                 A outer); every stub runs to the outer bus, so each side's stubs cross the other
#                 side's bus once and the two output nodes carry equal Metal2 and equal crossings;
#                 a Metal3 line on VSS runs on either side of the bus pair at the buses' spacing,
#                 so each bus has the other bus on one side and a VSS line on the other (without
#                 them the outer bus saw 9 % more capacitance to VSS in a first extraction).
# Together these give the two output nodes equal capacitance (the load_cap_balance row).
# Spacing: res_s between neighbouring GatPoly keeps SalBlock (0.2 um beyond the poly) Sal.b apart
# and off the neighbour's poly (Sal.d); tie_gap from the end dummies' GatPoly to the tie keeps the
# tie's pSD EXTB.c clear of their EXTBlock.
# Parameters: -w, -l (each segment's rppd width and length, um; the kit's limits in
# pl::rppd_check), -units (segments a resistor, >= 1), -pattern abab|abba, -bus_w, -bus_s (the
# Metal3 buses' width and spacing, um).
# Resistance a side, by the kit's card: (rsh x l / (w + 0.012) + 2 x 35 / w) / units ohm (w, l in
# um; rsh 260 ohm/sq at tt; the card widens w by 0.006 um twice; 35 ohm um the head resistance
# rzspec). The extracted wiring adds each segment's Via1 and Via2 (9 ohm each in Magic's
# extraction) in series with it.
# Ports, in order: A B TOP VSS. Cell name: pl_rload_w<w>_l<l>_u<units>, then _abba for that
# pattern, then _bw<w> and _bs<s> for a bus width or spacing other than the default (pl::nametags).
proc pl::rload {args} {
    set defaults {-w 1.0 -l 5.86 -units 4 -pattern abab -bus_w 0.4 -bus_s 1.0}
    array set p [pl::options pl::rload $defaults $args]
    set n $p(-units)
    if {![string is integer -strict $n] || $n < 1} {
        error "pl::rload: -units $n must be a whole number >= 1 (segments a resistor)"
    }
    set side [pl::pair_sides pl::rload $n $p(-pattern)]
    pl::rppd_check $p(-w) $p(-l) pl::rload
    set bw [pl::length pl::rload -bus_w $p(-bus_w) [pl::r mx_w] Mn.a]
    set bs [pl::length pl::rload -bus_s $p(-bus_s) [pl::r mx_s_wide] Mn.e]

    set name "pl_rload_w[pl::numtag $p(-w)]_l[pl::numtag $p(-l)]_u$n"
    if {$p(-pattern) eq "abba"} { append name "_abba" }
    append name [pl::nametags $defaults p {-bus_w bw -bus_s bs}]
    set dev [pl::rppd $p(-w) $p(-l)]

    set res_s 0.85       ;# GatPoly to GatPoly: SalBlock 2 x 0.2 + Sal.b 0.42, 30 nm spare
    set tie_gap 0.55     ;# GatPoly to the tie's Activ: EXTB.c 0.31 + Rppd.d 0.18 + pSD.c1 0.03, 30 nm spare
    set tie_w [expr {[pl::r cont] + 2 * [pl::r cont_activ_enc]}]   ;# Cnt.a + 2 Cnt.c
    set ch [expr {([pl::r cont] + 0.04) / 2.0}]   ;# contact area: one cut across, 20 nm spare a side
    set via [pl::r via]
    set venc [pl::r via_enc_end]
    set stub_w [expr {$via + 2 * $venc + 0.01}]   ;# Metal2 stub: via plus Mn.c1 both sides, on grid
    set stub_half [expr {$stub_w / 2.0}]

    lassign [pl::geom $dev poly] px1 py1 px2 py2
    lassign [pl::geom $dev ext] ex1 ey1 ex2 ey2
    lassign [pl::geom $dev T1] t1x1 t1y1 t1x2 t1y2
    lassign [pl::geom $dev T2] t2x1 t2y1 t2x2 t2y2
    set pitch [pl::snap [expr {$px2 - $px1 + $res_s}]]
    set ndev [expr {2 * $n + 2}]

    pl::newcell $name
    for {set i 0} {$i < $ndev} {incr i} {
        pl::place $dev [expr {$i * $pitch}] 0 r$i
    }

    # Substrate ties: a strip tie_gap outside each end dummy's GatPoly, as tall as the EXTBlock.
    set xl2 [expr {$px1 - $tie_gap}]
    set xl1 [expr {$xl2 - $tie_w}]
    set xr1 [expr {($ndev - 1) * $pitch + $px2 + $tie_gap}]
    set xr2 [expr {$xr1 + $tie_w}]
    set cm [expr {[pl::r cont_s] / 2.0}]
    foreach {x1 x2} [list $xl1 $xl2 $xr1 $xr2] {
        set xc [expr {($x1 + $x2) / 2.0}]
        pl::rect psd $x1 $ey1 $x2 $ey2
        pl::rect psc [expr {$xc - $ch}] [expr {$ey1 + $cm}] [expr {$xc + $ch}] [expr {$ey2 - $cm}]
        pl::rect m1 $x1 $ey1 $x2 $ey2
    }
    # Dummies: both heads' Metal1 run out to the tie beside them.
    foreach {x0 xt} [list 0 $xl1 [expr {($ndev - 1) * $pitch}] $xr2] {
        foreach {y1 y2} [list $t1y1 $t1y2 $t2y1 $t2y2] {
            pl::rect m1 [expr {min($xt, $x0 + $t1x1)}] $y1 [expr {max($xt, $x0 + $t1x2)}] $y2
        }
    }

    # TOP: one Metal1 bar over the active segments' top heads, Via1-wide so it clears M1.a widely.
    set ytop2 [expr {$t1y1 + $stub_w}]
    pl::rect m1 [expr {$pitch + $t1x1}] $t1y1 [expr {2 * $n * $pitch + $t1x2}] $ytop2

    # Buses: Metal3 below the row's EXTBlock and pSD; A on the outer bus, B on the inner one,
    # between two VSS lines: the inner line, B, A, the outer line, each bs from the next.
    set ys_in  [expr {$ey1 - $bs - $bw / 2.0}]
    set yb_in  [expr {$ys_in - $bw - $bs}]
    set yb_out [expr {$yb_in - $bw - $bs}]
    set ys_out [expr {$yb_out - $bw - $bs}]
    set xa [expr {$pitch - $stub_half}]
    set xz [expr {2 * $n * $pitch + $stub_half}]
    foreach y [list $yb_in $yb_out] {
        pl::rect m3 $xa [expr {$y - $bw / 2.0}] $xz [expr {$y + $bw / 2.0}]
    }
    # The VSS lines run out to the ties, whose Metal1 comes down to them; a Via1 and a Via2 there.
    set vh [expr {$via / 2.0 + $venc}]   ;# the via pads' half size
    set m2h 0.26                         ;# Metal2 between the vias: 0.29 x 0.52 um, over M2.d (0.144 um2)
    foreach {x1 x2} [list $xl1 $xl2 $xr1 $xr2] {
        set xc [expr {($x1 + $x2) / 2.0}]
        pl::rect m1 $x1 [expr {$ys_out - $bw / 2.0}] $x2 $ey1
        foreach y [list $ys_in $ys_out] {
            pl::via via1 $xc $y
            pl::via via2 $xc $y
            pl::rect m2 [expr {$xc - $vh}] [expr {$y - $m2h}] [expr {$xc + $vh}] [expr {$y + $m2h}]
        }
    }
    foreach y [list $ys_in $ys_out] {
        pl::rect m3 [expr {($xl1 + $xl2) / 2.0 - $vh}] [expr {$y - $bw / 2.0}] \
            [expr {($xr1 + $xr2) / 2.0 + $vh}] [expr {$y + $bw / 2.0}]
    }
    set hy [expr {($t2y1 + $t2y2) / 2.0}]
    for {set k 0} {$k < 2 * $n} {incr k} {
        set x [expr {($k + 1) * $pitch}]
        pl::via via1 $x $hy
        pl::rect m2 [expr {$x - $stub_half}] [expr {$yb_out - $bw / 2.0}] \
            [expr {$x + $stub_half}] [expr {$hy + $via / 2.0 + $venc}]
        pl::via via2 $x [expr {[lindex $side $k] eq "A" ? $yb_out : $yb_in}]
    }

    # Ports, in the documented order.
    set xm [expr {($n + 0.5) * $pitch}]
    set lw 0.2   ;# half the pin box: 0.4 um, inside every wire it labels
    pl::pin A m3 [expr {$xm - $lw}] [expr {$yb_out - $lw}] [expr {$xm + $lw}] [expr {$yb_out + $lw}] 1
    pl::pin B m3 [expr {$xm - $lw}] [expr {$yb_in - $lw}] [expr {$xm + $lw}] [expr {$yb_in + $lw}] 2
    pl::pin TOP m1 [expr {$xm - $lw}] $t1y1 [expr {$xm + $lw}] $ytop2 3
    pl::pin VSS m1 $xl1 [expr {-$lw}] $xl2 $lw 4
    return [pl::writecell $name [list $xl1 [expr {$ys_out - $bw / 2.0}] $xr2 $ey2]]
}
