* pl_diffpair_n4_nx1_abba: npn13G2 differential pair, the common-centroid variant, 4 units a side,
* A B B A B A A B (the second half the first's mirror image with A and B exchanged, so each side
* has one device beside a dummy), one dummy at each end with all terminals on VSS. Written apart
* from the layout.
* Ports: C1 C2 B1 B2 E VSS
.subckt pl_diffpair_n4_nx1_abba C1 C2 B1 B2 E VSS
XQA1 C1 B1 E VSS npn13G2 Nx=1 le=0.9u we=0.07u
XQB1 C2 B2 E VSS npn13G2 Nx=1 le=0.9u we=0.07u
XQB2 C2 B2 E VSS npn13G2 Nx=1 le=0.9u we=0.07u
XQA2 C1 B1 E VSS npn13G2 Nx=1 le=0.9u we=0.07u
XQB3 C2 B2 E VSS npn13G2 Nx=1 le=0.9u we=0.07u
XQA3 C1 B1 E VSS npn13G2 Nx=1 le=0.9u we=0.07u
XQA4 C1 B1 E VSS npn13G2 Nx=1 le=0.9u we=0.07u
XQB4 C2 B2 E VSS npn13G2 Nx=1 le=0.9u we=0.07u
* end dummies: same device, every terminal on VSS, so they only give the end units their neighbours
XQD1 VSS VSS VSS VSS npn13G2 Nx=1 le=0.9u we=0.07u
XQD2 VSS VSS VSS VSS npn13G2 Nx=1 le=0.9u we=0.07u
.ends pl_diffpair_n4_nx1_abba
