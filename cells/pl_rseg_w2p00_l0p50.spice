* pl_rseg_w2p00_l0p50: one rppd segment, the averaging chain's half segment R1/2 (about 100 ohm at
* tt: 260 ohm/sq x 0.5/2.006 plus two 17.5 ohm heads, the kit's card). Written apart from the layout.
* Ports: A B VSS (VSS is the resistor's substrate terminal, tied by the cell's own p+ strip)
.subckt pl_rseg_w2p00_l0p50 A B VSS
XR1 A B VSS rppd w=2u l=0.5u m=1 b=0
.ends pl_rseg_w2p00_l0p50
