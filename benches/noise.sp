Peaklatch noise bench: noise at the latch's input, .noise against a trnoise-fed transient
* One slice (cells/slice.spice) at its trip point, clock held in track (CK at ck_hi, CKB at ck_lo),
* the averaging chain's ends joined (AVLP to AVRP, AVLN to AVRN: open ends would float), IBIAS fed
* iref_slice from VDD, VREF at the middle tap. Ideal sources belong to this bench only.
* Output: V(xdut.op, xdut.on), the latch's input difference (the track pair's bases).
*
* The run, in the .control block:
*  1. op at the tap (written for the VCE meter: it reads op, dc and tran plots only, review F5);
*  2. the trip: a dc sweep of vnoise (in series with VIN, so VIN = tap + its value) over +-20 mV,
*     ten times the specification's 2 mV offset sigma, and the zero of V(OP,ON) on it; then
*     alterparam vofs (VIN's offset from the tap) and reset put the operating point there, and an
*     op there is written too. The post script fails if |V(OP,ON)| at that op exceeds 1 % of the
*     noise rms. A mismatch sample keeps its mismatch across the reset (signoff help spec).
*  3. .noise of V(OP,ON) with VIN as the input source, 20 points a decade from 10 MHz to 1 THz;
*  4. .ac over the same grid: the track stage's transfer G = V(LP,LN)/V(OP,ON), whose -3 dB
*     frequency f_L the post script takes as the latch's input bandwidth;
*  5. the trnoise source vnoise sized from the input-referred density S_in at fm = 1 GHz (the
*     grid's point 40): NA = sqrt(S_in / (2 NT)), NT = 5 ps; alterparam and reset put it in, and
*     a transient from the same operating point, 0.2 ns to settle and a 32 ns window.
* The post script (measure/noise.py) reads noise.raw and noise_deck.txt and prints every figure:
* trnoise_ratio, the band-limited transient rms over the .noise integral on the same band.
*
* The band: [1/T, f_L], T = 32 ns the transient's window (its lowest Fourier bin) and f_L the
* latch's input bandwidth, the -3 dB frequency of the track stage (OP,ON to LP,LN, the
* regenerating nodes, track mode), which the post script prints as band_hi_hz. The latch follows
* its input only within that band; the comparison is made on it in both simulations. A wider
* band does not converge, so none is taken: above about 100 GHz the .noise density of V(OP,ON)
* falls only slowly (the common-base stage's and the track pair's own noise, past the preamp's
* pole), and G levels out above a few hundred GHz (coupling through the track pair's
* base-collector capacitance).
* fm = 1 GHz: a decade under the preamp's pole, where the input-referred density is flat (no
* flicker noise left); the post script prints it as s_in_v2_hz. Figures of a run stand in its
* report (signoff's report.json for the slice; the README's slice section names the run).
* NT = 5 ps: trnoise joins Gaussian draws (rms NA, one every NT) by straight lines, one-sided
* density 2 NA^2 NT sinc^4(f NT); at 10 GHz that is 1.6 % under its low-frequency value, and
* its -3 dB point is at 64 GHz, several times the preamp's and the latch's poles. Each NT is a
* breakpoint, which ngspice follows with several solver steps: NT and T set the run time, and a
* shorter NT or a longer window breaks the bench's time budget (architecture 6).
* T = 32 ns: the band holds a few hundred Fourier bins, each an exponentially distributed
* power, so the rms reads within about 1/(2 sqrt(bins)) (one sigma); the post script prints it
* as ratio_stat_pct from the spectrum. trnoise draws anew on every run (ngspice seeds it from
* the process id; .option seed, setseed and rndseed do not reach it), so the ratio moves within
* that spread from run to run, and about 1 % more (the draws' own scatter, tests/test_noise.py).
.include $ROOT/benches/lib/slice_levels.inc
* vofs: VIN's offset from the tap (the trip search sets it); na_in, nt_in: the trnoise source
* (the .control sets them from the .noise result before the transient)
.param vofs=0 na_in=0 nt_in=5p
* the transient's points on the NT grid (linear interpolation of the solver's points): the
* post script's Fourier bins and a raw file of one point per NT
.option interp

Xdut vin vref ck ckb qp qn avp avn avp avn ibias vdd 0 slice
vdd vdd 0 dc {vdd}
iref vdd ibias dc {iref_slice}
vref vref 0 dc {tap_mid}
vin vinx 0 dc {tap_mid + vofs} ac 1
vnoise vin vinx dc 0 trnoise({na_in} {nt_in} 0 0)
vck ck 0 dc {ck_hi}
vckb ckb 0 dc {ck_lo}
* a start near the balanced point (study/standin.py's nodesets: one VBE of 0.85 V a junction, the
* loads' half-tail drops); without one the lone slice's op did not converge at tt (issue 16)
.nodeset v(xdut.op)={vdd - r0_slice*itail_pre/2} v(xdut.on)={vdd - r0_slice*itail_pre/2}
+ v(xdut.lp)={vdd - rl_slice*itail_latch/2} v(xdut.ln)={vdd - rl_slice*itail_latch/2}
+ v(xdut.ep)={tap_mid - 0.85} v(xdut.ca)={vdd - r0_slice*itail_pre/2 - 0.85}
+ v(xdut.cb)={vdd - rl_slice*itail_latch/2 - 1.2} v(xdut.etl)={ck_hi - 0.85} v(ibias)=0.85
+ v(xdut.cp)={vdd - 0.85} v(xdut.cn)={vdd - 0.85}

.control
set num_threads=1
* NT, the settling time and the window (s)
set nt = 5e-12
set tskip = 0.2e-9
set tmeas = 32e-9
let t_stop_c = $tskip + $tmeas
set tstop = "$&t_stop_c"
* 1. op at the tap; the first write starts the file afresh, the rest append to it
op
write noise.raw all
set appendwrite
* 2. the trip: V(OP,ON) = 0
dc vnoise -20m 20m 0.2m
write noise.raw all
let vd = v(xdut.op) - v(xdut.on)
meas dc trip_ofs_v when vd=0
set trip = "$&trip_ofs_v"
alterparam vofs = $trip
reset
op
write noise.raw all
let vd_op = v(xdut.op) - v(xdut.on)
set vdtrip = "$&vd_op"
* 3. .noise; ngspice leaves the integrated plot current, the spectrum just before it
noise v(xdut.op,xdut.on) vin dec 20 10meg 1t
write noise.raw all
setplot previous
write noise.raw all
* the sizing: S_in at point 40 of the grid (10 MHz * 10^(40/20) = 1 GHz)
let fm_hz = frequency[40]
let s_in = inoise_spectrum[40]^2
let na_v = sqrt(s_in / (2 * $nt))
set na = "$&na_v"
let nt_s = $nt
let t_skip_s = $tskip
let t_meas_s = $tmeas
let trip_ofs_v = $trip
let vd_trip_v = $vdtrip
print fm_hz s_in na_v nt_s t_skip_s t_meas_s trip_ofs_v vd_trip_v > noise_deck.txt
* 4. the track stage's transfer, for the latch's input bandwidth
ac dec 20 10meg 1t
write noise.raw all
* 5. the trnoise source in series with VIN, and the transient at the same operating point
alterparam na_in = $na
alterparam nt_in = $nt
reset
tran $nt $tstop
write noise.raw all
.endc
.end
