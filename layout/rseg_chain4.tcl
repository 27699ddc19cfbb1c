# Reference cell: four averaging-chain segments (pl_rseg_w2p00_l0p50) abutted end to end, with no
# wiring of their own: each B head's Metal1 meets the next A head's at the shared edge, and the
# four substrate ties join into one strip. Ports: A (the first segment's A), B (the last one's B),
# VSS. Cell name: pl_rseg_chain4_w2p00_l0p50.
lappend auto_path [file join [pwd] lib]
package require peaklatch

set seg [pl::usecell pl_rseg_w2p00_l0p50]
lassign [pl::cellget $seg bbox] x1 y1 x2 y2
set pitch [expr {$x2 - $x1}]
set n 4
set top pl_rseg_chain4_w2p00_l0p50
pl::newcell $top
for {set i 0} {$i < $n} {incr i} {
    pl::place $seg [expr {$i * $pitch}] 0 s$i
}
set pins [pl::cellget $seg pins]
lassign [dict get $pins A] layer ax1 ay1 ax2 ay2
pl::pin A $layer $ax1 $ay1 $ax2 $ay2 1
lassign [dict get $pins B] layer bx1 by1 bx2 by2
set dx [expr {($n - 1) * $pitch}]
pl::pin B $layer [expr {$bx1 + $dx}] $by1 [expr {$bx2 + $dx}] $by2 2
lassign [dict get $pins VSS] layer vx1 vy1 vx2 vy2
pl::pin VSS $layer $vx1 $vy1 $vx2 $vy2 3
pl::writecell $top [list $x1 $y1 [expr {$x2 + $dx}] $y2]
quit -noprompt
