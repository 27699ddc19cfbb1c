Peaklatch memory study: sizes at tt, mid tap, selft 1, step from a full-scale dwell and from one full-scale sample
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.temp 27
.param vdd=2.5
.include $ROOT/study/start_levels.inc
* reltol 1e-5: the shifts read here are tenths of a mV at the input, on nodes near 2.4 V; gmin
* and Gear integration as in the pattern runs
.option gmin=1e-15 reltol=1e-5 method=gear
.subckt pl_diffpair_n4_nx1 C1 C2 B1 B2 E VSS
XQA1 C1 B1 E VSS npn13G2 Nx=1 le=0.9u we=0.07u
XQB1 C2 B2 E VSS npn13G2 Nx=1 le=0.9u we=0.07u
XQA2 C1 B1 E VSS npn13G2 Nx=1 le=0.9u we=0.07u
XQB2 C2 B2 E VSS npn13G2 Nx=1 le=0.9u we=0.07u
XQA3 C1 B1 E VSS npn13G2 Nx=1 le=0.9u we=0.07u
XQB3 C2 B2 E VSS npn13G2 Nx=1 le=0.9u we=0.07u
XQA4 C1 B1 E VSS npn13G2 Nx=1 le=0.9u we=0.07u
XQB4 C2 B2 E VSS npn13G2 Nx=1 le=0.9u we=0.07u
XQD1 VSS VSS VSS VSS npn13G2 Nx=1 le=0.9u we=0.07u
XQD2 VSS VSS VSS VSS npn13G2 Nx=1 le=0.9u we=0.07u
.ends pl_diffpair_n4_nx1
.subckt sa_clockpair_n2_nx1 CK CKB CA CB E VSS
XQA1 CA CK E VSS npn13G2 Nx=1 le=0.9u we=0.07u
XQB1 CB CKB E VSS npn13G2 Nx=1 le=0.9u we=0.07u
XQA2 CA CK E VSS npn13G2 Nx=1 le=0.9u we=0.07u
XQB2 CB CKB E VSS npn13G2 Nx=1 le=0.9u we=0.07u
XQD1 VSS VSS VSS VSS npn13G2 Nx=1 le=0.9u we=0.07u
XQD2 VSS VSS VSS VSS npn13G2 Nx=1 le=0.9u we=0.07u
.ends sa_clockpair_n2_nx1
.subckt pl_follower_u1_nx1 B E VDD VSS
XQ1 VDD B E VSS npn13G2 Nx=1 le=0.9u we=0.07u
.ends pl_follower_u1_nx1
.subckt pl_rload_w1p00_l5p96_u4 A B TOP VSS
XRA1 TOP A VSS rppd w=1u l=5.96u m=1 b=0
XRB1 TOP B VSS rppd w=1u l=5.96u m=1 b=0
XRA2 TOP A VSS rppd w=1u l=5.96u m=1 b=0
XRB2 TOP B VSS rppd w=1u l=5.96u m=1 b=0
XRA3 TOP A VSS rppd w=1u l=5.96u m=1 b=0
XRB3 TOP B VSS rppd w=1u l=5.96u m=1 b=0
XRA4 TOP A VSS rppd w=1u l=5.96u m=1 b=0
XRB4 TOP B VSS rppd w=1u l=5.96u m=1 b=0
XRD1 VSS VSS VSS rppd w=1u l=5.96u m=1 b=0
XRD2 VSS VSS VSS rppd w=1u l=5.96u m=1 b=0
.ends pl_rload_w1p00_l5p96_u4
.subckt pl_rload_w1p00_l7p51_u4 A B TOP VSS
XRA1 TOP A VSS rppd w=1u l=7.51u m=1 b=0
XRB1 TOP B VSS rppd w=1u l=7.51u m=1 b=0
XRA2 TOP A VSS rppd w=1u l=7.51u m=1 b=0
XRB2 TOP B VSS rppd w=1u l=7.51u m=1 b=0
XRA3 TOP A VSS rppd w=1u l=7.51u m=1 b=0
XRB3 TOP B VSS rppd w=1u l=7.51u m=1 b=0
XRA4 TOP A VSS rppd w=1u l=7.51u m=1 b=0
XRB4 TOP B VSS rppd w=1u l=7.51u m=1 b=0
XRD1 VSS VSS VSS rppd w=1u l=7.51u m=1 b=0
XRD2 VSS VSS VSS rppd w=1u l=7.51u m=1 b=0
.ends pl_rload_w1p00_l7p51_u4
.subckt sa_tailmirror_w10p00_l1p50_r1_8_12_3_3 IREF OUT1 OUT2 OUT3 OUT4 VSS
XMR IREF IREF VSS VSS sg13_hv_nmos w=10u l=1.5u ng=1 m=2
XM1 OUT1 IREF VSS VSS sg13_hv_nmos w=10u l=1.5u ng=1 m=16
XM2 OUT2 IREF VSS VSS sg13_hv_nmos w=10u l=1.5u ng=1 m=24
XM3 OUT3 IREF VSS VSS sg13_hv_nmos w=10u l=1.5u ng=1 m=6
XM4 OUT4 IREF VSS VSS sg13_hv_nmos w=10u l=1.5u ng=1 m=6
XMD VSS VSS VSS VSS sg13_hv_nmos w=10u l=1.5u ng=1 m=4
.ends sa_tailmirror_w10p00_l1p50_r1_8_12_3_3
.subckt pl_follower_u2_nx1_cb B E C VSS
XQ1 C B E VSS npn13G2 Nx=1 le=0.9u we=0.07u
XQ2 C B E VSS npn13G2 Nx=1 le=0.9u we=0.07u
.ends pl_follower_u2_nx1_cb
* ---- slice stand-in (a study subcircuit, not a cell: its reference current is ideal)
* units a side: preamp 4, stage 2, track 4, cross 4, clock 2, followers 1;
* tails 0.4 / 0.6 mA, sinks 0.15 mA, R0 400 ohm, RL 500 ohm
.subckt slice_standin vin vref ck ckb qp qn vdd vss
iiref vdd iref dc 5e-05
xmir iref ep etl qp qn vss sa_tailmirror_w10p00_l1p50_r1_8_12_3_3
* preamp: C1 (VIN side) toward ON, C2 (VREF side) toward OP, so OP rises when VIN > VREF
xpre cn cp vin vref ep vss pl_diffpair_n4_nx1
* common-base stage: bases on VDD, emitters on the input pair's collectors
xcbn vdd cn on vss pl_follower_u2_nx1_cb
xcbp vdd cp op vss pl_follower_u2_nx1_cb
xr0 op on vdd vss pl_rload_w1p00_l5p96_u4
* master latch, track pair driven straight from OP/ON (architecture 3.1): B1 = OP pulls LN down
xtrk ln lp op on ca vss pl_diffpair_n4_nx1
xrl lp ln vdd vss pl_rload_w1p00_l7p51_u4
* cross pair: LP's device has its base on LN, LN's on LP
xcrs lp ln ln lp cb vss pl_diffpair_n4_nx1
* clock pair: CK steers the latch tail to the track pair (CA), CKB to the cross pair (CB)
xclk ck ckb ca cb etl vss sa_clockpair_n2_nx1
xfp lp qp vdd vss pl_follower_u1_nx1
xfn ln qn vdd vss pl_follower_u1_nx1
.ends slice_standin

