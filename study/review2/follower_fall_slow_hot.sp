Review 2, case 1: ECL output follower stand-in falling 250 mV into a load, slow_hot
* Stand-in, not the slice: one npn13G2 emitter follower (Nx=1) with an ideal 0.15 mA sink,
* as planned for QP/QN, driving a lumped load cl that stands for the receiving pair and its wire.
* The base falls 250 mV in 5 ps, faster than the follower can follow, so the emitter slews at
* about isink/cl until the device turns on again. An ideal sink adds no drain capacitance, so
* a real mirror leg can only be slower. Corner slow_hot: HBT wcs, 125 C, 2.5 V.

.lib cornerHBT.lib hbt_wcs
.lib cornerMOShv.lib mos_ss
.lib cornerRES.lib res_wcs
.lib cornerCAP.lib cap_wcs
.temp 125
.param vdd = 2.5
.param isink = 0.15m
.param cl = 50f
* base high level: the latch output top, one load drop below VDD
.param vbh = 2.4
.param swing = 250m

VDD vdd 0 {vdd}
* stimulus: base steps down by swing at 100 ps with a 5 ps edge
VB b 0 PWL(0 {vbh} 100p {vbh} 105p {vbh-swing} 1n {vbh-swing})
XQF vdd b e 0 npn13G2 Nx=1 le=0.9u we=0.07u
ISINK e 0 {isink}
CL e 0 {cl}

.control
set num_threads=1
foreach c 50f 20f
  alterparam cl = $c
  reset
  tran 0.1p 500p 0 0.2p
  * levels from the run itself: emitter before the step and at the end
  meas tran ve0 find v(e) at=95p
  meas tran ve1 find v(e) at=500p
  let dve = ve0 - ve1
  let l10 = ve0 - 0.1*dve
  let l50 = ve0 - 0.5*dve
  let l90 = ve0 - 0.9*dve
  meas tran t10 when v(e)=l10 fall=1
  meas tran t50 when v(e)=l50 fall=1
  meas tran t90 when v(e)=l90 fall=1
  let cl_ff = 1e15*$c
  let fall_mv = 1000*dve
  * times from the middle of the base edge (102.5 ps)
  let t50_ps = 1e12*(t50 - 102.5p)
  let t90_ps = 1e12*(t90 - 102.5p)
  let fall_10_90_ps = 1e12*(t90 - t10)
  let slew_mv_per_ps = 1e-9*0.8*dve/(t90 - t10)
  echo "cl_ff = $&cl_ff"
  echo "fall_mv = $&fall_mv"
  echo "t50_ps = $&t50_ps"
  echo "t90_ps = $&t90_ps"
  echo "fall_10_90_ps = $&fall_10_90_ps"
  echo "slew_mv_per_ps = $&slew_mv_per_ps"
end
.endc
.end
