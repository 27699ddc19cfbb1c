================================
Second design review of the plan
================================

A second review of the plan (``architecture.md``, with the first review's findings F1..F11)
raised three cases. The reviewer ran no simulation, so any of the three could be wrong. For each
case this document gives the shortest run that tests it, the figure that run printed, a verdict,
and the rule that the later part must follow.

**Nothing here is the slice.** The slice, its benches and the bank are not built yet. Cases 1
and 2 were run on small stand-in circuits under ``study/review2/``. These are plain SPICE decks
that use the kit's real npn13G2 and sg13_hv_nmos devices, with ideal sources and plain resistors
where a part does not exist yet. Each deck's header says what it stands in for. Case 3 is
arithmetic only.

How the runs were made: ``bash study/review2/run.sh study/review2/DECK.sp``. The script runs
``ngspice -b DECK.sp`` (ngspice-45) in its own run folder, ``/tmp/review2/DECK/``. That folder
gets a copy of the kit's ``.spiceinit``, with ``PDK_ROOT=/opt/pdk`` and ``PDK=ihp-sg13g2``. Each
deck sets ``num_threads=1``, and each run took 3 s or less (case 2's rerun in issue 15: 12.6 s
on a shared core). No deck uses randomness, so no deck needs a seed. Raw output and logs stay
in the run folders and are not committed. Corners are those of ``slice.limits.toml``: tt means
all sections typical at 27 C; slow_hot means ``hbt_wcs``, ``mos_ss``, ``res_wcs`` and
``cap_wcs`` at 125 C; fast_cold means ``hbt_bcs``, ``mos_ff``, ``res_bcs`` and ``cap_bcs`` at
-40 C. All corners are at 2.5 V.

1. The receiving stage, the valid level and the output load
===========================================================

**Case.** The plan counts a decision as correct when abs(QP-QN) reaches "the receiving stage's
valid level" at the strobe instant. No receiving stage exists yet, so that level and the load on
QP/QN are free choices. Either one can make ``decide`` pass or fail.

The reviewer gave these figures:

* An npn13G2 pair at 125 C steers only about 61/39 of its tail with 15 mV at its input.
* A 0.15 mA follower sink discharges 50 fF at about 3 mV/ps, so a 250 mV fall takes about 83 ps
  of the 125 ps latch phase.

**Runs.**

* ``study/review2/ecl_pair_{tt,slow_hot,fast_cold}.sp`` use one npn13G2 pair (Nx=1) with an
  ideal tail of 0.3 mA, then 0.6 mA. Each deck sweeps the differential input with ``dc`` from
  -200 mV to +200 mV in 0.1 mV steps and prints three figures: the collector-current split at
  15 mV, and the input at which the pair steers 90 % and 95 % of its tail.
* ``study/review2/follower_fall_slow_hot.sp`` uses one npn13G2 follower (Nx=1) with an ideal
  0.15 mA sink. Its base falls 250 mV in 5 ps into a lumped load of 50 fF, then 20 fF. The
  transient uses a 0.2 ps maximum step. Times are measured from the middle of the base edge.

Figures from the pair decks (share of tail at 15 mV; input for 90 % and 95 % steering):

=========  =======  ============  ==========  ==========
corner     tail     split, 15 mV  90 %        95 %
=========  =======  ============  ==========  ==========
tt         0.3 mA   62.3 %        63.8 mV     84.3 mV
tt         0.6 mA   61.0 %        69.5 mV     90.7 mV
slow_hot   0.3 mA   59.2 %        86.1 mV     113.7 mV
slow_hot   0.6 mA   58.2 %        93.7 mV     122.2 mV
fast_cold  0.3 mA   66.1 %        48.3 mV     63.9 mV
fast_cold  0.6 mA   64.6 %        52.1 mV     68.2 mV
=========  =======  ============  ==========  ==========

Figures from the follower deck (slow_hot): with 50 fF, the emitter falls 50 % of 250 mV in 38 ps
and 90 % in 83 ps; the 10-90 % time is 81 ps and the slew is 2.5 mV/ps. With 20 fF the same
figures are 13 ps, 32 ps, 32 ps and 6.2 mV/ps. The ideal sink adds no drain capacitance, so a
real mirror leg can only be slower.

**Verdict: holds.** At slow_hot, 15 mV steers only 59/41 (0.3 mA) or 58/42 (0.6 mA). That is a
little less than the reviewer's 61/39, so the pair is far from switched. The follower slews at
2.5 mV/ps, a little slower than the reviewer's 3 mV/ps. Into 50 fF it needs 83 ps to reach 90 %
of a 250 mV fall, two thirds of the 125 ps phase. Into 20 fF it needs 32 ps. The load and the
level therefore decide the row, as the reviewer said. *New design approach for a 1.25-GS/s
parallel ADC using the MCML technique* makes the same two points. Section 2.2.2.5 defines an
error by an output level whose logic state cannot be told. Section 4.3.5.2 (eq. 4.16) sets the
latch's speed by the capacitance of the stage that follows it.

**Rule for the slice, its sizing table and the benches:**

* **Load.** The receiving stage is one npn13G2 pair (Nx=1) with a 0.3 mA tail and its bases on
  QP/QN, plus 50 fF of wire per output. The 50 fF is the larger of the two loads run here; it
  holds until the bank's wiring is extracted. ``decide``, ``meta`` and the bank's ``codes`` and
  ``fft`` benches load QP/QN with this stage.
* **Its loads' rail.** The receiving pair's loads sit on their own 2.0 V rail, not on VDD
  (design review K1, issue 15). On 2.5 V the off side's collector sits at VDD and its emitter
  a follower VBE plus a receiving-device VBE under it, so it reads VCE 1.68 V at tt and 1.78 V
  at fast_cold (the design review's runs, middle tap, stage in place), past the 1.5 V limit;
  the VCE meter counts every npn13G2 of a bench, the bench's own pair included. On the 2.0 V
  rail the design review's run read 1.00-1.29 V with the 2 mV decision levels unchanged.
  design/slice_sizes.json's ``receiver`` section holds the tail, the rail, the load resistance,
  the wire capacitance and the valid level, and ``study/standin.py``'s ``receiver()`` builds
  the stage from it.
* **Valid level.** abs(QP-QN) >= 125 mV at the strobe instant. This is 95 % steering at
  slow_hot: 113.7 mV with a 0.3 mA tail and 122.2 mV with 0.6 mA, rounded up. The sizing table
  holds the number and ``decide`` reads it from there.
* **Strobe instant.** One strobe instant is stated in the sizing table and used by every bench.
  This review proposes the mid-point of the clock edge that ends the latch phase, 125 ps after
  the latching edge.
* **Latch-tail fault.** A 250 mV latch swing halved by the planted latch-tail fault lands on this
  level. Whether ``decide`` catches the fault is for that bench to show. The level is not moved
  to catch it.

2. Full-scale recovery at the end taps
======================================

**Case.** Recovery from a full-scale sample is tested around one tap. The preamp's common
emitter follows the higher of VIN and VREF. At the lowest tap a full-scale high sample sits
480 mV above the tap, against 256 mV at the mid tap. When VIN then drops to 2 mV below the tap,
both transistors are off until the 0.4 mA tail discharges the emitter node. The reviewer
estimated that node at 200 fF, giving about 160 ps against 85 ps of the 250 ps period.

**Run.** ``study/review2/preamp_recovery_tt.sp``, at tt. Issue 15 reran this case at the new
input range with the common-base stage in the stand-in, since the slice now has the stage; the
table and figures below are from that rerun, and the end of this section says what changed
against the first run. The stand-in preamp is:

* an npn13G2 pair with 8 unit devices a side (Nx=1, separate instances, no end dummies); this
  is the review's stand-in, not the slice's point (4 units a side), so that against the first
  run only the range and the stage change;
* the common-base stage: 2 unit npn13G2 devices a side, bases on VDD, between the pair's
  collectors and the loads;
* plain resistors of R0 (400 ohm, ``r0_slice``) in place of the rppd loads, with no averaging
  chain;
* a sg13_hv_nmos mirror leg (w=10u, l=1u, ng=4) as the tail, its reference fed a quarter of the
  0.4 mA preamp tail (``itail_pre``);
* 30 fF on each of OP/ON for the latch input and its wire, and 10 fF on the emitter.

The range, the taps, R0 and the tail come from the starting point, design/start_sizes.json, through
``study/start_levels.inc``, which the deck includes: 1.4 V to 1.912 V with a 32 mV LSB, taps
at 1.4 V + k*32 mV, the lowest 1.432 V, the middle 1.656 V, the top 1.880 V. VIN starts at the
test level (tap +-2 mV) and takes the full-scale level (the far end of the range) for one 250 ps
period. It then returns to the test level. Edges are 10 ps and the transient uses a 1 ps maximum
step. The final value is the settled output before the full-scale sample. The kit's npn13G2 has
self-heating on: its model card gives rth*cth of about 4.9 ns for Nx=1, so a value at the end of
the run is not yet final. The pair's share of the tail is estimated from the two base-emitter
voltages. The rerun took 12.6 s on one core shared with another worker's runs (run folder
``build/study/review2/`` in the worktree, through ``REVIEW2_OUT``).

The measured DC gain at the mid tap is 2.83 V/V. At the mid tap with VIN = VREF the input pair's
VCE is 0.81 V and the stage's 0.71 V; over the four transients the input pair's VCE stays
between 0.58 V and 1.11 V and the stage's under 0.77 V. Times are from the middle of the return
edge:

=========  ==========  =========  ===========  ======  ======  ======  ===========
case       tap         step       pair share   sign    50 %    90 %    at 250 ps
=========  ==========  =========  ===========  ======  ======  ======  ===========
mid, fall  1.656 V     +256 mV    3.8 %        75 ps   85 ps   112 ps  98.5 %
low, fall  1.432 V     +480 mV    0.03 %       91 ps   102 ps  132 ps  97.1 %
mid, rise  1.656 V     -256 mV    22 %         86 ps   96 ps   119 ps  99.5 %
top, rise  1.880 V     -480 mV    2.1 %        111 ps  121 ps  145 ps  99.6 %
=========  ==========  =========  ===========  ======  ======  ======  ===========

The columns are: the full-scale level relative to the tap (step); the least share of the tail the
pair conducts after the return (pair share); the time until the output has the correct sign;
the times to 50 % and 90 % of the final value (-5.7 and -5.5 mV falling at the mid and lowest
taps, +5.7 and +5.8 mV rising at the mid and top taps); and the output at 250 ps as a share of
the final value. At the lowest tap the pair conducts less than half its tail until 40 ps after
the return edge; at the mid tap falling, until 19 ps; at the top tap, 19 ps; at the mid tap
rising, 9 ps.

**Verdict: partly holds.** The mechanism is real:

* At the lowest tap the pair switches fully off (0.03 % of the tail) and stays under half its
  tail about twice as long as at the mid tap, and the output there is furthest from final at
  250 ps (97.1 %).
* With the stage in place the top tap, rising, is the slowest case to the correct sign (111 ps)
  and to 90 % (145 ps), though its output at 250 ps is 99.6 % of final. This run does not split
  why.

The size of the effect does not hold. Against the mid tap of the same sign, the lowest tap adds
16 ps to the correct sign and 20 ps to 90 %, and the top tap 25 ps and 26 ps, not the 75 ps the
reviewer estimated; every case is within 2.9 % of final at 250 ps. The emitter node is much
lighter than 200 fF. Most of the recovery time is R0 times the OP/ON capacitance, which the plan
already names as the binding speed constraint (section 3.1). *Digital-to-analog and
analog-to-digital conversion* (flash converters, "Impact of comparator non-idealities") and the
MCML thesis (section 4.3.5.2) both describe this effect: the previous decision delays the next
one and acts as hysteresis. The run does not cover slow_hot, fast_cold, real rppd loads, the
averaging chain, or the latch.

What the rerun changed against the first run (no stage, the range 400 mV higher, same 8-unit
pair, R0 and tail): the gain at the mid tap fell from 2.92 to 2.83 V/V; at the lowest tap the
correct sign came 6 ps later (85 to 91 ps) and 90 % 11 ps sooner (143 to 132 ps), with 97.1 %
of final at 250 ps against 97.3 %; at the top tap, rising, the correct sign came 28 ps later (83
to 111 ps) and 90 % 12 ps later (133 to 145 ps), so it, not the lowest tap, is now the slowest
to the correct sign; at the mid tap falling, 90 % came 20 ps sooner (132 to 112 ps), and at
the mid tap rising the correct sign came 8 ps later (78 to 86 ps) and 90 % 9 ps sooner (128 to
119 ps).

**Rule for the ``decide`` bench and the bank:**

* **``decide``.** At every corner, the bench also runs with the middle slice of ``slice_row5``
  on the lowest tap (1.432 V, ``tap_lo``), with a full-scale high sample (1.912 V, ``vin_hi``)
  before each low test. It also runs on the top tap (1.880 V, ``tap_top``), with a full-scale
  low sample (1.4 V, ``vin_lo``) before each high test. The levels are those of
  design/slice_sizes.json, read through ``benches/lib/slice_levels.inc`` (issue 15 moved them
  from the first range, 400 mV higher). This adds 2 runs a corner, 6 runs, about 4
  core-minutes at the 40 s target.
* **``codes``.** The bank's ``codes`` bench includes a step from full-scale high to code 0 and
  a step from full-scale low to code 15.
* **``offset`` and ``hyst``.** These may stay at the mid tap. At the lowest tap the stand-in's
  remainder at 250 ps is 2.9 % of 5.5 mV at the output, about 0.06 mV at the input (over the
  gain of 2.83); at the top tap it is 0.4 % of 5.8 mV. Those figures come from the table above
  (issue 15's rerun), at tt only.

3. The offset search's step budget
==================================

**Case.** Each offset run makes two trips, each a bisection to 0.05 mV from a bracket. At
+-2 mV that is 14 steps, and at 0.5 ns a step and about 5 s per simulated ns that is 35 s per
run, against the budget's 20 s (architecture section 6: a DC trip, then at most 6 clocked steps
of at most 0.5 ns). The reviewer's proposed fix: with mismatch on, stop each bisection at a
0.5 mV bracket and report its midpoint; without mismatch, keep 0.05 mV.

**Run.** ``python3 study/review2/bisection_budget.py`` (numpy only; the Monte Carlo check uses
seed 1). Its tests are ``tests/test_review2_budget.py``, part of ``make test``. The time per
step and the 5 s/ns are the plan's estimates, not measurements.

==================  ===============  ==============  ==========================
bracket             stop             steps per trip  clocked time, 2 trips
==================  ===============  ==============  ==========================
+-2 mV              0.05 mV          7               35 s
+-2 mV              0.1 mV (+-0.05)  6               30 s
+-2 mV              0.5 mV           3               15 s
+-32 mV             0.05 mV          11              55 s
+-32 mV             0.5 mV           7               35 s
==================  ===============  ==============  ==========================

The 0.5 mV stop adds a rounding error that is uniform over +-0.25 mV, with variance 0.5^2/12,
added in quadrature:

* One trip raises a sigma of 1.6 mV to 1.6065 mV (+0.41 %), and a sigma of 2.0 mV to 2.0052 mV
  (+0.26 %). Averaging the two trips halves the added variance.
* A numpy check of 4000 sets of 40 samples each, run through the bisection, gives sample-sigma
  ratios of 1.0045 (1.6 mV) and 1.0028 (2.0 mV).
* The scatter of a 40-sample sigma is itself 11.3 %.

**Verdict: holds.** A +-2 mV bracket to 0.05 mV needs 14 steps per run, 35 s. The 120-run
Monte Carlo row then takes 70 core-minutes of clocked simulation against the 40 budgeted. The
0.5 mV stop brings it to 6 steps per run and 15 s of clocked simulation, which is the budget's
6 steps, for an error that is small beside the 11 % scatter.

**Rule for the offset search (``measure/`` trip search and ``benches/offset``):**

* **Mismatch on** (``offset_sigma``, 120 runs). Stop each trip at a 0.5 mV bracket and report
  the midpoint.
* **Mismatch off.** Keep 0.05 mV for ``offset_systematic``, for its fault reruns, for ``hyst``
  and for the +-0.6 mV known-offset check. The hysteresis figure is a difference of two trips, so
  a 0.5 mV stop could move it by up to 0.5 mV against its 1 mV limit.
* **Start from the DC trip.** The budget holds only when the DC trip leaves a +-2 mV bracket.
  Widening it to +-32 mV costs 7 steps a trip even at 0.5 mV. At 0.05 mV, the nine mismatch-off
  runs take about 35 s each instead of 20 s, about 2 core-minutes over their line.
