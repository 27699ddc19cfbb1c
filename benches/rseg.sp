Peaklatch segment bench: resistance of the chain and ladder segments and of the abutted chain
* Four DUTs, each with its own sources, at the level where the slice uses them (2.3 V, near the
* preamp outputs and the top of the ladder), 50 mV across:
*   pl_rseg_w2p00_l0p50 (the reference segment, 100 ohm: the averaging chain's half segment R1/2
*     at architecture 3.1's first R0/R1 = 2): the locked r_ohm;
*   pl_rseg_w4p00_l0p50 (the ladder's 50 ohm segment): the project's r_ladder_ohm;
*   pl_rseg_chain4_w2p00_l0p50 (four of the first, abutted): the project's r_chain_ohm;
*   pl_rseg_w2p00_l0p89 (the sized slice's half segment R1/2 = 150 ohm, R0/R1 = 1): the project's
*     r150_ohm.
* The substrate (VSS) at 0. Ideal sources: this bench only.
* r*_ohm = the voltage across the DUT over the current that its B source takes in.
.param vcm=2.3 vd=50m

Xs a1 b1 0 pl_rseg_w2p00_l0p50
va1 a1 0 dc {vcm + vd / 2}
vb1 b1 0 dc {vcm - vd / 2}

Xl a2 b2 0 pl_rseg_w4p00_l0p50
va2 a2 0 dc {vcm + vd / 2}
vb2 b2 0 dc {vcm - vd / 2}

Xc a3 b3 0 pl_rseg_chain4_w2p00_l0p50
va3 a3 0 dc {vcm + vd / 2}
vb3 b3 0 dc {vcm - vd / 2}

Xh a4 b4 0 pl_rseg_w2p00_l0p89
va4 a4 0 dc {vcm + vd / 2}
vb4 b4 0 dc {vcm - vd / 2}

.control
set num_threads=1
op
let r_ohm = (v(a1) - v(b1)) / i(vb1)
let r_ladder_ohm = (v(a2) - v(b2)) / i(vb2)
let r_chain_ohm = (v(a3) - v(b3)) / i(vb3)
let r150_ohm = (v(a4) - v(b4)) / i(vb4)
print r_ohm r_ladder_ohm r_chain_ohm r150_ohm
.endc
.end
