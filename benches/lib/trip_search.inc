* The clocked trip search of the offset and hyst benches (architecture 7, design review F4): one
* .control block, included by a bench after a .control block of its own that sets, in the const
* plot, for each of the ts_ntrips trips i (vectors indexed by i; offsets from the tap, in volts):
*   ts_c      the first test's offset            ts_s      the first step outward
*   ts_fsel   the full-scale sample before each test: 1 = vin_hi, -1 = vin_lo
*   ts_osel   the operating point (step mode): 0 = at the tap, 1 = at that full scale
* and the scalars ts_w (the bracket to stop at), ts_lim (no test beyond the tap +- ts_lim),
* ts_nmax (the most tests a trip may run), ts_ntrips, ts_pattern (1: pattern mode, 0: step mode),
* and the strings ts_rec (the records file) and ts_raw (the raw file). benches/lib/trip_row.inc's .csparam gives ts_tap,
* ts_vhi and ts_vlo.
*
* Two ways of making a test (ts_pattern), each a clocked decision: the sign of QP3 - QN3 at the
* strobe, the middle of CK's rise that ends the test's latch phase:
*   step     each test is its own transient from its own operating point (benches/hyst.sp): the
*            sources vvin (operating point, one full-scale sample, then the tap) and vtst (the
*            test's offset, from the end of sampling edge 0) are set by alter, and the transient
*            recomputes the operating point; the strobe is at 640 ps. Trips take turns.
*   pattern  one transient from one operating point holds every test (benches/offset.sp): two
*            trips, 0 after full scale high and 1 after full scale low, in the repeating pattern
*            full scale high, test of trip 0, full scale low, test of trip 1 (one sample a clock
*            period); the run stops at each test's strobe (640 ps + 500 ps k, trip k mod 2),
*            reads the decision, sets that trip's next offset on its DC source (vla, vlb: the
*            deck gates them into VIN during their test samples only) and resumes.
* measure/trip.py holds the same timing (one source: tests/test_trip.py holds these lines to it).
*
* The search, per trip: test ts_c; step outward from the side it decided (down after a high
* decision, up after a low one) by ts_s, doubling the step each time, until a decision of the
* other sign brackets the trip, never past the span (a test at the span's edge that still decides
* the same way ends the trip with no bracket); then bisect until the bracket is at most ts_w
* wide; a trip that reaches ts_nmax tests ends with no bracket. Records, one line each:
* 'test I X DQ' (trip, offset and QP3 - QN3 at the strobe, volts) for each test, then 'result I
* OK LO HI' for each trip (OK 1 with a bracket: LO the highest offset decided low, HI the lowest
* decided high); measure/trip.py checks them against the raw file and makes the figures.
* The search needs two trips or more (ngspice cannot index a vector of one), and ends after
* ts_ntrips x (ts_nmax + 1) passes of its loop whatever happens, so that a failing command cannot
* keep a run going.
* Precision: ngspice writes a vector into a command with six significant digits, so the offsets
* are kept apart from the tap (a step of 0.05 mV is exact there); the absolute levels written
* into vvin (the tap and the input range's ends) are whole millivolts.
.control
setplot const
let ts_x = ts_c
let ts_step = ts_s
let ts_lo = 0 * ts_c
let ts_hi = 0 * ts_c
let ts_haslo = 0 * ts_c
let ts_hashi = 0 * ts_c
let ts_ok = 0 * ts_c
let ts_done = 0 * ts_c
let ts_n = 0 * ts_c
let ts_k = 0
let ts_i = 0
let ts_go = 1
let ts_pass = 0
if ts_pattern > 0
  let ts_xi = ts_x[0]
  alter vla dc = $&ts_xi
  let ts_xi = ts_x[1]
  alter vlb dc = $&ts_xi
  let ts_t = 640e-12
  stop when time > $&ts_t
  tran 1p 60n 0 4p
  set ts_plot = $curplot
end
while ts_go > 0
  setplot const
  let ts_pass = ts_pass + 1
  if ts_pass > ts_ntrips * (ts_nmax + 1)
    let ts_go = 0
    break
  end
  if ts_pattern < 1
* trips take turns; a trip that has ended takes none
    while ts_done[ts_i] > 0
      let ts_i = ts_i + 1
      if ts_i >= ts_ntrips
        let ts_i = 0
      end
    end
  end
  let ts_xi = ts_x[ts_i]
  if ts_pattern > 0
    let ts_t = 640e-12 + 500e-12 * ts_k
  else
* one step for trip ts_i: its operating point, its full-scale sample, its test
    let ts_t = 640e-12
    let ts_vfs = ts_vlo
    if ts_fsel[ts_i] > 0
      let ts_vfs = ts_vhi
    end
    let ts_vop = ts_tap
    if ts_osel[ts_i] > 0
      let ts_vop = ts_vfs
    end
    alter @vvin[pwl] = [ 0 $&ts_vop 2.5e-12 $&ts_vop 27.5e-12 $&ts_vfs 277.5e-12 $&ts_vfs 302.5e-12 $&ts_tap ]
    alter @vtst[pwl] = [ 0 0 277.5e-12 0 302.5e-12 $&ts_xi ]
    tran 1p 657.5p 0 4p
    write $ts_raw
    set appendwrite
    set ts_plot = $curplot
  end
  setplot $ts_plot
  let ts_dv = v(qp3) - v(qn3)
  meas tran ts_dq find ts_dv at=$&ts_t
  set ts_dqs = "$&ts_dq"
  if ts_pattern < 1
    setplot const
    destroy $ts_plot
  end
  setplot const
  let ts_d = $ts_dqs
  if ts_done[ts_i] < 1
    echo "test $&ts_i $&ts_xi $ts_dqs" >> $ts_rec
    let ts_n[ts_i] = ts_n[ts_i] + 1
    if ts_d > 0
      let ts_hi[ts_i] = ts_xi
      let ts_hashi[ts_i] = 1
    else
      let ts_lo[ts_i] = ts_xi
      let ts_haslo[ts_i] = 1
    end
    if ts_haslo[ts_i] * ts_hashi[ts_i] > 0
* bracketed: stop at ts_w (a thousandth over it for rounding), or bisect
      if ts_hi[ts_i] - ts_lo[ts_i] <= ts_w * 1.001
        let ts_ok[ts_i] = 1
        let ts_done[ts_i] = 1
      else
        let ts_x[ts_i] = (ts_lo[ts_i] + ts_hi[ts_i]) / 2
      end
    else
* one side only: step outward from it, never past the span
      if ts_hashi[ts_i] > 0
        if ts_hi[ts_i] <= -ts_lim * 0.999999
          let ts_done[ts_i] = 1
        end
        let ts_x[ts_i] = max(ts_hi[ts_i] - ts_step[ts_i], -ts_lim)
      else
        if ts_lo[ts_i] >= ts_lim * 0.999999
          let ts_done[ts_i] = 1
        end
        let ts_x[ts_i] = min(ts_lo[ts_i] + ts_step[ts_i], ts_lim)
      end
      let ts_step[ts_i] = 2 * ts_step[ts_i]
    end
    if ts_n[ts_i] >= ts_nmax
      let ts_done[ts_i] = 1
    end
  end
  if mean(ts_done) > 0.999
    let ts_go = 0
  end
* the next test: pattern mode sets this trip's next offset and runs on to the next strobe
  if ts_pattern > 0
    if ts_go > 0
      let ts_xi = ts_x[ts_i]
      if ts_i < 1
        alter vla dc = $&ts_xi
      else
        alter vlb dc = $&ts_xi
      end
      let ts_k = ts_k + 1
      let ts_t = 640e-12 + 500e-12 * ts_k
      delete all
      stop when time > $&ts_t
      resume
    end
    let ts_i = ts_k - 2 * floor(ts_k / 2)
  else
    let ts_i = ts_i + 1
    if ts_i >= ts_ntrips
      let ts_i = 0
    end
  end
end
if ts_pattern > 0
* on past the last strobe's clock edge (5 ps after its end, as a step's run), so that the post
* script reads the clock on both sides of it; then the raw file
  let ts_t = ts_t + 17.5e-12
  delete all
  stop when time > $&ts_t
  resume
  setplot $ts_plot
  write $ts_raw
  setplot const
end
let ts_i = 0
while ts_i < ts_ntrips
  let ts_a = ts_ok[ts_i]
  let ts_b = ts_lo[ts_i]
  let ts_e = ts_hi[ts_i]
  echo "result $&ts_i $&ts_a $&ts_b $&ts_e" >> $ts_rec
  let ts_i = ts_i + 1
end
.endc
