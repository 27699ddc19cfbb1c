# Reference cell: the substrate guard ring around the 4-unit pair, as the slice will draw it
# around everything: pl_guardring_diffpair_n4_nx1, ports C1 C2 B1 B2 E VSS.
lappend auto_path [file join [pwd] lib]
package require peaklatch

# The pair as its own run drew it (build/gds/pl_diffpair_n4_nx1.gds), placed unchanged.
set pair [pl::usecell pl_diffpair_n4_nx1]
lassign [pl::cellget $pair bbox] x1 y1 x2 y2
set gap 1.0      ;# ring inside to the pair's outermost shape; keeps pSD.b (0.31) with room
set width 0.5
set ring [pl::guardring -box [list 0 0 [expr {$x2 - $x1 + 2 * $gap}] [expr {$y2 - $y1 + 2 * $gap}]] -width $width]

set top pl_guardring_diffpair_n4_nx1
pl::newcell $top
pl::place $pair 0 0
pl::place $ring [expr {$x1 - $gap}] [expr {$y1 - $gap}]
# Metal1 strap from the ring's left side to the pair's first substrate-ring side (its VSS), at the
# height of the emitter row, so the ring and the pair's tie are one VSS net in metal.
set dev [pl::npn 1 0.9]
lassign [pl::geom $dev ring] rx1 ry1 rx2 ry2
set rw [pl::geom $dev ring_w]
pl::rect m1 [expr {$x1 - $gap - $width / 2.0}] -0.2 [expr {$rx1 + $rw / 2.0}] 0.2
pl::repin $pair 0 0
pl::writecell $top [list [expr {$x1 - $gap - $width}] [expr {$y1 - $gap - $width}] \
    [expr {$x2 + $gap + $width}] [expr {$y2 + $gap + $width}]]
quit -noprompt
