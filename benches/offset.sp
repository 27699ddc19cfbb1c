Peaklatch offset bench: the middle slice of slice_row5, its trip found by clocked decisions
* Architecture 7 (offset), design review F4 and M1, doc/design_review.rst case 3. The circuit is
* benches/lib/trip_row.inc (slice_row5, its middle slice X3 measured on the middle tap, the
* receiving stage, a mismatch probe); the search is benches/lib/trip_search.inc in its pattern
* mode; measure/trip.py (the post script) checks the run and prints the figures.
*
* The run, one ngspice process (one mismatch sample, or the nominal run):
*  1. the DC trip in track mode (CK held high, every PWL at its t = 0 value), as a start for the
*     clocked search and nothing more: QP3 - QN3 at the tap and with VIN 1 mV above it (a dc
*     sweep of vdc, VIN's offset from the tap, over two points), and the zero of the line through
*     them. Where that zero lies past 4 mV or the line does not rise (the latch held at one
*     side: a trip past its linear range), a dc sweep from the tap over the span on the side the
*     trip lies, 1 mV steps, gives the zero instead (the span's edge when it holds none). Why:
*     a sweep over the whole span cost up to 28 s a run at fast_cold (single points of it fell
*     to gmin stepping, some 1000 Newton iterations each), and one that began 32 mV below the
*     tap failed to converge at slow_hot sample 35, while every sweep here begins at the tap,
*     whose operating point converged in every trial sample (below); a start far from the trip
*     moves the result too (see 2). The first point reads the mismatch probe, which sets the
*     bracket: 0.5 mV in a mismatch sample, 0.05 mV in the nominal run (doc/design_review.rst
*     case 3), with first steps of 0.5 and 0.1 mV.
*  2. one transient from an operating point at the tap (CK high, track), 4 GHz clock, the
*     pattern full scale high, test of trip 0, full scale low, test of trip 1, repeated, one
*     sample a period (each level ramps in 25 ps from the end of the previous sampling edge
*     and is held through its own): every test comes right after a full-scale sample of the
*     other sign than the side its trip is approached from, trip 0 from above and trip 1 from
*     below. Both start at the DC trip; the search stops the run at each test's strobe and
*     sets that trip's next level while the full-scale sample that follows is applied. The
*     tests before a test are part of its history: a test level far from the trip heats one
*     side of the preamp as part of a full-scale sample would, so a search that starts far
*     from the trip ends a little elsewhere (trial runs of the planted fault
*     preamp_emitters_halved at tt: some tenths of a mV between a start at the span's edge and
*     one at its DC sweep's zero).
* vos_mv is the mean of the two brackets' middles less the tap: approached from both sides and
* averaged, so that what a full-scale sample leaves behind (its sign's memory, and the next
* sample's push on the regenerating latch, which in this pattern is the other full scale)
* cancels to first order. vce_max_v: the VCE meter over every npn13G2 of the run (the sweep and
* the transient, its operating point included).
*
* Why one transient and not a reset and an operating point a test (architecture 7's wording):
* the operating point of this row takes 800 to 1300 Newton iterations (the kit's npn13G2 with
* every terminal on VSS, the cells' end dummies, does not converge by plain Newton: a lone one
* takes 132 iterations through gmin stepping), 3 to 4 s of a run at tt, against about 2.6 s for
* a test's own 0.66 ns transient; a test in the pattern costs 0.5 ns. A mismatch sample keeps
* its mismatch through the run: nothing is reset.
.include $ROOT/benches/lib/slice_levels.inc
.include $ROOT/benches/lib/trip_row.inc
* Solver: as benches/decide.sp (gmin 1e-15, reltol 1e-4, Gear), and gmin stepping by factors of 3:
* with the default 10 the operating point of 3 of 8 mismatch samples at tt (seeds 3, 5, 6)
* failed (gmin stepping, source stepping, then the transient operating point); with 3 the
* operating point at the tap converged in each of the 40 samples at each of the three corners and
* in the three nominal runs (773 to 1305 Newton iterations), in trial runs of this circuit.
.option gmin=1e-15 reltol=1e-4 method=gear gminfactor=3

* VIN = the pattern (vpat: the operating point at the tap, full scale high from 2.5 ps, then the
* cycle of 1 ns repeated from 52.5 ps) + vdc (the DC trip's sweep; 0 in the transient) + each
* trip's offset (DC sources vla, vlb, altered by the search) gated into its own test samples
* (ga, gb: 0 or 1, ramping with VIN's edges). The levels: measure/trip.py pattern_pwl().
vpat vin0 0 pwl(0 {tap} 2.5p {tap} 27.5p {vin_hi} 52.5p {vin_hi} 277.5p {vin_hi} 302.5p {tap}
+ 527.5p {tap} 552.5p {vin_lo} 777.5p {vin_lo} 802.5p {tap} 1027.5p {tap} 1052.5p {vin_hi}
+ r=52.5p)
vdc vin1 vin0 dc 0
bofs vin vin1 v = v(ga)*v(la) + v(gb)*v(lb)
vga ga 0 pwl(0 0 52.5p 0 277.5p 0 302.5p 1 527.5p 1 552.5p 0 1052.5p 0 r=52.5p)
vgb gb 0 pwl(0 0 52.5p 0 777.5p 0 802.5p 1 1027.5p 1 1052.5p 0 r=52.5p)
vla la 0 dc 0
vlb lb 0 dc 0
* clock: 4 GHz, 50 % duty, 25 ps edges, CK high is track; sampling edge k is CK's fall from
* 252.5 ps + 250 ps k (k = 0 samples the first full-scale high level)
vck ck 0 pulse({ck_hi} {ck_lo} 252.5p 25p 25p 100p 250p)
vckb ckb 0 pulse({ck_lo} {ck_hi} 252.5p 25p 25p 100p 250p)

.control
setplot const
set ts_rec = offset_steps.txt
set ts_raw = offset.raw
echo "bench offset" > $ts_rec
* 1. the DC trip and the mismatch probe, from two DC points at the tap and 1 mV above it. Each
* vector is made in the sweep's plot and handed to the const plot as text, where the search
* keeps its state.
dc vdc 0 1m 1m
write $ts_raw
set appendwrite
let dc_d = v(qp3) - v(qn3)
let dc_a = dc_d[0]
let dc_b = dc_d[1]
let dc_p = abs(v(mpa)[0] - v(mpb)[0])
set dc_as = "$&dc_a"
set dc_bs = "$&dc_b"
set dc_ps = "$&dc_p"
setplot const
let dc_a = $dc_as
let dc_b = $dc_bs
let dc_probe = $dc_ps
let dc_trip = 0
let dc_far = 1
if dc_b > dc_a
  let dc_trip = max(min(-dc_a * 1e-3 / (dc_b - dc_a), 32e-3), -32e-3)
  if abs(dc_trip) <= 4e-3
    let dc_far = 0
  end
end
echo "dc 0.001 $dc_as $dc_bs $&dc_trip $dc_ps" >> $ts_rec
* a zero past 4 mV, or a line that does not rise (QP3 - QN3 held at one side): a sweep from the
* tap over the span on that side, 1 mV steps, and its first zero (the span's edge if none)
if dc_far > 0
  let dc_end = 32e-3
  if dc_a > 0
    let dc_end = -32e-3
  end
  let dc_dx = dc_end / 32
  dc vdc 0 $&dc_end $&dc_dx
  write $ts_raw
  let dc_d = v(qp3) - v(qn3)
  let dc_n = length(dc_d)
  let dc_k = 0
  let dc_f = -1
  while dc_k < dc_n - 1
    if dc_d[dc_k] * dc_d[dc_k + 1] <= 0
      if dc_f < 0
        let dc_f = dc_k
      end
    end
    let dc_k = dc_k + 1
  end
  let dc_g = max(dc_f, 0)
  let dc_t = (dc_g + dc_d[dc_g] / (dc_d[dc_g] - dc_d[dc_g + 1])) * dc_dx
  set dc_ts = "$&dc_t"
  set dc_fs = "$&dc_f"
  setplot const
  let dc_found = $dc_fs
  let dc_trip = dc_end
  if dc_found >= 0
    let dc_trip = $dc_ts
  end
  echo "sweep $&dc_end $dc_fs $&dc_trip" >> $ts_rec
end
* 2. the two trips in the pattern, from the DC trip; the bracket by the probe
if dc_probe > 1e-07
  let ts_w = 0.5e-3
  let ts_s = vector(2) * 0 + 0.5e-3
else
  let ts_w = 0.05e-3
  let ts_s = vector(2) * 0 + 0.1e-3
end
let ts_c = vector(2) * 0 + dc_trip
let ts_fsel = vector(2) * 0
let ts_fsel[0] = 1
let ts_fsel[1] = -1
let ts_osel = vector(2) * 0
let ts_lim = 32e-3
let ts_nmax = 24
let ts_ntrips = 2
let ts_pattern = 1
echo "search pattern $&ts_w" >> $ts_rec
.endc
.include $ROOT/benches/lib/trip_search.inc
.control
echo "end" >> $ts_rec
.endc
.end
