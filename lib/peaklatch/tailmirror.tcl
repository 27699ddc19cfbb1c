# pl::tailmirror: an sg13_hv_nmos current mirror, a reference leg and k output legs of
# whole-number ratios, built of equal units in one row of fingers, a dummy unit at each end and,
# where the order needs them, dummy units inside the row.
#
#   row:  D | u u u ... u | D      each unit: S G D G S (ng = 2; ng = 4 gives S G D G S G D G S)
#   neighbouring units share their source strip; every gate between the end dummies on one
#   Metal1 bar (the reference's drain, IREF); every source down to one VSS bar; each drain up to
#   its leg's Metal3 bus, an internal dummy's down to the VSS bar.
#
# Order of the units (pl::mirror_order): every leg's centroid sits exactly at the row's centre
# (common centroid), for every list of counts accepted. Positions are whole units, so a leg of
# odd count can be centred only in a row of odd length, and a leg of one unit only on the centre:
#   - two or more legs of one unit each are refused (only one unit can sit at the centre; give
#     such legs 2 units or more); nothing else is refused;
#   - symmetric slots: a leg fills the same slots at distances -d and +d from the centre;
#   - the centre (when any count is odd): the one-unit leg if there is one, else a dummy unit
#     when the number of odd legs is even (so every odd leg can pair), else the reference if its
#     count is odd, else the first odd leg; its other units in symmetric slots;
#   - the other odd legs, sorted by count (so equal counts pair), taken in pairs (a, b): a on the
#     offsets -(x+y), +x, +y and b on their mirror images +(x+y), -x, -y (each sums to zero), the
#     rest of each in symmetric slots. Triples: {1,2,3} first, then the least unused x, the least
#     unused y > x with x+y unused ({4,5,9}, {6,7,13}, ...). A lone odd leg left over (a one-unit
#     leg on the centre and an even number of odd legs) pairs with three dummy units;
#   - when a triple reaches past the row's half length, symmetric pairs of dummy units are added
#     until it fits.
# Internal dummy units (leg -1) are thus: the centre unit, a lone leg's partner, and the pairs
# added for a triple to fit; there are none when the number of odd legs is odd or zero and the
# triples fit (the slice's 1 8 12 3 3: the reference on the centre, the two 3-unit sinks one
# triple pair, each the other's mirror image). The symmetric slots are shared among the legs
# (dummies included) interleaved, each leg spread evenly along the half.
#
# Wiring:
#   sources:  each source strip's Metal1 and Metal2 (the generator's) run down to the VSS bar, a
#             p+ substrate tie under Metal1, Metal2 and Metal3, all bar_w tall, joined by via
#             arrays: about 0.03 ohm/sq from Magic's sheet resistances. Estimated from those
#             (not simulated apart), the 1.35 mA of the slice's legs drop about 0.3 mV from the
#             row's end to its middle, where a millivolt would move a unit's current by about
#             0.8 % (gm/I near 8 /V); the bench reads the whole effect in the ratio error;
#   gates:    one Metal1 bar through the gate pads of every unit between the end dummies (the end
#             dummies' gates have a bar of their own, on VSS through their strips);
#   drains:   a Metal2 stub from each drain strip up across the gate bar to the outermost bus, a
#             Via2 onto its own leg's bus, so every stub crosses every bus; the reference leg's
#             stubs also take a Via1 onto the gate bar (the diode connection, at the device). An
#             internal dummy has no stub: its drains run down to the VSS bar like its sources, so
#             it is an sg13_hv_nmos with D, S and B on VSS and G on IREF.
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
# in one row: only wiring can move it, hence the low-resistance VSS bar. After extraction with
# wire resistance (mirror bench, `signoff sim signoff/primitives.toml mirror --corner C`) the
# worst leg reads -0.14 % (slow_hot) to -0.20 % (fast_cold), the 8-unit preamp tail; the two
# sinks, next to the centre, -0.05 to -0.07 %. The order before this one (sinks 2 units off
# centre) read -0.13 to -0.17 % on the same bench; the change follows where the legs' units moved
# (sinks inward, tails outward), as a drop even about the centre would, which common centroid
# does not cancel (not simulated apart).
# Parameters: -w, -l (each finger's width and length, um; the kit's limits in pl::hvnmos_check),
# -ng (fingers a unit, even), -ref (units of the reference leg), -legs (units of each output leg,
# a list), -bus_w, -bus_s (the drain buses' width and spacing, um), -bar_w (the VSS bar's height).
# Ports, in order: IREF OUT1 .. OUTk VSS.
# Cell name: pl_tailmirror_w<w>_l<l>_r<ref>_<leg1>_.._<legk>, with _ng<ng> when ng is not 2 and
# _bw<bus_w>, _bs<bus_s>, _bar<bar_w> when not the defaults (pl::nametags).

