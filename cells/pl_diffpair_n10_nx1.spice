* pl_diffpair_n10_nx1: npn13G2 differential pair, 10 unit devices a side, interdigitated A B A B,
* one dummy at each end with all terminals on VSS (the sized slice's preamp input pair).
* Written apart from the layout.
* Ports: C1 C2 B1 B2 E VSS
.subckt pl_diffpair_n10_nx1 C1 C2 B1 B2 E VSS
XQA1 C1 B1 E VSS npn13G2 Nx=1 le=0.9u we=0.07u
XQB1 C2 B2 E VSS npn13G2 Nx=1 le=0.9u we=0.07u
XQA2 C1 B1 E VSS npn13G2 Nx=1 le=0.9u we=0.07u
XQB2 C2 B2 E VSS npn13G2 Nx=1 le=0.9u we=0.07u
XQA3 C1 B1 E VSS npn13G2 Nx=1 le=0.9u we=0.07u
XQB3 C2 B2 E VSS npn13G2 Nx=1 le=0.9u we=0.07u
XQA4 C1 B1 E VSS npn13G2 Nx=1 le=0.9u we=0.07u
XQB4 C2 B2 E VSS npn13G2 Nx=1 le=0.9u we=0.07u
XQA5 C1 B1 E VSS npn13G2 Nx=1 le=0.9u we=0.07u
XQB5 C2 B2 E VSS npn13G2 Nx=1 le=0.9u we=0.07u
XQA6 C1 B1 E VSS npn13G2 Nx=1 le=0.9u we=0.07u
XQB6 C2 B2 E VSS npn13G2 Nx=1 le=0.9u we=0.07u
XQA7 C1 B1 E VSS npn13G2 Nx=1 le=0.9u we=0.07u
XQB7 C2 B2 E VSS npn13G2 Nx=1 le=0.9u we=0.07u
XQA8 C1 B1 E VSS npn13G2 Nx=1 le=0.9u we=0.07u
XQB8 C2 B2 E VSS npn13G2 Nx=1 le=0.9u we=0.07u
XQA9 C1 B1 E VSS npn13G2 Nx=1 le=0.9u we=0.07u
XQB9 C2 B2 E VSS npn13G2 Nx=1 le=0.9u we=0.07u
XQA10 C1 B1 E VSS npn13G2 Nx=1 le=0.9u we=0.07u
XQB10 C2 B2 E VSS npn13G2 Nx=1 le=0.9u we=0.07u
XQD1 VSS VSS VSS VSS npn13G2 Nx=1 le=0.9u we=0.07u
XQD2 VSS VSS VSS VSS npn13G2 Nx=1 le=0.9u we=0.07u
.ends pl_diffpair_n10_nx1
