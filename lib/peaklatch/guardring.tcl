# pl::guardring: a closed p+ substrate ring (Activ in pSD) with a row of contacts and Metal1 all
# round, on VSS, around a box. The box is the ring's inside: nothing of the ring lies in it.
#   -box {x1 y1 x2 y2}  the area to enclose, um
#   -width              the ring's Activ width, um (at least one contact with Cnt.c on both sides)
# Port: VSS (Metal1). Cell name: pl_guardring_<W>x<H>_w<width>, W and H the box's size.
# The cell's origin is the box's lower-left corner, so a caller places it with the same offset.
proc pl::guardring {args} {
    array set p [pl::options pl::guardring {-box {0 0 10 10} -width 0.5} $args]
    lassign $p(-box) x1 y1 x2 y2
    set w $p(-width)
    set minw [expr {[pl::r cont] + 2 * [pl::r cont_activ_enc]}]   ;# Cnt.a + 2 Cnt.c
    if {$w < $minw - 1e-9} { error "pl::guardring: -width $w is below $minw (Cnt.a + 2 Cnt.c)" }
    set bw [pl::snap [expr {$x2 - $x1}]]
    set bh [pl::snap [expr {$y2 - $y1}]]
    if {$bw <= 0 || $bh <= 0} { error "pl::guardring: empty box $p(-box)" }
    set name "pl_guardring_[pl::numtag $bw]x[pl::numtag $bh]_w[pl::numtag $w]"

    pl::newcell $name
    # In the cell's own frame the box is 0 0 bw bh. The ring's four sides overlap at the corners.
    set ox 0.0; set oy 0.0
    set ix $bw; set iy $bh
    set sides [list \
        [list [expr {$ox - $w}] [expr {$oy - $w}] [expr {$ix + $w}] $oy] \
        [list [expr {$ox - $w}] $iy [expr {$ix + $w}] [expr {$iy + $w}]] \
        [list [expr {$ox - $w}] [expr {$oy - $w}] $ox [expr {$iy + $w}]] \
        [list $ix [expr {$oy - $w}] [expr {$ix + $w}] [expr {$iy + $w}]] ]
    foreach s $sides {
        pl::rect psd {*}$s
    }
    # Contacts along the ring's centre line, Metal1 over the whole ring.
    set c [expr {$w / 2.0}]
    set ch [expr {([pl::r cont] + 0.04) / 2.0}]   ;# contact area: one cut across (Cnt.a), 20 nm spare a side
    set lines [list \
        [list [expr {$ox - $c}] [expr {$oy - $c}] [expr {$ix + $c}] [expr {$oy - $c}]] \
        [list [expr {$ox - $c}] [expr {$iy + $c}] [expr {$ix + $c}] [expr {$iy + $c}]] \
        [list [expr {$ox - $c}] [expr {$oy - $c}] [expr {$ox - $c}] [expr {$iy + $c}]] \
        [list [expr {$ix + $c}] [expr {$oy - $c}] [expr {$ix + $c}] [expr {$iy + $c}]] ]
    foreach l $lines {
        lassign $l a b cc d
        pl::rect psc [expr {$a - $ch}] [expr {$b - $ch}] [expr {$cc + $ch}] [expr {$d + $ch}]
    }
    foreach s $sides {
        pl::rect m1 {*}$s
    }
    pl::pin VSS m1 {*}[lindex $sides 0] 1
    return [pl::writecell $name]
}
