* dup_diff: the subcircuit `leaf` defined twice with different cards: the second puts a
* sense source in its collector. ngspice would warn and keep the first; two different cells
* under one name are a fault of the file that wrote them, so the meter fails and names both.

* leaf: c b e
.subckt leaf c b e
XQ1 c b e 0 npn13G2 Nx=1 le=0.9u we=0.07u
.ends leaf

* leaf: c b e (again)
.SUBCKT leaf  c b  e
Vsense c ci 0
xq1 ci b e 0 NPN13G2 nx=1 le=0.9u we=0.07u
.ENDS leaf

VC1 col1 0 1.3
VC2 col2 0 1.5
VE emi 0 0.2
VB base 0 1.05
Xa col1 base emi leaf
Xb col2 base emi leaf
