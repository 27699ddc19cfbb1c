* hier_two: one npn13G2 inside .subckt slice, instanced twice with
* different collector nets, and once more one level down through wrap.
* The collector is the internal net ci, tied to port c by a 0 V source,
* so its name in the raw file is <instance>.ci.
* VCE by construction: xa 1.3 - 0.2 = 1.1 V, xb 1.7 - 0.2 = 1.5 V,
* xc 1.5 - 0.2 = 1.3 V.

* slice: c b e
.subckt slice c b e
Vsense c ci 0
XQ1 ci b e 0 npn13G2 Nx=1 le=0.9u we=0.07u
.ends slice

* wrap: c b e (one more level of hierarchy)
.subckt wrap c b e
Xin c b e slice
.ends wrap

VC1 col1 0 1.3
VC2 col2 0 1.7
VC3 col3 0 1.5
VE emi 0 0.2
VB base 0 1.05
xa col1 base emi slice
xb col2 base emi slice
xc col3 base emi wrap
