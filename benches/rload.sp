Peaklatch load-pair bench: resistance a side, relative mismatch, output-node capacitances
* Three DUTs, each with its own sources:
*   pl_rload_w1p00_l5p86_u4 (the reference load pair, 400 ohm a side: architecture 3.1's first
*     preamp load R0, the sized slice's latch load RL) with 80 mV across each side (0.2 mA a
*     side): the locked figures cimb_pct, mismatch_pct and the project's r0_ohm;
*   pl_rload_w1p00_l7p42_u4_abba (the 500 ohm abba pair, architecture 3.1's first latch load RL)
*     with 150 mV across each side (0.3 mA a side): the project's cimb_rl_pct, mismatch_rl_pct
*     and rl_ohm;
*   pl_rload_w1p00_l4p33_u4 (the sized slice's preamp load R0 = 300 ohm a side) with the drop at
*     the preamp's balance, r0_slice x itail_pre / 2 (benches/lib/slice_levels.inc): the
*     project's cimb_r300_pct, mismatch_r300_pct and r300_ohm.
* TOP on {vdd}; A and B held by sources the drop below it; the substrate (VSS) at 0. Ideal sources:
* this bench only.
*
* r*_ohm       = the mean of the two sides' resistances, each the drop over the current that its
*                A or B source takes in.
* mismatch_pct = 200 (R_A - R_B) / (R_A + R_B): the signed relative difference of the two sides.
* cimb_pct     = 200 |C(A) - C(B)| / (C(A) + C(B)). C(node) is the node's whole small-signal
*                capacitance (resistor bodies and extracted wiring), from the current that an AC
*                source at that node alone draws: C = -Im(I) / (2 pi f0), f0 = 100 MHz, TOP and the
*                other node held at AC ground. The resistor's conductance only adds a real part.
.include $ROOT/benches/lib/slice_levels.inc
.param vdrop0=80m vdropl=150m vdrops={r0_slice * itail_pre / 2}

Xr0 a0 b0 t0 0 pl_rload_w1p00_l5p86_u4
vt0 t0 0 dc {vdd} ac 0
va0 a0 0 dc {vdd - vdrop0} ac 0
vb0 b0 0 dc {vdd - vdrop0} ac 0

Xrl al bl tl 0 pl_rload_w1p00_l7p42_u4_abba
vtl tl 0 dc {vdd} ac 0
val al 0 dc {vdd - vdropl} ac 0
vbl bl 0 dc {vdd - vdropl} ac 0

Xrs as bs ts 0 pl_rload_w1p00_l4p33_u4
vts ts 0 dc {vdd} ac 0
vas as 0 dc {vdd - vdrops} ac 0
vbs bs 0 dc {vdd - vdrops} ac 0

.control
set num_threads=1
op
* the current out of each side flows into its source's + node
let ra0 = (v(t0) - v(a0)) / i(va0)
let rb0 = (v(t0) - v(b0)) / i(vb0)
let ral = (v(tl) - v(al)) / i(val)
let rbl = (v(tl) - v(bl)) / i(vbl)
let ras = (v(ts) - v(as)) / i(vas)
let rbs = (v(ts) - v(bs)) / i(vbs)
let r0_ohm = (ra0 + rb0) / 2
let rl_ohm = (ral + rbl) / 2
let r300_ohm = (ras + rbs) / 2
let mismatch_pct = 200 * (ra0 - rb0) / (ra0 + rb0)
let mismatch_rl_pct = 200 * (ral - rbl) / (ral + rbl)
let mismatch_r300_pct = 200 * (ras - rbs) / (ras + rbs)
* printed here: the AC runs below start plots of their own
print r0_ohm rl_ohm r300_ohm
print mismatch_pct mismatch_rl_pct mismatch_r300_pct
* one AC source at a time; each capacitance is kept in a variable cap_<source>
foreach src va0 vb0 val vbl vas vbs
  alter $src acmag=1
  ac lin 1 100meg 100meg
  alter $src acmag=0
  let cx = -imag(i($src)) / (2 * pi * 100e6)
  set cap_{$src} = "$&cx"
end
let ca0_ff = $cap_va0 * 1e15
let cb0_ff = $cap_vb0 * 1e15
let cal_ff = $cap_val * 1e15
let cbl_ff = $cap_vbl * 1e15
let cas_ff = $cap_vas * 1e15
let cbs_ff = $cap_vbs * 1e15
let cimb_pct = 200 * abs(ca0_ff - cb0_ff) / (ca0_ff + cb0_ff)
let cimb_rl_pct = 200 * abs(cal_ff - cbl_ff) / (cal_ff + cbl_ff)
let cimb_r300_pct = 200 * abs(cas_ff - cbs_ff) / (cas_ff + cbs_ff)
print cimb_pct cimb_rl_pct cimb_r300_pct
print ca0_ff cb0_ff cal_ff cbl_ff cas_ff cbs_ff
.endc
.end
