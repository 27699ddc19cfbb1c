* pl_diffpair_n2_nx1_bw0p335_bs0p62: npn13G2 differential pair, 2 unit devices a side,
* interdigitated A B A B, one dummy at each end with all terminals on VSS; the devices of
* pl_diffpair_n2_nx1, wired to Metal3 buses 0.335 um wide and 0.62 um apart (the library cell
* that holds pl::via at an odd-step bus width). Written apart from the layout.
* Ports: C1 C2 B1 B2 E VSS
.subckt pl_diffpair_n2_nx1_bw0p335_bs0p62 C1 C2 B1 B2 E VSS
XQA1 C1 B1 E VSS npn13G2 Nx=1 le=0.9u we=0.07u
XQB1 C2 B2 E VSS npn13G2 Nx=1 le=0.9u we=0.07u
XQA2 C1 B1 E VSS npn13G2 Nx=1 le=0.9u we=0.07u
XQB2 C2 B2 E VSS npn13G2 Nx=1 le=0.9u we=0.07u
XQD1 VSS VSS VSS VSS npn13G2 Nx=1 le=0.9u we=0.07u
XQD2 VSS VSS VSS VSS npn13G2 Nx=1 le=0.9u we=0.07u
.ends pl_diffpair_n2_nx1_bw0p335_bs0p62
