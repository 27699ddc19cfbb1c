* A made-up npn13G2 card with no `is` line: npn_card must fail on it.
.subckt npn13G2 c b e bn
.param Nx=1
Qnpn13G2 c b e s1 t npn13G2_NX_vbic
.model npn13G2_NX_vbic npn
+ level = 9
+ nf = 1.018
.ends npn13G2
