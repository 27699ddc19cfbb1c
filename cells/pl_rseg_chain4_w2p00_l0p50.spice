* pl_rseg_chain4_w2p00_l0p50: four averaging-chain segments in series, abutted in the layout with no
* wiring of their own (about 400 ohm at tt). Written apart from the layout.
* Ports: A B VSS
.subckt pl_rseg_chain4_w2p00_l0p50 A B VSS
Xs0 A n1 VSS pl_rseg_w2p00_l0p50
Xs1 n1 n2 VSS pl_rseg_w2p00_l0p50
Xs2 n2 n3 VSS pl_rseg_w2p00_l0p50
Xs3 n3 B VSS pl_rseg_w2p00_l0p50
.ends pl_rseg_chain4_w2p00_l0p50
