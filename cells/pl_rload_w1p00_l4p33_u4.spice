* pl_rload_w1p00_l4p33_u4: matched rppd load pair, 300 ohm a side at tt (the slice's preamp load R0):
* four segments of w = 1 um, l = 4.33 um in parallel a side (1182 ohm a segment by the kit's card,
* and each segment's Via1 and Via2 about 18 ohm more, as in pl_rload_w1p00_l5p86_u4), interleaved
* A B A B A B A B (in row order), one dummy segment at each end with both heads and substrate on
* VSS. Written apart from the layout.
* Ports: A B TOP VSS (TOP is the common supply end; VSS the resistors' substrate terminal)
.subckt pl_rload_w1p00_l4p33_u4 A B TOP VSS
XRA1 TOP A VSS rppd w=1u l=4.33u m=1 b=0
XRB1 TOP B VSS rppd w=1u l=4.33u m=1 b=0
XRA2 TOP A VSS rppd w=1u l=4.33u m=1 b=0
XRB2 TOP B VSS rppd w=1u l=4.33u m=1 b=0
XRA3 TOP A VSS rppd w=1u l=4.33u m=1 b=0
XRB3 TOP B VSS rppd w=1u l=4.33u m=1 b=0
XRA4 TOP A VSS rppd w=1u l=4.33u m=1 b=0
XRB4 TOP B VSS rppd w=1u l=4.33u m=1 b=0
* end dummies: both heads on VSS, so they only give the end segments their neighbours
XRD1 VSS VSS VSS rppd w=1u l=4.33u m=1 b=0
XRD2 VSS VSS VSS rppd w=1u l=4.33u m=1 b=0
.ends pl_rload_w1p00_l4p33_u4
