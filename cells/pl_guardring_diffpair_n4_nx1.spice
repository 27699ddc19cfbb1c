* pl_guardring_diffpair_n4_nx1: the 4-unit npn13G2 pair inside its substrate guard ring, ring and
* pair tie strapped together on VSS. Written apart from the layout.
* Ports: C1 C2 B1 B2 E VSS
.subckt pl_guardring_diffpair_n4_nx1 C1 C2 B1 B2 E VSS
Xpair C1 C2 B1 B2 E VSS pl_diffpair_n4_nx1
* the ring (cell pl_guardring_60p90x14p71_w0p50) holds no device: it is part of net VSS
.ends pl_guardring_diffpair_n4_nx1
