Review 2, case 1: receiving ECL pair stand-in, current split vs differential input, fast_cold
* Stand-in, not the slice: the receiving stage of QP/QN is not designed yet. This is one
* npn13G2 pair (Nx=1, one device a side, no dummies) with an ideal tail, to see how much
* differential input it needs to steer its tail. Corner fast_cold: HBT bcs, -40 C, 2.5 V.
* The MOS/RES/CAP corner sections are loaded for completeness; the deck has no MOS, rppd or MIM.

.lib cornerHBT.lib hbt_bcs
.lib cornerMOShv.lib mos_ff
.lib cornerRES.lib res_bcs
.lib cornerCAP.lib cap_bcs
.temp -40
.param vdd = 2.5
.param itail = 0.3m
* ECL input common mode: one follower VBE (~0.85 V) below the top of a 250 mV swing
.param vcm = 1.5

VDD vdd 0 {vdd}
* stimulus: differential input vd split symmetrically about vcm
VD vd 0 0
VCM cm 0 {vcm}
EP inp cm vd 0 0.5
EN inn cm vd 0 -0.5
* collector loads scaled for a 250 mV swing at each tail current; zero-volt sources read the collector currents
RLP vdd cp {0.25/itail}
RLN vdd cn {0.25/itail}
VSP cp cpi 0
VSN cn cni 0
XQP cpi inp e 0 npn13G2 Nx=1 le=0.9u we=0.07u
XQN cni inn e 0 npn13G2 Nx=1 le=0.9u we=0.07u
* ideal tail: the receiving pair's own mirror is not designed yet
ITAIL e 0 {itail}

.control
set num_threads=1
foreach it 0.3m 0.6m
  alterparam itail = $it
  reset
  dc VD -0.2 0.2 0.1m
  let frac = i(VSP)/(i(VSP)+i(VSN))
  meas dc split15 find frac at=15m
  meas dc vd90 find v(vd) when frac=0.9
  meas dc vd95 find v(vd) when frac=0.95
  let split15_pct = 100*split15
  let vd90_mv = 1000*vd90
  let vd95_mv = 1000*vd95
  let itail_ma = 1000*$it
  echo "itail_ma = $&itail_ma"
  echo "split15_pct = $&split15_pct"
  echo "vd90_mv = $&vd90_mv"
  echo "vd95_mv = $&vd95_mv"
end
.endc
.end
