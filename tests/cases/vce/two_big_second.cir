* two_big_second: the same two npn13G2 as two_big_first, the larger VCE
* listed second. xq1: 1.0 - 0.2 = 0.8 V; xq2: 1.4 - 0.2 = 1.2 V.
VCA cola 0 1.0
VCB colb 0 1.4
VE emi 0 0.2
VB base 0 1.05
XQ1 cola base emi 0 npn13G2 Nx=1 le=0.9u we=0.07u
XQ2 colb base emi 0 npn13G2 Nx=1 le=0.9u we=0.07u
