* pl_rseg_w2p00_l0p89: one rppd segment, the averaging chain's half segment R1/2 = 150 ohm at tt
* (R0/R1 = 1 with R0 = 300 ohm): 260 ohm/sq x 0.89/2.006 plus two 17.5 ohm heads, the kit's card.
* Written apart from the layout.
* Ports: A B VSS (VSS is the resistor's substrate terminal, tied by the cell's own p+ strip)
.subckt pl_rseg_w2p00_l0p89 A B VSS
XR1 A B VSS rppd w=2u l=0.89u m=1 b=0
.ends pl_rseg_w2p00_l0p89