# The unit order of a mirror row: counts is the list of units of each leg (reference first);
# returns one leg index per unit position, left to right, -1 for a dummy unit. Pure Tcl (tested
# in tclsh).
proc pl::mirror_order {counts} {
    set k [llength $counts]
    if {!$k} { error "pl::mirror_order: needs at least one leg" }
    set odd {}
    set ones {}
    for {set i 0} {$i < $k} {incr i} {
        set c [lindex $counts $i]
        if {![string is integer -strict $c] || $c < 1} {
            error "pl::mirror_order: unit counts must be whole numbers >= 1, not $c"
        }
        if {$c % 2} { lappend odd $i }
        if {$c == 1} { lappend ones $i }
    }
    if {[llength $ones] > 1} {
        error "pl::mirror_order: legs [join $ones " "] (0 = the reference) have one unit each, and only one unit can sit at the centre; give such legs 2 units or more"
    }
    # the centre unit ({} for an even row), taken out of the odd legs
    set centre {}
    if {[llength $odd]} {
        if {[llength $ones]} {
            set centre [lindex $ones 0]
        } elseif {[llength $odd] % 2 == 0} {
            set centre -1
        } else {
            set centre [expr {[lindex $counts 0] % 2 ? 0 : [lindex $odd 0]}]
        }
        set odd [lsearch -all -inline -not -exact $odd $centre]
    }
    # the other odd legs in pairs, by count; a lone one's partner is three dummy units (-1)
    set odd [lmap u [lsort -integer -index 0 [lmap o $odd {list [lindex $counts $o] $o}]] {lindex $u 1}]
    if {[llength $odd] % 2} { lappend odd -1 }
    # each pair's triple of distances: a on -(x+y), +x, +y; b on the mirror images
    set at [dict create]
    set used {}
    foreach {a b} $odd {
        set x 1
        while {$x in $used} { incr x }
        set y [expr {$x + 1}]
        while {$y in $used || $x + $y in $used} { incr y }
        set z [expr {$x + $y}]
        lappend used $x $y $z
        foreach d [list -$z $x $y] { dict set at $d $a }
        foreach d [list $z -$x -$y] { dict set at $d $b }
    }
    # the symmetric pairs each leg still needs (-1: the dummies); the half length h (distances
    # 1..h each side)
    set pairs [dict create -1 0]
    set h [llength $used]
    for {set i 0} {$i < $k} {incr i} {
        set n [lindex $counts $i]
        if {$i eq $centre} { incr n -1 }
        if {$i in $odd} { incr n -3 }
        dict set pairs $i [expr {$n / 2}]
        incr h [expr {$n / 2}]
    }
    # dummy pairs until the farthest triple distance fits
    if {[llength $used] && [tcl::mathfunc::max {*}$used] > $h} {
        dict set pairs -1 [expr {[tcl::mathfunc::max {*}$used] - $h}]
        set h [tcl::mathfunc::max {*}$used]
    }
    # the symmetric slots' units of the left half, interleaved: leg i's m-th pair at (m + 0.5)/n
    set units {}
    dict for {i n} $pairs {
        for {set m 0} {$m < $n} {incr m} {
            lappend units [list [expr {($m + 0.5) / $n}] $i]
        }
    }
    set sym [lmap u [lsort -real -index 0 [lsort -integer -index 1 $units]] {lindex $u 1}]
    # left half from distance h in to 1, the centre, right half from 1 out to h
    set left {}
    set j 0
    for {set d $h} {$d >= 1} {incr d -1} {
        if {$d in $used} {
            lappend left [dict get $at -$d]
        } else {
            lappend left [lindex $sym $j]
            incr j
        }
    }
    set right {}
    for {set d 1} {$d <= $h} {incr d} {
        lappend right [expr {$d in $used ? [dict get $at $d] : [lindex $left end-[expr {$d - 1}]]}]
    }
    set row [concat $left $centre $right]
    # every leg has its count and its centroid on the centre (the position sum is zero about it)
    set mid [expr {([llength $row] - 1) / 2.0}]
    for {set i -1} {$i < $k} {incr i} {
        set pos [lsearch -all -exact $row $i]
        if {$i >= 0 && [llength $pos] != [lindex $counts $i]} {
            error "pl::mirror_order: internal error, leg $i placed [llength $pos] times"
        }
        if {[llength $pos] && abs([tcl::mathop::+ 0 {*}$pos] - $mid * [llength $pos]) > 1e-9} {
            error "pl::mirror_order: internal error, leg $i off the centre"
        }
    }
    return $row
}

