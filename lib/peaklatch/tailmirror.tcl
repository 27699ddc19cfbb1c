# pl::tailmirror: an sg13_hv_nmos current mirror, a reference leg and k output legs of
# whole-number ratios, built of equal units in one row of fingers, a dummy unit at each end.
#
#   row:  D | u u u ... u | D      each unit: S G D G S (ng = 2; ng = 4 gives S G D G S G D G S)
#   neighbouring units share their source strip; every gate on one Metal1 bar (the reference's
#   drain, IREF); every source down to one VSS bar; each drain up to its leg's Metal3 bus.
#
# Order of the units (pl::mirror_order): the row is built from its left half, mirrored about the
# centre. A leg with an even number of units has half of them in each half, mirror images of each
# other: its centroid is the row's centre. When the total is odd, one leg with an odd count (the
# reference if it is odd) puts one unit in the centre. Two other legs with the same odd count are
# paired: the left half holds one more unit of the first, the right half one more of the second,
# and the right half is the mirror image of the left with the two swapped, so the pair's centroids
# are mirror images (the slice's two follower sinks). An odd leg with no partner keeps its extra
# unit in the left half, off the centre; that is the only case without common centroid. Within the
# half the legs are interleaved, each spread evenly.
#
# Wiring, the same for every unit:
#   sources:  each source strip's Metal1 and Metal2 (the generator's) run down to the VSS bar, a
#             p+ substrate tie under Metal1, Metal2 and Metal3, all bar_w tall, joined by via
#             arrays: about 0.03 ohm/sq from Magic's sheet resistances. Estimated from those
#             (not simulated apart), the 1.35 mA of the slice's legs drop about 0.3 mV from the
#             row's end to its middle, where a millivolt would move a unit's current by about
#             0.8 % (gm/I near 8 /V); the bench reads the whole effect in the ratio error;
#   gates:    one Metal1 bar through the gate pads of the active units (the dummies' gates have a
#             bar of their own, on VSS through the dummies' strips);
#   drains:   a Metal2 stub from each drain strip up across the gate bar to the outermost bus, a
#             Via2 onto its own leg's bus, so every stub crosses every bus; the reference leg's
#             stubs also take a Via1 onto the gate bar (the diode connection, at the device).
#
# Sizing (the slice's mirror, architecture 3.1): the legs must keep their current with 0.3 V
# across them, the least headroom the slice's stack may leave a leg, tightest at fast_cold where
# VBE is largest. At 50 uA a unit, l = 1.5 um and w = 10 um a finger (unit W/L 13.3) put VGS at
# 0.85 V (fast_cold) to 0.89 V (slow_hot) and the model's saturation voltage (PSP vdss) at 0.22 V
# (fast_cold), 0.24 V (tt) and 0.29 V (slow_hot), so a leg at 0.3 V is saturated at every corner.
# It still gives 5.2 % (fast_cold) to 6.4 % (slow_hot) less current there than at the reference's
# drain voltage (mirror bench, drop_0v3_pct, on the extracted cell), the thick-oxide device's
# drain-induced barrier lowering rather than the knee; in the slice the legs sit higher (the
# clock pair's tail node at 0.63 V at fast_cold, clockpair bench). Alternatives, from a one-unit
# ngspice sweep of the same kind made while sizing (not kept in the project): l = 1 um with
# w = 8 um lost 7.7 to 8.2 %; l = 2 um with w = 12 um lost 4.3 to 5.5 % for 60 % more area;
# w = 8 um at l = 1.5 um put vdss at 0.32 V at slow_hot. The ratio itself is set by equal units
# in one row: only wiring can move it (-0.13 to -0.17 % over the corners after extraction with
# wire resistance, mirror bench), hence the low-resistance VSS bar.
# Parameters: -w, -l (each finger's width and length, um; the kit's limits in pl::hvnmos_check),
# -ng (fingers a unit, even), -ref (units of the reference leg), -legs (units of each output leg,
# a list), -bus_w, -bus_s (the drain buses' width and spacing, um), -bar_w (the VSS bar's height).
# Ports, in order: IREF OUT1 .. OUTk VSS.
# Cell name: pl_tailmirror_w<w>_l<l>_r<ref>_<leg1>_.._<legk>, with _ng<ng> when ng is not 2.

