# pl::diffpair: an npn13G2 differential pair in one row, interdigitated, a dummy device at each end.
#
#   row:  D  A B A B ... A B  D      (pattern abab; abba gives D A B B A B A A B D for 4 units)
#   A devices: collector C1, base B1; B devices: C2, B2; all emitters on E; dummies tied to VSS.
#
# Both patterns come from pl::pair_sides (shared with pl::rload): the row's second half is the
# first's mirror image with A and B exchanged (A at position k, B at 2N-1-k), so each side has the
# same neighbours, the end dummies included. abba is common centroid, A B B A | B A A B for 4
# units, and takes units a multiple of 4. It replaced the plain A B B A A B B A, which put A beside
# both dummies: the pair bench's capacitance balance read 0.78 % (tt; 0.74 % slow_hot, 0.83 %
# fast_cold) for that 4-unit cell, and reads 0.18 % (0.17 %, 0.19 %) for A B B A B A A B, as for
# abab (`signoff sim signoff/primitives.toml pair` at each corner, on the issue that changed it;
# row pair4_abba_cap_balance).
# The kit's npn13G2 carries a p+ substrate ring; neighbours share it (pitch = ring width less one
# ring side), and the cell contacts that ring all round with Metal1 on VSS: the cell's own
# substrate tie, so Magic puts no bulk on the global sub!.
# Wiring, mirror-symmetric about the row's centre (A at position k maps to B at 2N-1-k):
#   collectors: Via1 on each collector bar, a Metal2 stub up to Metal3 buses above the row;
#   bases:      the same downwards to Metal3 buses below the row;
#   every stub runs to the outer bus, so each side's stubs cross the other side's bus once and
#   the two sides carry equal Metal2 and equal crossings; emitters: one Metal2 strap through the
#   emitter pads of the active devices (the dummies' pads are strapped to the ring instead).
# Parameters: -units (devices a side), -nx (emitters per device, the PCell's Nx: 1..10, the kit's
# range, checked by pl::npn_nx), -le (emitter length, um: 0.9 only, see below), -pattern
# abab|abba, -bus_w and -bus_s (the Metal3 buses' width and spacing, um, on the 5 nm grid; 1 um
# apart keeps the two sides' coupling to a few fF).
# le is no design parameter: the kit's npn13G2 card scales with Nx only (its El is computed and
# never used), so a drawn le other than the card's own would simulate as le = 0.9 um, and the
# kit's PCell draws a broken device at le = 0.5 um (LVS found no emitter, DRC V1.b, V1.c1, M2.c1
# in the first review's random draw). Every le but 0.9 um is refused with a one-line error.
# Ports, in order: C1 C2 B1 B2 E VSS. Cell name: pl_diffpair_n<units>_nx<Nx>, then _abba for that
# pattern, then _bw<w> and _bs<s> for a bus width or spacing other than the default (pl::nametags),
# so every parameter that changes the drawing is in the name.
proc pl::diffpair {args} {
    set defaults {-units 4 -nx 1 -le 0.9 -pattern abab -bus_w 0.4 -bus_s 1.0}
    array set p [pl::options pl::diffpair $defaults $args]
    set n [pl::whole pl::diffpair -units $p(-units)]
    set nx [pl::npn_nx pl::diffpair $p(-nx)]
    set side [pl::pair_sides pl::diffpair $n $p(-pattern)]
    if {![string is double -strict $p(-le)] || abs($p(-le) - 0.9) > 1e-9} {
        error "pl::diffpair: -le $p(-le) is not modelled: the kit's npn13G2 scales with Nx only; le is 0.9 um"
    }
    set bw [pl::length pl::diffpair -bus_w $p(-bus_w) [pl::r mx_w] Mn.a]
    set bs [pl::length pl::diffpair -bus_s $p(-bus_s) [pl::r mx_s_wide] Mn.e]

    set name "pl_diffpair_n${n}_nx$nx"
    if {$p(-pattern) eq "abba"} { append name "_abba" }
    append name [pl::nametags $defaults p {-bus_w bw -bus_s bs}]

    set dev [pl::npn $nx $p(-le)]
    lassign [pl::geom $dev ring] rx1 ry1 rx2 ry2
    set rw [pl::geom $dev ring_w]
    lassign [pl::geom $dev C] cx1 cy1 cx2 cy2
    lassign [pl::geom $dev B] bx1 by1 bx2 by2
    lassign [pl::geom $dev E] ex1 ey1 ex2 ey2
    lassign [pl::geom $dev psd] px1 py1 px2 py2
    set pitch [expr {$rx2 - $rx1 - $rw}]       ;# neighbours share one ring side
    set ndev [expr {2 * $n + 2}]
    set via [pl::r via]
    set venc [pl::r via_enc_end]
    set stub_w [expr {$via + 2 * $venc + 0.01}] ;# Metal2 stub: via plus Mn.c1 both sides, on grid
    set stub_half [expr {$stub_w / 2.0}]

    pl::newcell $name
    # the devices and their shared substrate ring, contacted all round (pl::npnrow)
    set row [pl::npnrow $dev $ndev]
    dict with row {}

    # Buses: Metal3, collectors above the substrate ring's pSD, bases below it.
    set yc_in  [expr {$py2 + $bs + $bw / 2.0}]
    set yc_out [expr {$yc_in + $bw + $bs}]
    set yb_in  [expr {$py1 - $bs - $bw / 2.0}]
    set yb_out [expr {$yb_in - $bw - $bs}]
    # the buses run from the first active device's stubs to the last one's (a device's pins need
    # not be centred on its origin: the PCell grows to the right with Nx)
    set ccx [expr {([lindex [pl::geom $dev C] 0] + [lindex [pl::geom $dev C] 2]) / 2.0}]
    set bcx [expr {([lindex [pl::geom $dev B] 0] + [lindex [pl::geom $dev B] 2]) / 2.0}]
    set xa [expr {1 * $pitch + min($ccx, $bcx) - $stub_half}]
    set xz [expr {2 * $n * $pitch + max($ccx, $bcx) + $stub_half}]
    foreach y [list $yc_in $yc_out $yb_in $yb_out] {
        pl::rect m3 $xa [expr {$y - $bw / 2.0}] $xz [expr {$y + $bw / 2.0}]
    }

    # Active devices: stubs and vias.
    set ccy [expr {($cy1 + $cy2) / 2.0}]
    set bcy [expr {($by1 + $by2) / 2.0}]
    for {set k 0} {$k < 2 * $n} {incr k} {
        set x0 [expr {($k + 1) * $pitch}]
        set s [lindex $side $k]
        # collector
        set x [expr {$x0 + $ccx}]
        pl::via via1 $x $ccy
        pl::rect m2 [expr {$x - $stub_half}] [expr {$ccy - $via / 2.0 - $venc}] \
            [expr {$x + $stub_half}] [expr {$yc_out + $bw / 2.0}]
        pl::via via2 $x [expr {$s eq "A" ? $yc_out : $yc_in}]
        # base
        set x [expr {$x0 + $bcx}]
        pl::via via1 $x $bcy
        pl::rect m2 [expr {$x - $stub_half}] [expr {$yb_out - $bw / 2.0}] \
            [expr {$x + $stub_half}] [expr {$bcy + $via / 2.0 + $venc}]
        pl::via via2 $x [expr {$s eq "A" ? $yb_out : $yb_in}]
    }

    # Emitter strap through the active devices' pads (Metal2, inside the pads' height).
    set ecy [expr {($ey1 + $ey2) / 2.0}]
    set eh [expr {min(0.3, ($ey2 - $ey1) / 2.0)}]   ;# a 0.6 um strap, or the pad's height if less
    set ecx [expr {($ex1 + $ex2) / 2.0}]
    pl::rect m2 [expr {$pitch + $ecx}] [expr {$ecy - $eh}] [expr {2 * $n * $pitch + $ecx}] [expr {$ecy + $eh}]

    # Dummies: collector and base bars joined to the outer ring side on Metal1, emitter pad
    # strapped on Metal2 to a Via1 on that ring side.
    foreach {i dir} [list 0 -1 [expr {$ndev - 1}] 1] {
        set x0 [expr {$i * $pitch}]
        set xring [expr {$dir < 0 ? $x0 + $rx1 + $rw / 2.0 : $x0 + $rx2 - $rw / 2.0}]
        set ov [pl::r via_enc_end]   ;# the strap overlaps the bar by M1.c1's end length
        foreach {y1 y2 bx1_ bx2_} [list $cy1 $cy2 $cx1 $cx2 $by1 $by2 $bx1 $bx2] {
            if {$dir < 0} {
                pl::rect m1 $xring $y1 [expr {$x0 + $bx1_ + $ov}] $y2
            } else {
                pl::rect m1 [expr {$x0 + $bx2_ - $ov}] $y1 $xring $y2
            }
        }
        if {$dir < 0} {
            pl::rect m2 [expr {$xring - $stub_half}] [expr {$ecy - $eh}] [expr {$x0 + $ecx}] [expr {$ecy + $eh}]
        } else {
            pl::rect m2 [expr {$x0 + $ecx}] [expr {$ecy - $eh}] [expr {$xring + $stub_half}] [expr {$ecy + $eh}]
        }
        pl::via via1 $xring $ecy
    }

    # Ports, in the documented order.
    set xm [expr {($xa + $xz) / 2.0}]
    set lw 0.2   ;# half the pin box: 0.4 um, inside every wire it labels
    pl::pin C1 m3 [expr {$xm - $lw}] [expr {$yc_out - $lw}] [expr {$xm + $lw}] [expr {$yc_out + $lw}] 1
    pl::pin C2 m3 [expr {$xm - $lw}] [expr {$yc_in - $lw}] [expr {$xm + $lw}] [expr {$yc_in + $lw}] 2
    pl::pin B1 m3 [expr {$xm - $lw}] [expr {$yb_out - $lw}] [expr {$xm + $lw}] [expr {$yb_out + $lw}] 3
    pl::pin B2 m3 [expr {$xm - $lw}] [expr {$yb_in - $lw}] [expr {$xm + $lw}] [expr {$yb_in + $lw}] 4
    set xe [expr {($n + 0.5) * $pitch + $ecx}]
    pl::pin E m2 [expr {$xe - $lw}] [expr {$ecy - $lw}] [expr {$xe + $lw}] [expr {$ecy + $lw}] 5
    pl::pin VSS m1 [expr {$xl - $mh}] [expr {$yb - $mh}] [expr {$xl + $mh}] [expr {$yb + $mh}] 6
    set bbox [list $px1 [expr {min($py1, $yb_out - $bw / 2.0)}] \
        [expr {($ndev - 1) * $pitch + $px2}] [expr {max($py2, $yc_out + $bw / 2.0)}]]
    return [pl::writecell $name $bbox]
}