proc pl::tailmirror {args} {
    set defaults {-w 10 -l 1.5 -ng 2 -ref 1 -legs {8 12 3 3} -bus_w 0.6 -bus_s 0.5 -bar_w 2.0}
    array set p [pl::options pl::tailmirror $defaults $args]
    set ng [pl::whole pl::tailmirror -ng $p(-ng) 2]
    if {$ng % 2} { error "pl::tailmirror: -ng $ng must be even (a unit's fingers share its drains)" }
    if {![llength $p(-legs)]} { error "pl::tailmirror: -legs needs at least one output leg" }
    set counts [list [pl::whole pl::tailmirror -ref $p(-ref)]]
    foreach c $p(-legs) { lappend counts [pl::whole pl::tailmirror "-legs entry" $c] }
    set order [pl::mirror_order $counts]
    set units [llength $order]                      ;# the row's units between the end dummies
    set nf [expr {$ng * ($units + 2)}]
    pl::hvnmos_check $p(-w) $p(-l) $nf pl::tailmirror
    set bw [pl::length pl::tailmirror -bus_w $p(-bus_w) [pl::r mx_w] Mn.a]
    set bs [pl::length pl::tailmirror -bus_s $p(-bus_s) [pl::r mx_s_wide] Mn.e]
    # the bar must hold the substrate tie, Cnt.a + 2 Cnt.c tall; where the tie sits is checked below
    pl::length pl::tailmirror -bar_w $p(-bar_w) [expr {[pl::r cont] + 2 * [pl::r cont_activ_enc]}] \
        "Cnt.a + 2 Cnt.c, the tie's height"

    set name "pl_tailmirror_w[pl::numtag $p(-w)]_l[pl::numtag $p(-l)]_r[join $counts _]"
    if {$ng != 2} { append name "_ng$ng" }
    append name [pl::nametags $defaults p {-bus_w bw -bus_s bs -bar_w bar}]
    set dev [pl::hvnmos $p(-w) $p(-l) $nf]
    set sd [pl::geom $dev sd]
    set gpad [pl::geom $dev gpad]
    lassign [pl::geom $dev activ] ax1 ay1 ax2 ay2
    lassign [pl::geom $dev tgo] tx1 ty1 tx2 ty2
    set via [pl::r via]
    set venc [pl::r via_enc_end]
    set stub_half 0.1                               ;# the generator's Metal2 strips: 0.2 um (Mn.a)
    set vpad [expr {$via / 2.0 + $venc}]            ;# a via's pads, half size

    # leg of each unit: -1 for the dummies (the end ones and any in the order)
    set legof [concat -1 $order -1]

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

    # --- sources and every strip of a dummy unit: down to the bar on Metal1 and Metal2
    for {set i 0} {$i <= $nf} {incr i} {
        if {$i % 2 && [lindex $legof [expr {$i / $ng}]] >= 0} { continue }   ;# an active unit's drain
        lassign [lindex $sd $i] x1 y1 x2 y2
        set xc [expr {($x1 + $x2) / 2.0}]
        pl::rect m1 $x1 $bar_top $x2 [expr {$y1 + 0.1}]
        pl::rect m2 [expr {$xc - $stub_half}] $bar_top [expr {$xc + $stub_half}] [expr {$y1 + 0.1}]
    }

    # --- gates: the end dummies' bars (with their strips run up to them) and the IREF bar over
    # every other unit's pads, internal dummies' too
    set gy1 [lindex $gpad 0 1]
    set gy2 [expr {$gy1 + 0.3}]                      ;# 0.3 um: no wider than M1.e's wide-wire width
    set sy2 [lindex $sd 0 3]
    # an end dummy's gate pads and its own strips' tops under one Metal1 block, which stops at its last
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
    for {set u 1} {$u <= $units} {incr u} {
        set leg [lindex $legof $u]
        if {$leg < 0} { continue }                  ;# an internal dummy: its drains are on VSS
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
