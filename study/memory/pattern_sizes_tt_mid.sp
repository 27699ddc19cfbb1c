Peaklatch memory study: sizes at tt, mid tap, selft 1, pattern hi/lo x 18 tests
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.temp 27
.param vdd=2.5
.include $ROOT/study/start_levels.inc
* reltol 1e-4: a 0.5 mV test moves OP - ON by about 1.5 mV on nodes near 2.4 V. gmin 1e-15 as
* benches/clockpair.sp (the off clock side carries pA at fast_cold). Gear integration: with the
* trapezoidal rule a trial run (8/3/2/2, 0.1 mA followers, slow_hot) stopped at an input
* breakpoint with 'timestep too small', and with Gear and 5 ps steps a 3/1/3/2/2 run at tt did;
* the time step is held to 2 ps.
.option gmin=1e-15 reltol=1e-4 method=gear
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
* receiving stage of copy m: one npn13G2 pair, 0.3 mA, loads on the 2 V rail
xrxa_m rxca_m qp_m rxe_m 0 npn13G2 Nx=1 le=0.9u we=0.07u
xrxb_m rxcb_m qn_m rxe_m 0 npn13G2 Nx=1 le=0.9u we=0.07u
rrxa_m vrx rxca_m 1000
rrxb_m vrx rxcb_m 1000
irx_m rxe_m 0 dc 0.0003
cwp_m qp_m 0 5e-14
cwn_m qn_m 0 5e-14
vvrx vrx 0 dc 2

.nodeset v(xs.op)=2.42 v(xs.on)=2.42 v(xs.lp)=2.35 v(xs.ln)=2.35 v(xs.ep)=0.806 v(xs.ca)=1.57 v(xs.cb)=1.15 v(xs.etl)=0.75 v(xs.iref)=0.85 v(xs.cp)=1.65 v(xs.cn)=1.65
vvdd vdd 0 dc {vdd}
xs vin vref ck ckb qp_m qn_m vdd 0 slice_standin
* ---- stimulus: VREF at the tap, the operating point at the tap, then the pattern
vvref vref 0 dc 1.656
vvin vin 0 pwl(0.0000p 1.656 150.0000p 1.656 175.0000p 1.912 400.0000p 1.912 425.0000p 1.654 650.0000p 1.654 675.0000p 1.912 900.0000p 1.912 925.0000p 1.6555 1150.0000p 1.6555 1175.0000p 1.912 1400.0000p 1.912 1425.0000p 1.654 1650.0000p 1.654 1675.0000p 1.912 1900.0000p 1.912 1925.0000p 1.6555 2150.0000p 1.6555 2175.0000p 1.912 2400.0000p 1.912 2425.0000p 1.654 2650.0000p 1.654 2675.0000p 1.912 2900.0000p 1.912 2925.0000p 1.6555 3150.0000p 1.6555 3175.0000p 1.912 3400.0000p 1.912 3425.0000p 1.654 3650.0000p 1.654 3675.0000p 1.912 3900.0000p 1.912 3925.0000p 1.6555 4150.0000p 1.6555 4175.0000p 1.912 4400.0000p 1.912 4425.0000p 1.654 4650.0000p 1.654 4675.0000p 1.912 4900.0000p 1.912 4925.0000p 1.6555 5150.0000p 1.6555 5175.0000p 1.912 5400.0000p 1.912 5425.0000p 1.654 5650.0000p 1.654 5675.0000p 1.912 5900.0000p 1.912 5925.0000p 1.6555 6150.0000p 1.6555 6175.0000p 1.912 6400.0000p 1.912 6425.0000p 1.654 6650.0000p 1.654 6675.0000p 1.912 6900.0000p 1.912 6925.0000p 1.6555 7150.0000p 1.6555 7175.0000p 1.912 7400.0000p 1.912 7425.0000p 1.654 7650.0000p 1.654 7675.0000p 1.912 7900.0000p 1.912 7925.0000p 1.6555 8150.0000p 1.6555 8175.0000p 1.912 8400.0000p 1.912 8425.0000p 1.654 8650.0000p 1.654 8675.0000p 1.912 8900.0000p 1.912 8925.0000p 1.6555 9150.0000p 1.6555 9175.0000p 1.4 9400.0000p 1.4 9425.0000p 1.658 9650.0000p 1.658 9675.0000p 1.4 9900.0000p 1.4 9925.0000p 1.6565 10150.0000p 1.6565 10175.0000p 1.4 10400.0000p 1.4 10425.0000p 1.658 10650.0000p 1.658 10675.0000p 1.4 10900.0000p 1.4 10925.0000p 1.6565 11150.0000p 1.6565 11175.0000p 1.4 11400.0000p 1.4 11425.0000p 1.658 11650.0000p 1.658 11675.0000p 1.4 11900.0000p 1.4 11925.0000p 1.6565 12150.0000p 1.6565 12175.0000p 1.4 12400.0000p 1.4 12425.0000p 1.658 12650.0000p 1.658 12675.0000p 1.4 12900.0000p 1.4 12925.0000p 1.6565 13150.0000p 1.6565 13175.0000p 1.4 13400.0000p 1.4 13425.0000p 1.658 13650.0000p 1.658 13675.0000p 1.4 13900.0000p 1.4 13925.0000p 1.6565 14150.0000p 1.6565 14175.0000p 1.4 14400.0000p 1.4 14425.0000p 1.658 14650.0000p 1.658 14675.0000p 1.4 14900.0000p 1.4 14925.0000p 1.6565 15150.0000p 1.6565 15175.0000p 1.4 15400.0000p 1.4 15425.0000p 1.658 15650.0000p 1.658 15675.0000p 1.4 15900.0000p 1.4 15925.0000p 1.6565 16150.0000p 1.6565 16175.0000p 1.4 16400.0000p 1.4 16425.0000p 1.658 16650.0000p 1.658 16675.0000p 1.4 16900.0000p 1.4 16925.0000p 1.6565 17150.0000p 1.6565 17175.0000p 1.4 17400.0000p 1.4 17425.0000p 1.658 17650.0000p 1.658 17675.0000p 1.4 17900.0000p 1.4 17925.0000p 1.6565 18150.0000p 1.6565 18175.0000p 1.912)
* CK high = track; its fall (the sampling edge) starts at 125 ps, 50 % duty, 25 ps edges
vck ck 0 pulse({ck_hi} {ck_lo} 125p 25p 25p 100p 250p)
vckb ckb 0 pulse({ck_lo} {ck_hi} 125p 25p 25p 100p 250p)
.control
set num_threads=1
tran 1p 18537.5p 0 2p
set wr_singlescale
set wr_vecnames
wrdata wave.dat v(ck) v(qn_m) v(qp_m) v(rxca_m) v(rxcb_m) v(rxe_m) v(vdd) v(vin) v(xs.ca) v(xs.cb) v(xs.cn) v(xs.cp) v(xs.ep) v(xs.etl) v(xs.ln) v(xs.lp) v(xs.on) v(xs.op)
.endc
.end
