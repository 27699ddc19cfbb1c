* nested_defs: two subcircuits that each define their own `leaf` inside
* them. ngspice keeps a nested definition local to its parent, so xa.xl
* and xb.xl are different cells; only pb's leaf has the internal net ci.
* VCE by construction: xa.xl.xq1 1.3 - 0.2 = 1.1 V, xb.xl.xq1 1.6 - 0.2 = 1.4 V.

* pa: c b e
.subckt pa c b e
.subckt leaf c b e
XQ1 c b e 0 npn13G2 Nx=1 le=0.9u we=0.07u
.ends leaf
Xl c b e leaf
.ends pa

* pb: c b e
.subckt pb c b e
.subckt leaf c b e
Vsense c ci 0
XQ1 ci b e 0 npn13G2 Nx=1 le=0.9u we=0.07u
.ends leaf
Xl c b e leaf
.ends pb

VC1 col1 0 1.3
VC2 col2 0 1.6
VE emi 0 0.2
VB base 0 1.05
Xa col1 base emi pa
Xb col2 base emi pb