# The unit order of a mirror row: counts is the list of units of each leg (reference first);
# returns one leg index per unit position, left to right. Pure Tcl (tested in tclsh).
proc pl::mirror_order {counts} {
    set total 0
    foreach c $counts {
        if {![string is integer -strict $c] || $c < 1} {
            error "pl::mirror_order: unit counts must be whole numbers >= 1, not $c"
        }
        incr total $c
    }
    set k [llength $counts]
    # the left half's count of each leg, before the odd units are placed
    set half {}
    foreach c $counts { lappend half [expr {$c / 2}] }
    set centre -1
    set odd {}
    for {set i 0} {$i < $k} {incr i} {
        if {[lindex $counts $i] % 2} { lappend odd $i }
    }
    if {$total % 2} {
        # the reference if it is odd, else the first odd leg, puts one unit in the centre
        set centre [expr {[lindex $counts 0] % 2 ? 0 : [lindex $odd 0]}]
        set odd [lsearch -all -inline -not -exact $odd $centre]
    }
    # pair the remaining odd legs of equal counts: the first of a pair takes the extra unit in the
    # left half, and the halves are mirror images with the two swapped
    set swap [dict create]
    set lone {}
    while {[llength $odd]} {
        set a [lindex $odd 0]
        set odd [lrange $odd 1 end]
        set j [lsearch -exact [lmap o $odd {lindex $counts $o}] [lindex $counts $a]]
        if {$j < 0} {
            lappend lone $a
            continue
        }
        set b [lindex $odd $j]
        set odd [lreplace $odd $j $j]
        lset half $a [expr {[lindex $half $a] + 1}]
        dict set swap $a $b
        dict set swap $b $a
    }
    # a lone odd leg: its extra unit stays in the left half; the right half gets one unit fewer,
    # which the mirror step below accounts for by dropping that leg's last mirrored unit
    set units {}
    for {set i 0} {$i < $k} {incr i} {
        set n [lindex $half $i]
        if {$i in $lone} { incr n }
        for {set m 0} {$m < $n} {incr m} {
            lappend units [list [expr {($m + 0.5) / $n}] $i]
        }
    }
    set left [lmap u [lsort -real -index 0 [lsort -integer -index 1 $units]] {lindex $u 1}]
    set right {}
    set dropped [dict create]
    foreach leg [lreverse $left] {
        if {$leg in $lone && ![dict exists $dropped $leg]} {
            # the lone leg's extra unit has no mirror image; drop the one nearest the centre
            dict set dropped $leg 1
            continue
        }
        lappend right [expr {[dict exists $swap $leg] ? [dict get $swap $leg] : $leg}]
    }
    set row $left
    if {$centre >= 0} { lappend row $centre }
    set row [concat $row $right]
    # every leg has its count
    for {set i 0} {$i < $k} {incr i} {
        if {[llength [lsearch -all -exact $row $i]] != [lindex $counts $i]} {
            error "pl::mirror_order: internal error, leg $i placed [llength [lsearch -all -exact $row $i]] times"
        }
    }
    return $row
}

