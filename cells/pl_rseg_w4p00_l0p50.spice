* pl_rseg_w4p00_l0p50: one rppd segment, the reference ladder's segment (about 50 ohm at tt:
* 260 ohm/sq x 0.5/4.006 plus two 8.75 ohm heads, the kit's card). Written apart from the layout.
* Ports: A B VSS (VSS is the resistor's substrate terminal, tied by the cell's own p+ strip)
.subckt pl_rseg_w4p00_l0p50 A B VSS
XR1 A B VSS rppd w=4u l=0.5u m=1 b=0
.ends pl_rseg_w4p00_l0p50
