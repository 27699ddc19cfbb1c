* pl_clockpair_n2_nx1_sig: the slice's clock-steering npn13G2 pair, 2 unit devices a side (Nx=1),
* interdigitated A B A B with one dummy at each end (pl::diffpair's drawing). CK drives the A side
* (collector CA: the track pair's emitters), CKB the B side (CB: the cross-coupled pair's); E is
* the latch tail. SIG is a Metal3 signal wire drawn beside the clock wires' ground shields, with
* no device on it, so that the extracted coupling from the clock wires can be measured.
* Written apart from the layout.
* Ports: CK CKB CA CB E VSS SIG
.subckt pl_clockpair_n2_nx1_sig CK CKB CA CB E VSS SIG
XQA1 CA CK E VSS npn13G2 Nx=1 le=0.9u we=0.07u
XQB1 CB CKB E VSS npn13G2 Nx=1 le=0.9u we=0.07u
XQA2 CA CK E VSS npn13G2 Nx=1 le=0.9u we=0.07u
XQB2 CB CKB E VSS npn13G2 Nx=1 le=0.9u we=0.07u
* end dummies: same device, every terminal on VSS
XQD1 VSS VSS VSS VSS npn13G2 Nx=1 le=0.9u we=0.07u
XQD2 VSS VSS VSS VSS npn13G2 Nx=1 le=0.9u we=0.07u
.ends pl_clockpair_n2_nx1_sig
