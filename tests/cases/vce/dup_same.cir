* dup_same: the subcircuit `leaf` defined twice with the same cards (the second in other case
* and spacing), as signoff's cell file holds the slice's subcircuits once for `slice` and once
* for `slice_row5`. The meter reads it once; ngspice warns "redefinition of .subckt leaf,
* ignored" and keeps the first (ngspice 45, run here).
* VCE by construction: xa.xq1 1.3 - 0.2 = 1.1 V, xb.xq1 1.5 - 0.2 = 1.3 V.

* leaf: c b e
.subckt leaf c b e
XQ1 c b e 0 npn13G2 Nx=1 le=0.9u we=0.07u
.ends leaf

* leaf: c b e (again)
.SUBCKT leaf  c b  e
xq1 c b e 0 NPN13G2 nx=1 le=0.9u we=0.07u
.ENDS leaf

VC1 col1 0 1.3
VC2 col2 0 1.5
VE emi 0 0.2
VB base 0 1.05
Xa col1 base emi leaf
Xb col2 base emi leaf
