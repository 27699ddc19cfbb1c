Review 2, case 2: preamp stand-in with its common-base stage, recovery from a full-scale sample at the mid and end taps, tt
* Stand-in, not the slice: one preamp, npn13G2 pair of 8 unit devices a side (Nx=1, separate
* instances, no end dummies: the review's stand-in, not the point's 4 units, so that against the
* first run only the range and the stage change), the common-base stage of issue 15 between the
* pair and the loads (2 unit npn13G2 a side, bases on VDD), plain resistors R0 in place of the
* matched rppd loads (no averaging chain), a sg13_hv_nmos mirror leg as the tail, a lumped load on
* OP/ON for the latch track pair and its wire, 10 fF of wire on the common emitter.
* Range, taps, the tail current and R0 come from the slice's point (design/start_sizes.json)
* through study/start_levels.inc: VIN from vin_lo to vin_hi, taps at vin_lo + k*lsb
* (k = 1..15), the lowest tap_lo, the middle tap_mid, the top tap_top. Corner tt: all typical,
* 27 C, 2.5 V. The first run of case 2 (before issue 15) had no stage and a range 400 mV higher.

.lib cornerHBT.lib hbt_typ
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.temp 27
.param vdd = 2.5
* the levels file, relative to this deck (ngspice resolves it from the deck's folder)
.include ../start_levels.inc
.param r0 = {r0_slice}
.param itail = {itail_pre}
.param clat = 30f
.param cwe = 10f
* sel (set per case by alterparam): 1 mid_fall, 2 low_fall, 3 mid_rise, 4 top_rise. The tap,
* the full-scale level v0 (the far end of the range) and the test level v1 (2 mV on the other
* side of the tap from v0) follow from it.
.param sel = 1
.param tap = {sel == 2 ? tap_lo : (sel == 4 ? tap_top : tap_mid)}
.param v0 = {sel <= 2 ? vin_hi : vin_lo}
.param v1 = {sel <= 2 ? tap - 2m : tap + 2m}
* the DC gain sweep's ends and read points (the middle tap +-10 mV, read at +-5 mV)
.csparam g_from={tap_mid - 10m} g_to={tap_mid + 10m} g_lo={tap_mid - 5m} g_hi={tap_mid + 5m}
.csparam g_mid={tap_mid}

* one side of the preamp: 8 unit npn13G2 devices in parallel, kept as separate instances
* because the kit's mismatch is per instance (section 3.1 of the plan)
.subckt unit8 c b e
XU1 c b e 0 npn13G2 Nx=1 le=0.9u we=0.07u
XU2 c b e 0 npn13G2 Nx=1 le=0.9u we=0.07u
XU3 c b e 0 npn13G2 Nx=1 le=0.9u we=0.07u
XU4 c b e 0 npn13G2 Nx=1 le=0.9u we=0.07u
XU5 c b e 0 npn13G2 Nx=1 le=0.9u we=0.07u
XU6 c b e 0 npn13G2 Nx=1 le=0.9u we=0.07u
XU7 c b e 0 npn13G2 Nx=1 le=0.9u we=0.07u
XU8 c b e 0 npn13G2 Nx=1 le=0.9u we=0.07u
.ends unit8

* one side of the common-base stage: 2 unit npn13G2 devices, base on VDD (pl::follower
* -collector C's schematic form, two units)
.subckt unit2 c b e
XC1 c b e 0 npn13G2 Nx=1 le=0.9u we=0.07u
XC2 c b e 0 npn13G2 Nx=1 le=0.9u we=0.07u
.ends unit2

VDD vdd 0 {vdd}
* stimulus: VREF is the tap (ideal source). VIN starts at the test level v1 (the operating point,
* self-heating included, is the settled state at v1), takes the full-scale level v0 for one
* 250 ps period from 200 ps, then steps back to v1 at 450 ps; edges 10 ps. The output's value
* before 200 ps is therefore its final value for the last step.
VREF vref 0 {tap}
VIN vin 0 PWL(0 {v1} 200p {v1} 210p {v0} 450p {v0} 460p {v1} 2n {v1})

* preamp stand-in; OP falls when VIN > VREF, so vout = v(on) - v(op) > 0 means VIN > VREF
R0P vdd op {r0}
R0N vdd on {r0}
* common-base stage: emitters on the pair's collectors cp/cn, collectors on OP/ON
XCP op vdd cp unit2
XCN on vdd cn unit2
XSP cp vin e unit8
XSN cn vref e unit8
CLP op 0 {clat}
CLN on 0 {clat}
CWE e 0 {cwe}
* tail: mirror leg, 4 fingers of the 1-finger reference device, reference fed itail/4 ideally
IREF vdd g {itail/4}
XMR g g 0 0 sg13_hv_nmos w=2.5u l=1u ng=1
XMT e g 0 0 sg13_hv_nmos w=10u l=1u ng=4

.control
set num_threads=1
* low-frequency gain at the mid tap, from a +-10 mV DC sweep around it (sel = 1: VREF = tap_mid)
alterparam sel = 1
reset
dc VIN $&g_from $&g_to 1m
let vod = v(on) - v(op)
meas dc vlo find vod at=$&g_lo
meas dc vhi find vod at=$&g_hi
* tail headroom at the mid tap, VIN = VREF; the input pair's and the stage's VCE there
meas dc vds_tail find v(e) at=$&g_mid
let vce_in_dc = v(cp) - v(e)
let vce_cb_dc = v(op) - v(cp)
meas dc vce_in_mid find vce_in_dc at=$&g_mid
meas dc vce_cb_mid find vce_cb_dc at=$&g_mid
let gain_vv = (vhi - vlo)/(g_hi - g_lo)
echo "gain_vv = $&gain_vv"
echo "vds_tail_v = $&vds_tail"
echo "vce_in_mid_v = $&vce_in_mid"
echo "vce_cb_mid_v = $&vce_cb_mid"

set names = ( mid_fall low_fall mid_rise top_rise )
foreach k 1 2 3 4
  alterparam sel = $k
  reset
  tran 0.2p 1.4n 0 1p
  let vout = v(on) - v(op)
  * share of the tail the pair conducts, estimated from the two base-emitter voltages against
  * their settled value vbe0 at the test level (transport current ~ exp(VBE/(NF*VT)), NF = 1.018,
  * 27 C); terminal currents would mix in the Cbe/Cbc displacement currents of the input edge
  let vbe_ref = v(vref) - v(e)
  meas tran vbe0 find vbe_ref at=195p
  let nvt = 1.018*1.380649e-23*300.15/1.602177e-19
  let icol = 0.5*(exp((v(vin) - v(e) - vbe0)/nvt) + exp((v(vref) - v(e) - vbe0)/nvt))
  * VCE over the run: the input pair (collectors cp/cn) and the stage (emitters cp/cn)
  let vce_in = max(v(cp) - v(e), v(cn) - v(e))
  let vce_cb = max(v(op) - v(cp), v(on) - v(cn))
  meas tran vtap find v(vref) at=100p
  meas tran vfull find v(vin) at=445p
  meas tran vfin find vout at=195p
  meas tran vfs find vout at=445p
  meas tran vend find vout at=1.4n
  let lsign = 0
  let l50 = 0.5*vfin
  let l90 = 0.9*vfin
  meas tran tsg when vout=lsign td=455p cross=1
  meas tran t50 when vout=l50 td=455p cross=1
  meas tran t90 when vout=l90 td=455p cross=1
  meas tran v250 find vout at=705p
  * lowest share after the step back to v1; where it falls below one half, the time from the
  * step until the pair conducts half the tail again
  meas tran ilow min icol from=455p to=1.4n
  let ton_ps = 0
  if ilow < 0.5
    meas tran toff when icol=0.5 td=455p rise=1
    let ton_ps = 1e12*(toff - 455p)
  end
  let vce_in_max = vecmax(vce_in)
  let vce_in_min = vecmin(vce_in)
  let vce_cb_max = vecmax(vce_cb)
  let tap_v = vtap
  let step_mv = 1000*(vfull - vtap)
  let vfs_mv = 1000*vfs
  let vfin_mv = 1000*vfin
  let end_over_final = vend/vfin
  * times are from the middle of the 10 ps input edge back to v1 (455 ps)
  let ioff_pct = 100*ilow
  let tsign_ps = 1e12*(tsg - 455p)
  let t50_ps = 1e12*(t50 - 455p)
  let t90_ps = 1e12*(t90 - 455p)
  let frac_at_250ps = v250/vfin
  echo "case = $names[$k]"
  echo "tap_v = $&tap_v"
  echo "step_from_tap_mv = $&step_mv"
  echo "vout_fs_mv = $&vfs_mv"
  echo "vout_final_mv = $&vfin_mv"
  echo "end_over_final = $&end_over_final"
  echo "pair_share_min_pct = $&ioff_pct"
  echo "below_half_tail_ps = $&ton_ps"
  echo "tsign_ps = $&tsign_ps"
  echo "t50_ps = $&t50_ps"
  echo "t90_ps = $&t90_ps"
  echo "frac_at_250ps = $&frac_at_250ps"
  echo "vce_in_max_v = $&vce_in_max"
  echo "vce_in_min_v = $&vce_in_min"
  echo "vce_cb_max_v = $&vce_cb_max"
end
.endc
.end
