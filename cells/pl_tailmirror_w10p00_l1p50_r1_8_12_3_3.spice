* pl_tailmirror_w10p00_l1p50_r1_8_12_3_3: the slice's sg13_hv_nmos tail mirror. Unit = two fingers
* of w 10 um, l 1.5 um sharing one drain; reference leg 1 unit (0.05 mA), outputs 8 units (preamp
* tail, 0.4 mA), 12 (latch tail, 0.6 mA), 3 and 3 (the two follower sinks, 0.15 mA each); one
* dummy unit at each end with every terminal on VSS. Written apart from the layout: each finger is
* one device (m counts fingers), as the extraction sees them.
* Ports: IREF OUT1 OUT2 OUT3 OUT4 VSS
.subckt pl_tailmirror_w10p00_l1p50_r1_8_12_3_3 IREF OUT1 OUT2 OUT3 OUT4 VSS
XMR IREF IREF VSS VSS sg13_hv_nmos w=10u l=1.5u ng=1 m=2
XM1 OUT1 IREF VSS VSS sg13_hv_nmos w=10u l=1.5u ng=1 m=16
XM2 OUT2 IREF VSS VSS sg13_hv_nmos w=10u l=1.5u ng=1 m=24
XM3 OUT3 IREF VSS VSS sg13_hv_nmos w=10u l=1.5u ng=1 m=6
XM4 OUT4 IREF VSS VSS sg13_hv_nmos w=10u l=1.5u ng=1 m=6
* end dummies: two fingers at each end, every terminal on VSS
XMD VSS VSS VSS VSS sg13_hv_nmos w=10u l=1.5u ng=1 m=4
.ends pl_tailmirror_w10p00_l1p50_r1_8_12_3_3