proc pl::tailmirror {args} {
    array set p [pl::options pl::tailmirror {-w 10 -l 1.5 -ng 2 -ref 1 -legs {8 12 3 3} \
        -bus_w 0.6 -bus_s 0.5 -bar_w 2.0} $args]
    set ng $p(-ng)
    if {![string is integer -strict $ng] || $ng < 2 || $ng % 2} {
        error "pl::tailmirror: -ng $ng must be an even whole number >= 2 (a unit's fingers share its drains)"
    }
    if {![llength $p(-legs)]} { error "pl::tailmirror: -legs needs at least one output leg" }
    set counts [concat [list $p(-ref)] $p(-legs)]
    foreach c $counts {
        if {![string is integer -strict $c] || $c < 1} {
            error "pl::tailmirror: leg sizes must be whole numbers of units >= 1, not $c"
        }
    }
    set total [tcl::mathop::+ {*}$counts]
    set nf [expr {$ng * ($total + 2)}]
    pl::hvnmos_check $p(-w) $p(-l) $nf pl::tailmirror
    set bw $p(-bus_w)
    set bs $p(-bus_s)
    if {$bs < [pl::r mx_s_wide]} { error "pl::tailmirror: -bus_s below Mn.e ([pl::r mx_s_wide])" }
    if {$bw < [pl::r mx_w]} { error "pl::tailmirror: -bus_w below Mn.a ([pl::r mx_w])" }

    set name "pl_tailmirror_w[pl::numtag $p(-w)]_l[pl::numtag $p(-l)]_r[join $counts _]"
    if {$ng != 2} { append name "_ng$ng" }
    set order [pl::mirror_order $counts]
    set dev [pl::hvnmos $p(-w) $p(-l) $nf]
    set sd [pl::geom $dev sd]
    set gpad [pl::geom $dev gpad]
    lassign [pl::geom $dev activ] ax1 ay1 ax2 ay2
    lassign [pl::geom $dev tgo] tx1 ty1 tx2 ty2
    set via [pl::r via]
    set venc [pl::r via_enc_end]
    set stub_half 0.1                               ;# the generator's Metal2 strips: 0.2 um (Mn.a)
    set vpad [expr {$via / 2.0 + $venc}]            ;# a via's pads, half size

    # leg of each strip's unit: -1 for the dummies
    set legof {}
    for {set u 0} {$u < $total + 2} {incr u} {
        lappend legof [expr {$u == 0 || $u == $total + 1 ? -1 : [lindex $order [expr {$u - 1}]]}]
    }

    pl::newcell $name
    pl::place $dev 0 0 m0

    # --- VSS bar: Metal1, Metal2, Metal3 over a p+ tie, below the row
    set sy1 [lindex $sd 0 1]                        ;# the strips' Metal1 bottom
    set bar_top [expr {$sy1 - 0.04 - [pl::r mx_s_wide] - 0.05}]   ;# strips' Metal2 end 40 nm lower; Mn.e, 50 nm spare
    set bar_bot [expr {$bar_top - $p(-bar_w)}]
    set xl [lindex $sd 0 0]
    set xr [lindex $sd end 2]
    foreach layer {m1 m2 m3} { pl::rect $layer $xl $bar_bot $xr $bar_top }
    # the tie: Activ in pSD with one row of contacts, TGO.b (0.27) clear of the ThickGateOx
    set tie_h [expr {[pl::r cont] + 2 * [pl::r cont_activ_enc]}]   ;# Cnt.a + 2 Cnt.c
    set tie_top [expr {min($ty1 - 0.27 - 0.03, ($bar_top + $bar_bot + $tie_h) / 2.0)}]   ;# TGO.b, 30 nm spare
    set tie_bot [expr {$tie_top - $tie_h}]
    if {$tie_bot < $bar_bot} { error "pl::tailmirror: -bar_w $p(-bar_w) leaves no room for the substrate tie" }
    set ch [expr {([pl::r cont] + 0.04) / 2.0}]
    set cm [expr {[pl::r cont_s] / 2.0}]
    pl::rect psd $xl $tie_bot $xr $tie_top
    pl::rect psc [expr {$xl + $cm}] [expr {($tie_top + $tie_bot) / 2.0 - $ch}] \
        [expr {$xr - $cm}] [expr {($tie_top + $tie_bot) / 2.0 + $ch}]
    # via arrays between the layers above and below the tie (Magic cuts each area into Via1 and
    # Via2 squares; not over the tie's contacts), inset V1.c1/Vn.c1
    set vi [expr {$venc + 0.005}]
    foreach {y1 y2} [list [expr {$tie_top + $vi}] [expr {$bar_top - $vi}] \
                         [expr {$bar_bot + $vi}] [expr {$tie_bot - $vi}]] {
        if {$y2 - $y1 < $via + 0.01} { continue }
        pl::rect via1 [expr {$xl + $vi}] $y1 [expr {$xr - $vi}] $y2
        pl::rect via2 [expr {$xl + $vi}] $y1 [expr {$xr - $vi}] $y2
    }

    # --- sources and the dummies' strips: down to the bar on Metal1 and Metal2
    for {set i 0} {$i <= $nf} {incr i} {
        if {$i % 2 && [lindex $legof [expr {$i / $ng}]] >= 0} { continue }   ;# an active unit's drain
        lassign [lindex $sd $i] x1 y1 x2 y2
        set xc [expr {($x1 + $x2) / 2.0}]
        pl::rect m1 $x1 $bar_top $x2 [expr {$y1 + 0.1}]
        pl::rect m2 [expr {$xc - $stub_half}] $bar_top [expr {$xc + $stub_half}] [expr {$y1 + 0.1}]
    }

    # --- gates: the dummies' bars (with their strips run up to them) and the active bar
    set gy1 [lindex $gpad 0 1]
    set gy2 [expr {$gy1 + 0.3}]                      ;# 0.3 um: no wider than M1.e's wide-wire width
    set sy2 [lindex $sd 0 3]
    # a dummy's gate pads and its own strips' tops under one Metal1 block, which stops at its last
    # strip below the pads' level: a strip and the next pad are 0.06 um apart across (M1.b notch)
    foreach {f1 f2 s1 s2} [list 0 [expr {$ng - 1}] 0 [expr {$ng - 1}] \
                               [expr {$nf - $ng}] [expr {$nf - 1}] [expr {$nf - $ng + 1}] $nf] {
        pl::rect m1 [lindex $gpad $f1 0] $gy1 [lindex $gpad $f2 2] $gy2
        pl::rect m1 [lindex $sd $s1 0] [expr {$sy2 - 0.1}] [lindex $sd $s2 2] $gy2
    }
    set ga [lindex $gpad $ng 0]
    set gz [lindex $gpad [expr {$nf - $ng - 1}] 2]
    pl::rect m1 $ga $gy1 $gz $gy2

    # --- drains: stubs up to the buses; bus j (0 = the reference) is the j-th above the gate bar
    set k [llength $counts]
    set ybus {}
    for {set j 0} {$j < $k} {incr j} {
        lappend ybus [expr {$gy2 + $bs + $bw / 2.0 + $j * ($bw + $bs) + 0.3}]
    }
    set ytop [expr {[lindex $ybus end] + $bw / 2.0}]
    set dx {}
    for {set u 1} {$u <= $total} {incr u} {
        set leg [lindex $legof $u]
        for {set i [expr {$u * $ng + 1}]} {$i < ($u + 1) * $ng} {incr i 2} {
            set xc [expr {([lindex $sd $i 0] + [lindex $sd $i 2]) / 2.0}]
            lappend dx $xc
            pl::rect m2 [expr {$xc - $stub_half}] [expr {[lindex $sd $i 3] - 0.1}] [expr {$xc + $stub_half}] $ytop
            pl::via via2 $xc [lindex $ybus $leg]
            if {$leg == 0} {
                pl::via via1 $xc [expr {($gy1 + $gy2) / 2.0}]
            }
        }
    }
    set bx1 [expr {[tcl::mathfunc::min {*}$dx] - $vpad}]
    set bx2 [expr {[tcl::mathfunc::max {*}$dx] + $vpad}]
    foreach y $ybus {
        pl::rect m3 $bx1 [expr {$y - $bw / 2.0}] $bx2 [expr {$y + $bw / 2.0}]
    }

    # --- ports, in the documented order, at the middle of each bus and of the VSS bar
    set xm [expr {($bx1 + $bx2) / 2.0}]
    set lw 0.2
    for {set j 0} {$j < $k} {incr j} {
        set y [lindex $ybus $j]
        set pname [expr {$j == 0 ? "IREF" : "OUT$j"}]
        pl::pin $pname m3 [expr {$xm - $lw}] [expr {$y - $lw}] [expr {$xm + $lw}] [expr {$y + $lw}] [expr {$j + 1}]
    }
    set yv [expr {($bar_top + $bar_bot) / 2.0}]
    pl::pin VSS m3 [expr {$xm - $lw}] [expr {$yv - $lw}] [expr {$xm + $lw}] [expr {$yv + $lw}] [expr {$k + 1}]
    set bbox [list [expr {min($tx1, $xl)}] $bar_bot [expr {max($tx2, $xr)}] $ytop]
    return [pl::writecell $name $bbox]
}
