Peaklatch hyst bench: the middle slice of slice_row5, its trip after one full-scale sample of each sign
* Architecture 7 (hyst), design review M2, M3, M4. The circuit is benches/lib/trip_row.inc
* (slice_row5, its middle slice X3 measured on the middle tap, the receiving stage); the search is
* benches/lib/trip_search.inc in its step mode; measure/trip.py (the post script) checks the run
* and prints the figures. No mismatch: signoff runs this bench at the three corners only.
*
* Every test is its own transient from its own operating point (design review M4: a neutral start,
* not the offset search's trips): the operating point (CK high, track), one full-scale sample held
* one period (VIN ramps to it from 2.5 ps and holds to the end of sampling edge 0, CK's fall at
* 252.5-277.5 ps), then the test level (from 277.5 ps, through sampling edge 1 at 502.5-527.5 ps),
* decided at the strobe, 640 ps. Four trips, each bisected to a 0.05 mV bracket
* (doc/design_review.rst case 3):
*   0  after full scale high, operating point at the tap        (first step 0.1 mV)
*   1  after full scale low, operating point at the tap         (first step 0.1 mV)
*   2  after full scale high, operating point at full scale high: the long dwell (0.4 mV)
*   3  after full scale low, operating point at full scale low: the long dwell (0.4 mV)
* each from the tap. hyst_mv = |trip 0 - trip 1| (the brackets' middles); thermal_tail_mv, the
* project's own stretch row, the larger of |trip 2 - trip 0| and |trip 3 - trip 1|: what a long
* dwell at full scale adds to one full-scale sample (architecture 3.1.1; the kit's model gives each
* npn13G2 its own thermal node, so interdigitation cannot lower it here); vce_max_v, the VCE meter
* over every npn13G2 of every step, operating points included.
.include $ROOT/benches/lib/slice_levels.inc
.include $ROOT/benches/lib/trip_row.inc
* Solver: as benches/offset.sp.
.option gmin=1e-15 reltol=1e-4 method=gear gminfactor=3

* VIN = vvin (the operating point's level, the full-scale sample, then the tap) + vtst (the test
* level's offset from the tap, from the end of sampling edge 0). The search sets both by alter
* before each step (measure/trip.py step_pwl()); the values here are trip 0's first step.
vvin vin0 0 pwl(0 {tap} 2.5p {tap} 27.5p {vin_hi} 277.5p {vin_hi} 302.5p {tap})
vtst vin vin0 pwl(0 0 277.5p 0 302.5p 0)
* clock: 4 GHz, 50 % duty, 25 ps edges, CK high is track; sampling edge 0 is CK's fall at 252.5 ps
vck ck 0 pulse({ck_hi} {ck_lo} 252.5p 25p 25p 100p 250p)
vckb ckb 0 pulse({ck_lo} {ck_hi} 252.5p 25p 25p 100p 250p)

.control
setplot const
set ts_rec = hyst_steps.txt
set ts_raw = hyst.raw
echo "bench hyst" > $ts_rec
* the search's first write starts the raw file afresh, the rest append to it
let ts_c = vector(4) * 0
let ts_s = vector(4) * 0 + 0.1e-3
let ts_s[2] = 0.4e-3
let ts_s[3] = 0.4e-3
let ts_fsel = vector(4) * 0 + 1
let ts_fsel[1] = -1
let ts_fsel[3] = -1
let ts_osel = vector(4) * 0
let ts_osel[2] = 1
let ts_osel[3] = 1
let ts_w = 0.05e-3
let ts_lim = 32e-3
let ts_nmax = 24
let ts_ntrips = 4
let ts_pattern = 0
echo "search step $&ts_w" >> $ts_rec
.endc
.include $ROOT/benches/lib/trip_search.inc
.control
echo "end" >> $ts_rec
.endc
.end
