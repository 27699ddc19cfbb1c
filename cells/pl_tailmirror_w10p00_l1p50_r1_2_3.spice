* pl_tailmirror_w10p00_l1p50_r1_2_3: a small sg13_hv_nmos mirror whose row holds internal dummy
* units. Unit = two fingers of w 10 um, l 1.5 um sharing one drain; reference leg 1 unit, outputs
* 2 and 3 units. The 3-unit leg is centred by three internal dummy units (its mirror partner in
* the row's order), each with its drain and source on VSS and its gate on the IREF bar; one
* dummy unit at each end with every terminal on VSS. Written apart from the layout: each finger
* is one device (m counts fingers), as the extraction sees them.
* Ports: IREF OUT1 OUT2 VSS
.subckt pl_tailmirror_w10p00_l1p50_r1_2_3 IREF OUT1 OUT2 VSS
XMR IREF IREF VSS VSS sg13_hv_nmos w=10u l=1.5u ng=1 m=2
XM1 OUT1 IREF VSS VSS sg13_hv_nmos w=10u l=1.5u ng=1 m=4
XM2 OUT2 IREF VSS VSS sg13_hv_nmos w=10u l=1.5u ng=1 m=6
* internal dummies: three units, gates on IREF, drains and sources on VSS
XMI VSS IREF VSS VSS sg13_hv_nmos w=10u l=1.5u ng=1 m=6
* end dummies: two fingers at each end, every terminal on VSS
XMD VSS VSS VSS VSS sg13_hv_nmos w=10u l=1.5u ng=1 m=4
.ends pl_tailmirror_w10p00_l1p50_r1_2_3
