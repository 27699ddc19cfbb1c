* pl_tailmirror_w10p00_l1p50_r1_16_10_2_2: the slice's sg13_hv_nmos tail mirror at the sized point
* (design/size_slice.py). Unit = two fingers of w 10 um, l 1.5 um sharing one drain; reference leg
* 1 unit (0.05 mA), outputs 16 units (preamp tail, 0.8 mA), 10 (latch tail, 0.5 mA), 2 and 2 (the
* two follower sinks, 0.1 mA each); one dummy unit at each end with every terminal on VSS. Written
* apart from the layout: each finger is one device (m counts fingers), as the extraction sees them.
* Ports: IREF OUT1 OUT2 OUT3 OUT4 VSS
.subckt pl_tailmirror_w10p00_l1p50_r1_16_10_2_2 IREF OUT1 OUT2 OUT3 OUT4 VSS
XMR IREF IREF VSS VSS sg13_hv_nmos w=10u l=1.5u ng=1 m=2
XM1 OUT1 IREF VSS VSS sg13_hv_nmos w=10u l=1.5u ng=1 m=32
XM2 OUT2 IREF VSS VSS sg13_hv_nmos w=10u l=1.5u ng=1 m=20
XM3 OUT3 IREF VSS VSS sg13_hv_nmos w=10u l=1.5u ng=1 m=4
XM4 OUT4 IREF VSS VSS sg13_hv_nmos w=10u l=1.5u ng=1 m=4
* end dummies: two fingers at each end, every terminal on VSS
XMD VSS VSS VSS VSS sg13_hv_nmos w=10u l=1.5u ng=1 m=4
.ends pl_tailmirror_w10p00_l1p50_r1_16_10_2_2
