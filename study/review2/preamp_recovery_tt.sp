Review 2, case 2: preamp stand-in, recovery from a full-scale sample at the mid and end taps, tt
* Stand-in, not the slice: the slice is not built yet. One preamp: npn13G2 pair, 8 unit devices a
* side (Nx=1, separate instances, no end dummies), plain resistors R0 in place of the matched
* rppd loads (value for a gain near 3 at 0.4 mA, no averaging chain), a 0.4 mA sg13_hv_nmos
* mirror leg as the tail, a lumped load on OP/ON for the latch track pair and its wire, 10 fF of
* wire on the common emitter. Range: low end 1.8 V, LSB 32 mV, 16 LSB = 512 mV, taps at
* 1.8 V + k*32 mV (k = 1..15). Corner tt: all typical, 27 C, 2.5 V.

.lib cornerHBT.lib hbt_typ
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.temp 27
.param vdd = 2.5
.param r0 = 400
.param itail = 0.4m
.param clat = 30f
.param cwe = 10f
* case parameters (set per case by alterparam): the tap, the full-scale level v0 and the test
* level v1 (2 mV on the other side of the tap)
.param tap = 2.056
.param v0 = 2.312
.param v1 = 2.054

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
XSP op vin e unit8
XSN on vref e unit8
CLP op 0 {clat}
CLN on 0 {clat}
CWE e 0 {cwe}
* tail: mirror leg, 4 fingers of the 1-finger reference device, reference fed 0.1 mA ideally
IREF vdd g {itail/4}
XMR g g 0 0 sg13_hv_nmos w=2.5u l=1u ng=1
XMT e g 0 0 sg13_hv_nmos w=10u l=1u ng=4

.control
set num_threads=1
* low-frequency gain at the mid tap, from a +-5 mV DC sweep around it
alterparam tap = 2.056
reset
dc VIN 2.046 2.066 1m
let vod = v(on) - v(op)
meas dc vlo find vod at=2.051
meas dc vhi find vod at=2.061
* tail headroom at the mid tap, VIN = VREF
meas dc vds_tail find v(e) at=2.056
let gain_vv = (vhi - vlo)/10m
echo "gain_vv = $&gain_vv"
echo "vds_tail_v = $&vds_tail"

set names = ( mid_fall low_fall mid_rise top_rise )
set taps = ( 2.056 1.832 2.056 2.280 )
set v0s = ( 2.312 2.312 1.800 1.800 )
set v1s = ( 2.054 1.830 2.058 2.282 )
foreach k 1 2 3 4
  alterparam tap = $taps[$k]
  alterparam v0 = $v0s[$k]
  alterparam v1 = $v1s[$k]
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
  let vce = max(v(op) - v(e), v(on) - v(e))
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
  let vce_max = vecmax(vce)
  let step_mv = 1000*($v0s[$k] - $taps[$k])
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
  echo "vce_max_v = $&vce_max"
end
.endc
.end