* no nodesets: with them, trial operating points of dwell copies at fast_cold did
* not converge; a run whose operating point fails without them is retried with
* them (the record's nodeset column)
vvdd vdd 0 dc {vdd}
vvref vref 0 dc 1.656
* clock held in track (CK high): the latch tracks OP/ON
vck ck 0 dc {ck_hi}
vckb ckb 0 dc {ck_lo}
xd_hi vin_d_hi vref ck ckb qp_d_hi qn_d_hi vdd 0 slice_standin
vvin_d_hi vin_d_hi 0 pwl(0.0000p 1.912 400.0000p 1.912 425.0000p 1.656 20000.0000p 1.656 20025.0000p 1.657)
cq_d_hip qp_d_hi 0 5e-14
cq_d_hin qn_d_hi 0 5e-14
xs_hi vin_s_hi vref ck ckb qp_s_hi qn_s_hi vdd 0 slice_standin
vvin_s_hi vin_s_hi 0 pwl(0.0000p 1.656 150.0000p 1.656 175.0000p 1.912 400.0000p 1.912 425.0000p 1.656 20000.0000p 1.656 20025.0000p 1.657)
cq_s_hip qp_s_hi 0 5e-14
cq_s_hin qn_s_hi 0 5e-14
xd_lo vin_d_lo vref ck ckb qp_d_lo qn_d_lo vdd 0 slice_standin
vvin_d_lo vin_d_lo 0 pwl(0.0000p 1.4 400.0000p 1.4 425.0000p 1.656 20000.0000p 1.656 20025.0000p 1.657)
cq_d_lop qp_d_lo 0 5e-14
cq_d_lon qn_d_lo 0 5e-14
xs_lo vin_s_lo vref ck ckb qp_s_lo qn_s_lo vdd 0 slice_standin
vvin_s_lo vin_s_lo 0 pwl(0.0000p 1.656 150.0000p 1.656 175.0000p 1.4 400.0000p 1.4 425.0000p 1.656 20000.0000p 1.656 20025.0000p 1.657)
cq_s_lop qp_s_lo 0 5e-14
cq_s_lon qn_s_lo 0 5e-14
* thermometers: dVBE/dT of one npn13G2 unit at the preamp's balanced unit current, self-heating
* off, 0.5 K either side of the corner's temperature
ith0 vdd nth0 dc 5e-05
xth0 nth0 nth0 0 0 npn13G2 Nx=1 le=0.9u we=0.07u selft=0 dtemp=-0.5
ith1 vdd nth1 dc 5e-05
xth1 nth1 nth1 0 0 npn13G2 Nx=1 le=0.9u we=0.07u selft=0 dtemp=0.5
.control
set num_threads=1
op
let ic_hi = @q.xd_hi.xpre.xqa1.qnpn13g2[ic]
let vce_hi = v(xd_hi.cn) - v(xd_hi.ep)
let tnode_hi = v(xd_hi.xpre.xqa1.t)
echo "ic_hi = $&ic_hi"
echo "vce_hi = $&vce_hi"
echo "tnode_hi = $&tnode_hi"
let ic_lo = @q.xd_lo.xpre.xqb1.qnpn13g2[ic]
let vce_lo = v(xd_lo.cp) - v(xd_lo.ep)
let tnode_lo = v(xd_lo.xpre.xqb1.t)
echo "ic_lo = $&ic_lo"
echo "vce_lo = $&vce_lo"
echo "tnode_lo = $&tnode_lo"
let vbe_cold = v(nth0)
let vbe_warm = v(nth1)
echo "vbe_cold = $&vbe_cold"
echo "vbe_warm = $&vbe_warm"
tran 1p 20600.0p 0 20p
set wr_singlescale
set wr_vecnames
wrdata wave.dat v(nth0) v(nth1) v(qn_d_hi) v(qn_d_lo) v(qn_s_hi) v(qn_s_lo) v(qp_d_hi) v(qp_d_lo) v(qp_s_hi) v(qp_s_lo) v(vdd) v(xd_hi.ca) v(xd_hi.cb) v(xd_hi.cn) v(xd_hi.cp) v(xd_hi.ep) v(xd_hi.etl) v(xd_hi.ln) v(xd_hi.lp) v(xd_hi.on) v(xd_hi.op) v(xd_lo.ca) v(xd_lo.cb) v(xd_lo.cn) v(xd_lo.cp) v(xd_lo.ep) v(xd_lo.etl) v(xd_lo.ln) v(xd_lo.lp) v(xd_lo.on) v(xd_lo.op) v(xs_hi.ca) v(xs_hi.cb) v(xs_hi.cn) v(xs_hi.cp) v(xs_hi.ep) v(xs_hi.etl) v(xs_hi.ln) v(xs_hi.lp) v(xs_hi.on) v(xs_hi.op) v(xs_lo.ca) v(xs_lo.cb) v(xs_lo.cn) v(xs_lo.cp) v(xs_lo.ep) v(xs_lo.etl) v(xs_lo.ln) v(xs_lo.lp) v(xs_lo.on) v(xs_lo.op)
.endc
.end
