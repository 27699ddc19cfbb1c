# Review table

Each finding of the plan's design review (F1..F11, `design-review.md` beside the project) and the
test or run of this project that covers it, or the part not built yet that will carry it. A row
names what was run; "not built yet" means nothing of it runs today, and its part stands in
`signoff/pending`. Figures name the run that made them: "primitives run" is
`signoff run signoff/primitives.toml` in `make check` (report: `build/signoff/primitives/report.json`). "Slice run" is the `signoff run signoff/slice.toml` of issue 17's CI run pinned to 2 cores (`taskset -c 0,1 bash .ci/run` on a clean clone of 5302d64, report `build/signoff/slice/report.json`; the slice has no layout yet, so its rows run on the generated schematic as ROW/schematic), with its fault reruns.
The second review's cases are in `doc/design_review.rst`.

| finding | what it asked | covered by | state |
|---|---|---|---|
| F1 | track pair driven straight from OP/ON (VCE ~ VBE + dV); a stack table at every corner, held to a schematic .op within 30 mV | The slice: `design/slice_cells.py` drives the track pair straight from OP/ON in `cells/slice.spice`. `design/stack_table.py` (called by `design/size_slice.py --record`, table `design/stack_table.csv`): the generated `cells/slice.spice` with the decide bench's receiving pair on QP/QN, clock held in track, gmin pinned at 1e-15, VIN at each full scale and the trip on the lowest, middle and top taps, at tt, slow_hot and fast_cold; every node, every npn13G2 side's VCE, every mirror leg's VDS and every npn13G2 side's base-collector forward bias (issue 22 item 3, row 22.3 below; before it, the common-base stage's alone); it refuses VCE over 1.5 V, VDS under 0.3 V and a base-collector bias past its limit from the VBIC card (BC junction current 10 % of the unit's base current at its own collector current from the operating point), naming the entry. At the point it refuses the cross pair at slow_hot in track (six rows, row 22.3). Static VCE at most 1.200 V (the off clock device in track, tt and slow_hot) and 1.224 V (the receiving pair, fast_cold, lowest tap, VIN at vin_lo); the least mirror VDS is the preamp tail's, 0.594 V at fast_cold (lowest tap, VIN at vin_lo), 0.657 V at tt, 0.754 V at slow_hot. `tests/test_stack_table.py` holds the committed table to a fresh schematic .op within 30 mV at the three corners, fails a copy with an entry moved by 40 mV either way, and checks the refusals just past each limit; its hand check (tt, middle tap, VIN at vin_hi: V(ON) = VDD - I_tail alpha^2 R0 and V(EP) = VIN - VBE from the card) agrees with the .op within 3 and 5 mV (issue 16's stack helper run). The primitives' part: `benches/pair.sp` holds both reference pairs at that operating point and `vce_pair` reads 0.90 to 1.05 V over the three corners (primitives run); `vce_follower` and `vce_clockpair` at the slice's levels (primitives run) | covered on the schematic; the extracted slice waits for its layout |
| F2 | `slice_row5` measured at its middle slice; the averaging-open fault in one link, two entries (lvs, offset_systematic) | `study/averaging.py` (report `study/averaging.md`, run `python3 study/averaging.py`, no Monte Carlo for the shifts): in `slice_row5` with R0/R1 = 1, one link between the middle slice and its right neighbour opened moves the middle trip by -7.7 to -8.0 mV on either polarity and by -14.3 to -15.3 mV on both (tt, slow_hot, fast_cold), past the 1 mV of offset_systematic; the same open in every slice moves it by 0.000 mV and raises sigma from 1.67 to 2.18 mV (one polarity) and 2.65 mV (both) at tt (numpy seed 2024, 2000 draws). The network is held to ngspice on a schematic row of five (cells pl_diffpair_n4_nx1, pl_rload_w1p00_l5p86_u4, pl_rseg_w2p00_l0p50; open-link shift -10.95 mV in both at R0/R1 = 2, within 0.4 % on every figure) by `tests/test_averaging.py`. The slice, `slice_row5` and fault `averaging_segment_open`; `cells/slice_row5.spice` (five generated slices abutted, the middle one X3, generated from `design/slice_sizes.json` by `design/slice_cells.py`) is the row the decide bench measures (issue 16) and the offset bench (`benches/offset.sp`, issue 17) measures at its middle slice on the middle tap, the neighbours on taps 1 LSB apart, the chain's outer ends open: offset_systematic/schematic reads +0.124 / +0.118 / +0.078 mV at tt / slow_hot / fast_cold (slice run), the row's own edge and the drawing's share once the layout exists. The fault `averaging_segment_open` opens one link of the drawn row, so it waits for the drawn row (its `lvs` and `offset_systematic` entries come with it) | partly: the network half (the row and its middle slice, measured on the schematic) is built; the fault waits for the layout |
| F3 | a decision is correct only at the receiving stage's valid level; latch-tail fault a listed miss if it still clears it | `benches/decide.sp` with `measure/decide.py` (row decide_4gsps, on the generated schematic until the layout exists): a decision is correct when its sign is right and QP - QN of the measured slice reaches the receiving stage's 125 mV (`design/slice_sizes.json`'s `receiver.valid_v`, derived in `doc/design_review.rst` case 1) at the strobe instant, the middle of CK's rise 125 ps after the sampling edge's middle, read on the receiving pair's inputs; `tests/test_decide.py`: 124.9 mV is wrong and 125.1 mV right, a wrong sign with a large level is wrong, a reading at the wrong clock edge is caught against the stand-in run through the same pattern. Least level over the nine cases 135.8 mV (fast_cold, lowest tap), 0 wrong (`signoff run signoff/slice.toml`, issue 16). Fault `latch_tail_halved` (`signoff/slice.toml`; patch `tests/faults/latch_tail_halved.patch`: the size table's latch tail 0.5 -> 0.25 mA, the mirror cell with a 5-unit leg added by the patch, the slice regenerated by `python3 design/slice_cells.py --write`) is caught by `spec:decide_4gsps`: the latch's swing (0.25 mA x 400 ohm) stays under the 125 mV level, and every one of the 99 decisions a corner is wrong, least levels -97.9 / -84.4 / +72.5 mV at tt (lowest / middle / top tap; negative: wrong sign as well), -96.6 / -75.6 / +17.3 mV at slow_hot, -85.7 / -75.3 / +71.2 mV at fast_cold (slice run's fault rerun); the latch was not changed for it | covered on the schematic |
| F4 | offset by clocked bisection over +-32 mV to 0.05 mV, same history, both sides, checked against +-0.6 mV series offsets | `benches/offset.sp` with `benches/lib/trip_search.inc` (the search) and `measure/trip.py` (its reader): the DC trip in track mode (the zero of the line through QP3 - QN3 at the tap and 1 mV above it, or, past 4 mV, of a sweep from the tap over the span on the trip's side) starts two trips, each test right after a full-scale sample of the other sign than its approach (full scale high, test, full scale low, test, one transient from one operating point at the tap), decided by QP3 - QN3 at the strobe; steps outward doubling, then bisection to a 0.5 mV bracket in a mismatch sample and 0.05 mV in the nominal run (doc/design_review.rst case 3), never past the tap +-32 mV; vos_mv the mean of the two brackets' middles. No test is expected to fail (`may_fail` is empty): a search that cannot bracket records so and the reader fails with no figure. The reader replays the search from the recorded decisions and holds every test's VIN, clock and decision to the raw file. Why one transient and not one reset and operating point a test (the plan's form): the row's operating point takes about 1300 Newton iterations (the cells' end-dummy npn13G2, every terminal on VSS, need gmin stepping), 3-4 s against 0.5 ns of pattern a test; gmin stepping by factors of 3 (default 10 failed on 3 of 8 samples at tt; 3 converged at every sample and corner, trial runs). `tests/test_trip.py`: +0.6 mV and -0.6 mV in series with VIN move vos_mv by -0.625 and +0.600 mV at tt (`test_known_offset_comes_back_within_0p05_mv`), 32.5 mV fails with 'no trip bracketed within the span' and no figure, the search replayed on a known comparator just past its stop, span and count, garbled, missing and cut records and raw files, a test off the search, a level, a decision or a clock off the raw file each fail; the hyst deck's step mode returns +0.6 mV within 0.05 mV for one trip and not for the other (-0.65 mV: a listed miss; the offset deck's trips each move by one 0.05 mV bracket between reltol 1e-4 and 1e-5 at tt, their mean does not). Figures: offset_sigma/schematic 1.136 / 1.564 / 0.919 mV, offset_systematic/schematic +0.124 / +0.118 / +0.078 mV (slice run) | covered on the schematic; the extracted row waits for the layout |
| F5 | the VCE meter reads only op, dc and tran plots and fails on a run with only .ac or noise plots | `measure/vce.py`; `tests/test_vce.py::test_ac_only_fails`, `::test_noise_only_fails`, `::test_ac_beside_op_is_skipped_and_named`; every bench with an npn13G2 calls it as its post script (`benches/pair.sp`, `benches/follower.sp`, `benches/clockpair.sp`; the mirror, load and segment benches hold none) | covered for the meter |
| F6 | kickback with VIN held static, feedthrough printed apart | the slice's kick bench, not built yet. `study/kickback.py` (report `study/kickback.md`, runs `python3 study/kickback.py --record` and `python3 study/ladder.py --record`, the stand-in of `study/standin.py` at `design/slice_sizes.json`'s point, schematic, no extraction) measures both apart on the clocked stand-in: with VIN static (middle tap +-2 mV, each end of the range) the lone slice kicks its tap 0.082-0.086 mV per ohm of tap resistance without the common-base stage and 0.0099-0.0107 mV per ohm with 2 units (1 and 3 units within about 10 %); the input-edge feedthrough left at the next sampling instant is the project's own figure `feedthrough_mv` beside it (it alone would allow 85 ohm segments). The mechanism is measured (OP/ON's common-mode motion 76-88 mV peak to peak without the stage, the stage emitters' 3.4-4.3 mV with it, the current into VREF) and held to a calculation from the kit's card: the base-collector capacitance times the collector's measured rates times R_tap gives +0.237 / -0.632 mV against +0.226 / -0.598 mV simulated (tt, no stage, 8 ohm), and the feedthrough's peak 1.83 against 1.96 mV; `tests/test_kickback.py` holds both within 0.67-1.5 with their signs. The bank's middle tap (every slice kicks on the same edge) is estimated from the transfer resistances and each slice's current, 8.8-10.6 times the lone slice, and held to a 19-slice ngspice run on an ideal ladder (0.372 against 0.387 mV); `study/ladder.py` then chooses 0.935 ohm segments, a 34.2 mA ladder. A lever measured beside it, not in the point: the preamp's tail leg on its own gate through 5 kohm of rppd lowers the bank to 0.116 mV per ohm (tt estimate; 4.3 ohm, 7.4 mA). Row `kickback` stands in `signoff/pending` with these figures | partly; the slice's bench is not built yet |
| F7 | each primitive ties its own substrate; the guard ring held by `rules/guardring.drc` with tests; fault `guard_ring_deleted` | `pl::diffpair` contacts its devices' shared substrate ring on VSS, `pl::follower` and `pl::clockpair` (a `pl::diffpair` cell placed whole) do the same, `pl::tailmirror` draws a p+ tie under its VSS bar, and `pl::rload` and `pl::rseg` draw their own p+ tie with the generator's rppd ring off (LVS of every primitive passes with no global substrate net, primitives run); `pl::guardring` and `pl_guardring_diffpair_n4_nx1` (DRC, LVS, extraction pass, primitives run). `rules/guardring.drc` (KLayout) runs in `make check` on every cell that carries a ring (today `pl_guardring_diffpair_n4_nx1`): one closed Activ-in-pSD ring, contacted at least every 2 um under Metal1 and on VSS, whose one hole holds every npn13G2, rppd and MOS and nothing of Activ, GatPoly or pSD outside it (so the pair's own merged device rings, one hole a device, do not pass). `tests/test_guardring_rules.py`: the ring cell passes; a 1 um gap, the ring deleted, a device moved outside, the bare pair, a ring cut off from VSS, a ring without contacts, a contact gap just past the criterion, a resistor or MOS outside, and a missing, garbled, truncated or empty GDS each fail with their line. Fault `guard_ring_deleted` in `signoff/primitives.toml` (patch `tests/faults/guard_ring_deleted.patch` on the ring cell's layout script) is caught by the deck while LVS stays matched (primitives run) | covered for the primitives; the slice's own ring entry waits for the slice's layout |
| F8 | wiring asymmetry shows as extracted capacitance: pair_cap_balance, load_cap_balance within 2 % | `benches/pair.sp` figure `cimb_pct` (row `pair_cap_balance`: 0.17 to 0.20 % over the three corners, primitives run) and the project's row `pair4_cap_balance`; the capacitance method is checked against a known 20 fF within 1 % and the 2 % bar from both sides in `tests/test_pair_bench.py`. `benches/rload.sp` figure `cimb_pct` (row `load_cap_balance`, the 400 ohm preamp load: 0.22 % at worst over the three corners, primitives run of the issue that added the rppd cells) and the project's row `load_rl_cap_balance` (the 500 ohm latch load: 0.19 %); the rppd cells are extracted with wire resistance too (`parasitics = "rc"`). `tests/test_rload_bench.py` adds a known capacitor at each of the four output nodes, 1.9 % and 2.1 % worth, and reads it within 1 % and the figure within 0.02 points. Two drawing changes came from this row: the first drawing read 0.77 % (abab) and 5.0 % (A B B A A B B A); in its extraction the outer bus saw 9 % more capacitance to VSS than the inner one, and that pattern puts A at both ends, beside the dummies. A VSS line outside each bus and the abba pattern A B B A, B A A B (the second half the first's mirror image with A and B exchanged) brought them to the figures above | covered for both matched primitives drawn so far |
| F9 | CI within 60 minutes on 2 cores, per-bench budget, measured at each review with `taskset -c 0,1` | On issue 22 (the saturation check on every npn13G2, the import layering, pytest's share cut, the library cell `pl_diffpair_n2_nx1_bw0p335_bs0p62`), `bash .ci/run` on a clean clone of f5d1123 with an empty HOME took 3213 s pinned to 2 cores (`taskset -c 6,7`; primitives' drc 64 s, lvs 42 s, pex 49 s, spec 276 s, faults 14 s; the slice's spec 2141 s and faults 745 s; pytest 707 s beside them, 918 passed and 9 listed misses, row 22.7): within the 60 minutes by 387 s. On 8 cores, commit 69debbc (after f5d1123 only docs) took 1037 s (the slice's spec 676 s, faults 286 s; pytest 446 s beside them). the primitive benches run 3 corners, 40 mismatch samples at tt (pair, rload) and 40 at slow_hot (pair); rseg, mirror, follower and clockpair at the corners only. On issue 17 (the offset and hyst benches: `signoff/slice.toml` runs the offset bench at the three corners without mismatch and on 40 mismatch samples a corner, the hyst bench at the three corners, and the faults `preamp_emitters_halved` (3 offset runs) and `latch_tail_halved` (3 decide runs)), `bash .ci/run` on a clean clone with an empty HOME took 3394 s pinned to 2 cores (commit 5302d64: primitives' drc 42 s, lvs 36 s, pex 43 s, spec 255 s, faults 6 s; the slice's spec 2296 s and faults 798 s; pytest 1040 s beside them, 867 passed and the 6 listed misses): within the 60 minutes by 206 s, so the next issues' benches need the time that issue 22 frees in pytest. On 8 cores, commit 117d676 (after 5302d64 only docs, comments, tests and benchrun's time-out changed) took 1129 s (primitives' drc 22 s, lvs 6 s, pex 8 s, spec 58 s, faults 9 s; the slice's spec 754 s, faults 294 s; pytest 818 s, 867 passed and the 6 listed misses), with the slice's figures equal to the 2-core run's; commit 0f30269 had failed there, its decide deck test passing benchrun's old 300 s time-out beside the sign-off, now a 30-minute hang guard; e6cfd53 (the offset bench's DC trip from a sweep over the span) had taken 1170 s. Per run in that 2-core run (from writing run.sp to the end of run.log; two runs side by side, pytest on the same two cores for its first 17 minutes): the offset bench's mismatch samples 24.1 s on average (tt 22.7, slow_hot 20.9, fast_cold 28.6 s; 10 to 63 s) against the plan's 20 s, over by 21 %; its nominal runs 29 to 43 s; the hyst bench 91 to 121 s against 40 s; decide 325 to 352 s (80 to 107 s alone in issue 16; three taps a run) and noise 39 to 52 s. What the searches could drop: an offset sample computes the row's operating point twice (the DC trip's and the transient's, 3 to 4 s each at tt, 800 to 1300 Newton iterations: the cells' end-dummy npn13G2 need gmin stepping), and the DC trip's second point falls to gmin stepping at fast_cold too; a hyst test spends about half its time on its own operating point, which the neutral start (M4) needs, and the dwell trips at a 0.1 mV bracket would take two tests fewer each. On issue 16 (the sized slice: `signoff/slice.toml` runs after the primitives, its noise bench at three corners, 19-28 s a run on one core, and its decide bench at three corners, 80-107 s a run on one core for three taps in one run, about 27-36 s a tap against the plan's 40 s; the sizing's recorded runs do not run in CI, their tests do), `bash .ci/run` on a clean clone with an empty HOME took 332 s on 8 cores (commit 29015d9: primitives' drc 10 s, lvs 3 s, pex 4 s, spec 33 s, faults 7 s; the slice's spec 152 s; beside pytest's 327 s, 817 passed and the 5 listed misses) and 625 s pinned to 2 cores (the same commit: primitives' drc 27 s, lvs 22 s, pex 27 s, spec 162 s, faults 6 s; the slice's spec 432 s; pytest 523 s). On issue 15 (the slice's point, the stage's cell, the memory and kickback studies: their tests run in pytest, their recorded runs do not run in CI), `bash .ci/run` on a clean clone with an empty HOME took 187 s on 8 cores (commit 8dab106: signoff's drc 18 s, lvs 3 s, pex 5 s, spec 62 s, faults 8 s, beside pytest's 179 s, 596 passed and the 5 listed misses) and 329 s pinned to 2 cores (the same commit: drc 80 s, lvs 28 s, pex 61 s, spec 293 s, faults 9 s, pytest 264 s). On the issue that repaired the third review's findings (R3.1 to R3.4: the abba pair's new row, the library mirror with internal dummies, the new layout and bench tests), `bash .ci/run` on a clean clone with an empty HOME took 179 s on 8 cores (commit 473c954: signoff's drc 20 s, lvs 3 s, pex 5 s, spec 62 s, faults 9 s, beside pytest's 170 s, 434 passed and the 5 listed misses) and 316 s pinned to 2 cores (commit cda4837, which differs from 473c954 in the pair bench's tests and one comment only: drc 101 s, lvs 32 s, pex 42 s, spec 278 s, faults 7 s, pytest 257 s). On the issue that added the offset-budget and averaging studies (their tests run in pytest; the recorded Monte Carlo and ladder runs do not run in CI), `bash .ci/run` on a clean clone with an empty HOME took 139 s on 8 cores (signoff's drc 18 s, lvs 3 s, pex 4 s, spec 49 s, faults 9 s, beside pytest's 130 s) and 251 s pinned to 2 cores (drc 78 s, lvs 26 s, pex 29 s, spec 218 s, faults 8 s, pytest 207 s). On the issue that added the mirror, follower and clock pair, `bash .ci/run` on a clean clone with an empty HOME took 115 s on 8 cores (signoff's drc 28 s, lvs 3 s, pex 4 s, spec 51 s, faults 10 s, beside pytest's 106 s) and 273 s pinned to 2 cores (drc 78 s, lvs 62 s, pex 74 s, spec 227 s, faults 11 s, pytest 171 s). On the issue that added the rppd cells, `bash .ci/run` on a clean clone with an empty HOME took 79 s on 8 cores (signoff's spec check 50.2 s, drc 28.8 s, lvs 3.9 s, pex 5.5 s, faults 9.1 s, beside pytest's 71 s) and 218 s pinned to 2 cores (spec 165.3 s, drc 49.8 s, lvs 19.6 s, pex 22.8 s, faults 9.8 s, pytest 105 s); make runs sign-off and pytest side by side, so these times overlap. The slice and bank budgets are not measured yet | partly |
| F10 | offset budget at slow_hot, root-sum-square <= 1.6 mV, linear sum beside it | `study/offset_budget.py` (report `study/offset_budget.md`, run `python3 study/offset_budget.py`): each contributor for this kit (npn13G2 area sigma 0.1 from the card, dVBE per ln(area) at each unit current from the card at each corner, rppd load mismatch from the card, the gains G and A with rppd loads, the mirror legs and followers named as moving only gains or output levels), RSS and the thesis's linear sum with and without the averaging factor of `study/averaging.py` (R0/R1 = 1: F 0.59, L 0.85 at slow_hot for the middle of `slice_row5`), for 2, 3, 4, 6 and 8 units a side at slow_hot, tt and fast_cold. At slow_hot the preamp gain is 2.38 against 2.89 at tt, and the RSS of the middle of `slice_row5` with every pair at N units is 3.18, 2.48, 2.10, 1.68 and 1.44 mV for N = 2, 3, 4, 6, 8 (linear sums 4.49, 3.50, 2.96, 2.37, 2.03 mV): only 8 units meet 1.6 mV at the plan's currents. One-point check: the budget against 40 seeds of a preamp-and-latch schematic in track mode (`study/slice_track.py --record`, seeds 1..40): preamp trip 2.80 mV against 2.67, latch trip 3.34 against 2.90 at slow_hot, all within two standard errors (the stand-in of `study/standin.py` with the common-base stage since issue 15); `tests/test_offset_budget.py` holds it and the runners to estimates from the card. Its pair inputs beside the measured rows: `pair_offset_sigma` 1.66 / 2.24 mV and `pair4_offset_sigma` 1.67 / 2.24 mV (tt / slow_hot, primitives run) against the budget's 1.36 / 1.83 and 2.03 / 2.72 mV, each within two standard errors of a 40-sample sigma; at the sized point `design/size_slice.py --record` calls the same functions (report `design/slice_sizing.md`): root-sum-square 1.517 mV and linear sum 2.141 mV at slow_hot for the middle slice of `slice_row5` (1.086 / 1.534 mV at tt, 0.838 / 1.178 mV at fast_cold), and `--write` refuses a point over 1.6 mV (`tests/test_size_slice.py`); its attempts at 8 units a side read 1.608 mV (cross pair 2 units) and 1.581 mV (3 units). The slice's own row: offset_sigma/schematic from 40 seeds of `benches/offset.sp` a corner reads 1.136 / 1.564 / 0.919 mV at tt / slow_hot / fast_cold (slice run), 1.05 / 1.03 / 1.10 times the budget's root-sum-square at the point (1.086 / 1.517 / 0.838 mV), within the 11 % scatter of a 40-sample sigma at each corner; at slow_hot, the budget's corner, 1.564 against 1.517 mV. A run of the same samples with the search started from a DC sweep over the span (commit e6cfd53) read 1.128 / 1.558 / 0.926 mV: the start moves some samples' 0.5 mV bracket | covered on the schematic; the extracted row waits for the layout |
| F11 | the stack table covers all three corners; -40 C is the tight one | The stack table (`design/stack_table.py`, above) runs tt, slow_hot and fast_cold: the least mirror headroom is at fast_cold (preamp tail 0.594 V) and so is the largest VCE (1.338 V, the CKB-side clock device at the first edge of a clocked run with CK starting high, middle tap, VIN at vin_hi); the base-collector biases are tightest against their limits at slow_hot (the limit falls with temperature): the cross pair in track, 0.217 V against 0.158 V, refused (row 22.3); the stage's least margin 37 mV on its off side, its on side 177 mV (`python3 design/stack_table.py --write`, issue 22). The primitives' part is unchanged: the clock pair's tail node 0.73 V at fast_cold (`benches/clockpair.sp`), `mirror_compliance_drop` 5.2-6.4 % (primitives run) | covered on the schematic |

## Third review: a random draw over the primitives

Twelve parameter sets drawn at random over `pl::rload`, `pl::rseg`, `pl::tailmirror`,
`pl::follower` and `pl::clockpair` (numpy seed 20261220; the review's own runs, recorded in its
issue, not kept in the project), and a reading of the drawn orders and the procedures, found four
faults that DRC and LVS cannot see. Each row names the test that failed on the code before the
repair and passes after it.

| finding | what it asked | covered by | state |
|---|---|---|---|
| R3.1 | `pl::mirror_order`: with two or more unpaired odd legs every leg left the row's centre (legs 1 11 12 5 9: the 12-unit leg 0.50 units off, the reference 9.5 off); every even leg and every paired odd leg at the centre, or a one-line refusal | `pl::mirror_order` now centres every leg of every count list it accepts: odd legs in pairs on mirrored triples of offsets (-(x+y), +x, +y), dummy units inside the row where the odd counts need them, two or more one-unit legs refused (lib/peaklatch/tailmirror.tcl header). `tests/test_mirror_order.py::test_every_leg_is_centred` holds each leg's centroid at the centre within 1e-9 for 39 count lists, the draw's 1 11 12 5 9 and the reference cell's 1 8 12 3 3 among them (on the old order it failed 47 of 69 cases; the reference cell's two follower sinks sat 2.0 units either side of the centre), and `::test_two_one_unit_legs_are_refused` the draw's 4 1 7 1 10. The library cell `pl_tailmirror_w10p00_l1p50_r1_2_3` draws three internal dummy units (DRC, LVS, extraction in the primitives run). The reference mirror, redrawn, reads mirror_ratio_error -0.14 % (slow_hot) to -0.20 % (fast_cold) against -0.13 to -0.17 % before (`signoff sim signoff/primitives.toml mirror` at each corner, and the primitives run) | covered |
| R3.2 | every parameter that changes a drawing in the cell's name when not the default, or refused (`pl::clockpair -units 1 -nx 10 -bus_s 1.27` wrote `pl_clockpair_n1_nx10` and `pl_diffpair_n1_nx10`) | `pl::nametags` (lib/peaklatch/util.tcl) adds `_bw`, `_bs`, `_sw`, `_bar` tags in `pl::diffpair`, `pl::clockpair`, `pl::follower`, `pl::rload` and `pl::tailmirror`; such lengths must lie on the 5 nm grid (`pl::length`). `tests/test_layout_procs.py::test_names_carry_every_parameter_that_changes_the_drawing` (the draw's call now writes `pl_clockpair_n1_nx10_bs1p27` around `pl_diffpair_n1_nx10_bs1p27`; default values spelled another way keep the short name) and `::test_mirrors_differing_in_wiring_get_their_own_names`; the off-grid and under-rule lengths in `::test_wrong_parameters_stop_the_procedure` | covered |
| R3.3 | the kit's npn13G2 range Nx 1..10 refused in one shared check for every procedure that takes `-nx` (`pl::clockpair` passed it to `pl::diffpair` unchecked) | `pl::npn_nx` (lib/peaklatch/devices.tcl), called by `pl::diffpair`, `pl::clockpair` (before its pair is drawn), `pl::follower` and `pl::npn`; `tests/test_layout_procs.py::test_wrong_parameters_stop_the_procedure`: -nx 0, 11 and a fraction for each of the three procedures, each a one-line error naming the procedure and the range (the old code stopped inside KLayout or on a missing file); -nx 10 is drawn in the names test | covered |
| R3.4 | `pl::diffpair`'s abba as the mirror-image pattern of `pl::rload` (A B B A \| B A A B); the reference cell signed off again; the pair bench prints its capacitance balance as a project row | `pl::pair_sides` (lib/peaklatch/util.tcl), shared by `pl::diffpair` and `pl::rload`; abba takes units a multiple of 4. `tests/test_layout_procs.py::test_pair_patterns_as_drawn` reads each device's side from the drawn GDS (the Via2 on its collector and base stubs) and holds A B B A B A A B, the mirror image with A and B exchanged and the common centroid for 4 and 8 units (the old code drew A B B A A B B A and failed it). `benches/pair.sp` measures `pl_diffpair_n4_nx1_abba` at the latch's 0.6 mA tail: project row `pair4_abba_cap_balance` (figure `cimb4_abba_pct`, at most 2 %) reads 0.18 % (tt), 0.17 % (slow_hot), 0.19 % (fast_cold) in the primitives run, against 0.78, 0.74 and 0.83 % for the old pattern (`signoff sim signoff/primitives.toml pair` at each corner on the old cell with this bench); `tests/test_pair_bench.py` holds the figure to known capacitors, the larger-of pick in both orders and the 2 % bar from both sides | covered |

## Memory plan review (M1..M5) and kickback change review (K1..K3)

The reviews of the memory plan and of the common-base stage (`design-review.md` beside the
project). "Memory study" is `study/memory.py` (report `study/memory.md`, runs `python3
study/memory.py --record`, `--record-long`, `--record-neutral`); "kickback study" is
`study/kickback.py` (report `study/kickback.md`, run `python3 study/kickback.py --record`) with
`study/ladder.py` (its section of `study/averaging.md`); both on the stand-in of
`study/standin.py` (schematic, no mismatch, no extraction), built in issue 15.

| finding | what it asked | covered by | state |
|---|---|---|---|
| M1 | the offset search relies on signoff's per-sample seed, and a test pins that reset draws the same sample under it | `tests/test_trip.py::test_reset_keeps_a_seeded_mismatch_sample`: two npn13G2 of the kit's mismatch card at one bias, an operating point on each side of `alterparam` and `reset`: equal under `.option seed=7` (as signoff writes it), different without it. The offset bench no longer rests on it: it makes every clocked test of a sample in one transient and resets nothing (its DC sweeps and the transient run on one parsed circuit); the hyst bench resets nothing either (it sets its sources by `alter`) and runs without mismatch | covered |
| M2 | the thermal tail of each sign, the larger reported | the memory study runs each sign of full scale at every corner and tap and reports `thermal_tail` after full scale high and low and the larger per point (2.19 mV at 3/3/2/2, 2.45 mV at 8/3/2/2, 5.78 mV at the point of `design/slice_sizes.json`, all latch-referred); its one-point hand check (rth 11.35 kK/W from the card, Ic x VCE of the heated unit from the run, dVBE/dT from the run's thermometer devices) reads run / hand 0.93 and 0.97, held within 0.75-1.33 by `tests/test_memory.py`. The hyst bench (`benches/hyst.sp`, issue 17) repeats each of its trips from an operating point at full scale of its sign and prints the larger shift as the project's stretch row `thermal_tail`: 1.20 / 1.00 / 1.15 mV at tt / slow_hot / fast_cold (slice run; at tt the dwell at full scale low, +1.20 mV, over the high one's -0.95 mV); `tests/test_trip.py::test_thermal_tail_by_hand` holds the low dwell's shift to |dVBE/dT| x rth x P of a VREF-side input unit plus an ON-side track unit over the preamp's gain within 0.75-1.5 (1.22 in a trial run at tt), and the larger pick in both orders | covered on the schematic |
| M3 | decide and hyst start at the tap and run the specification's pattern; 25 ns of it checked once | the memory study's pattern runs start from an operating point at the tap; its 25 ns check changes the 0.5 mV verdicts of 3/3/2/2 at tt and fast_cold, and its junction and neutral checks show that the next sample's swing reaches the regenerating latch. `benches/decide.sp` with `measure/decide.py` (row decide_4gsps, on the generated schematic until the layout exists) starts from the operating point at each tap and runs both sequences after full scale of each sign: 4 tests a tap followed by full scale of the other sign and 4 followed by full scale of their own sign, after each sign (16 a tap, 2 mV, noise on); at the sized point the tests followed by full scale of their own sign read higher than the others (tt 166.7-181.3 mV against 161.5-168.6 mV), 0 wrong at the three corners (`signoff run signoff/slice.toml`, issue 16). The 8.5 ns pattern's worst levels fall in its last cycle, and a 25 ns decide run was not made. The sizing's memory runs (`design/slice_sizing.md`) repeat the memory study's pattern at the point. The hyst bench is issue 17's | covered for decide on the schematic; hyst is not built yet |
| M4 | hyst has its own no-mismatch runs at three corners; the long dwell is the own row `thermal_tail` | `benches/hyst.sp` (row hysteresis, on the schematic until the layout exists): every test its own transient from its own operating point at the tap (a neutral start), one full-scale sample of the trip's sign, the test, decided at the strobe; the trips after full scale high and after full scale low each bisected to 0.05 mV with the offset bench's search (step mode), hyst_mv their difference: 0.25 / 0.30 / 0.05 mV at tt / slow_hot / fast_cold (slice run), not taken from the offset bench's trips (in its pattern the two trips differ by -0.23 mV on average over the 120 samples); thermal_tail from an operating point at full scale (M2) | covered on the schematic |
| M5 | power from a lone slice on its own VDD and IBIAS; the receiving stage on its own supply | `benches/decide.sp` with `measure/decide.py` (row decide_4gsps, on the generated schematic until the layout exists): the power is the lone `slice` beside the rows on its own VDD, its IBIAS fed from that VDD (3.917-3.926 mW, `signoff run signoff/slice.toml`; 3.875 mW from the point's currents, `design/size_slice.py` power_mw, a hand calculation); the rows' slices share one rail that the power does not read; the receiving stages' loads are on their own 2.0 V rail and their tails ideal, neither counted; `tests/test_decide.py` holds the power reading to a hand figure (1.5 mA on 2.5 V is 3.75 mW) | covered on the schematic |
| K1 | decide's receiving npn13G2 pair with its loads on their own 2.0 V rail; the stack table includes it | `design/slice_sizes.json`'s `receiver` section (0.3 mA, 1 kohm loads on a 2.0 V rail, 50 fF a side, 125 mV valid level) and `study/standin.py`'s `receiver()`; the stack table puts the pair on QP/QN at every corner, tap and input: static VCE at most 1.224 V (fast_cold), 1.244 V in the clocked runs (fast_cold, CK starting high); the decide bench `benches/decide.sp` puts one pair on each measured slice with its loads on their own 2.0 V rail and counts it in `vce_decide`: 1.295-1.331 V over the three corners, 776 npn13G2 a run (`signoff run signoff/slice.toml`, issue 16) | covered on the schematic |
| K2 | the clock at VDD - 1.2 / VDD - 0.9 V; the largest VCE of a clocked run counts the first edge; the clock pair's bench at the sizing's levels | the levels are in `design/slice_sizes.json` and `benches/lib/slice_levels.inc`; the stack table's clocked runs (1 ns of the 4 GHz clock from the operating point, CK starting high and CK starting low, VIN at the trip and each full scale, middle tap) read at most 1.324 V (tt), 1.305 V (slow_hot) and 1.338 V (fast_cold), each the CKB-side clock device at the first edge with CK starting high; with CK starting low the largest is 1.297 V (issue 16's stack helper run); every clocked bench reads VCE over its whole run from the operating point (`vce_decide` 1.331 V at worst, a clock device at the first clock edge, fast_cold; `vce_noise` 1.198 V at worst, issue 16's `signoff run signoff/slice.toml`); `benches/clockpair.sp` reads the levels: `vce_clockpair` 1.19 V at worst (primitives run) | covered on the schematic |
| K3 | one source for the slice's range, levels and sizes; no file keeps the old range; the ladder study rerun with the stage and the pending kickback row rewritten from it | `design/size_slice.py` writes `design/slice_sizes.json`, `cells/slice.spice`, `cells/slice_row5.spice` and `benches/lib/slice_levels.inc` from one point and `--check` fails on a stale one (`tests/test_size_slice.py`); the studies keep the starting point they ran at in `design/start_sizes.json`, whose levels `measure/slice_point.py` writes to `study/start_levels.inc` (`tests/test_slice_point.py`: both committed files are the generated ones, a stale one fails, each bad or missing entry fails with its name); `study/standin.py` builds the stand-in at any size (`tests/test_standin.py`); `tests/test_one_source.py` scans every tracked file for the old range, its taps read as levels, and the old clock levels (none now); the ladder rerun with the stage chose the segment from the bank's middle-tap kick, and the sizing re-evaluates the kick at the point (`design/slice_sizing.md`) | covered |

## Fourth review: repairs (issue 22)

A random draw of twelve parameter sets over the seven primitives (Python `random.Random(20261221)`; the review's own runs, recorded in its issue, not kept in the project), the sizing issue's closing note, a second simulation of the noise bench and pytest's time in CI. Each row names the test that failed on the code before the repair and passes after it, where a test can show it.

| finding | what it asked | covered by | state |
|---|---|---|---|
| 22.1 | vias dropped at odd bus widths: `pl::diffpair -pattern abba -units 4 -nx 10 -bus_w 0.335 -bus_s 0.620` drew no Via2 from the four B collectors to C2, and `pl::diffpair -units 2 -nx 1` with the same buses failed LVS on C2 (DRC clean: a missing via breaks no rule); repaired at the root in `pl::via`, which every procedure uses, its pads too | `pl::via` (lib/peaklatch/util.tcl) snaps its centre to the grid once (`pl::snap_centre`: the nearest grid point, a half step away from zero) and draws the cut area (via + 2 via_border, Magic's squares-grid border, now named in lib/peaklatch/rules.tcl) and both pads (via + 2 via_enc_end) about it, so none loses or gains 5 nm; it snapped each edge apart, and a centre 2.5 nm off the grid (a bus an odd number of 5 nm steps wide) could leave a 0.195 um area with no cut, or a pad 0.295 um wide or 5 nm off the cut (enclosure 0.045 um on one side). `tests/test_vias.py` draws, in one Magic run, every procedure that places vias at an odd-step bus width (`pl::diffpair` 2 units and 4 units abba at -bus_w 0.335 -bus_s 0.620; `pl::clockpair` 1 unit and its pair at -bus_w 0.335; `pl::follower` 2 units at 0.315, and at 0.335 with -collector C; `pl::rload` 2 units at 0.335 / 0.620; `pl::tailmirror` reference 1, legs 2 2, at 0.335) and counts each via layer from the GDS per bus (found by its label) against the devices: per active pair device a Via1 on its collector bar and one on its base bar, each under a Via2 on its side's buses (n Via2 on each of C1 C2 B1 B2, 4n + 2 Via1), per follower device one Via2 on each bus, per load segment one on A or B, ng/2 per mirror unit on its leg's bus and one Via1 per reference drain; `::test_via_keeps_its_size_half_a_step_off_the_grid` places 48 lone vias (Via1 to Via3) at centres half a step off in x and y. On the code before the repair 7 of its 8 tests failed (C2 0 of 2, 0 of 4 and 0 of 1; the clock pair's C1 0 of 1; the follower's VDD 0 of 2 at 0.315; the load's A 0 of 2; the mirror's OUT2 0 of 2; 32 of the 48 lone vias without a cut and 10 with a pad 0.295 um or off the cut's centre); the follower at 0.335 with -collector C passed there as rounding happened to fall. The issue's own call (4 units abba, Nx 10) drew 12 Via2 before and 16 after (a trial run, not a test). Every GDS that `make layout` wrote before the repair (the 21 signed-off cells and the ring's own cell) is the same after it, shape for shape on every layer (KLayout XOR of the two builds). The library cell `pl_diffpair_n2_nx1_bw0p335_bs0p62` (`layout/diffpair_n2_bw0p335.tcl`, `cells/pl_diffpair_n2_nx1_bw0p335_bs0p62.spice`) passes DRC, LVS (6 devices and 6 ports) and extraction in `signoff run signoff/primitives.toml` on the repair, which ends in SIGNOFF PASS | covered |
| 22.2 | `measure/vce.py` refused a subcircuit defined twice, and signoff's cells file defines `slice` twice when `slice` and `slice_row5` are both listed; identical definitions read once, two that differ refused naming both | `measure/vce.py`'s one reader (`parse_cards`, used by `parse_netlist`, the meter's CLI and the slice's post scripts) compares a second definition in the same scope card by card (case and spacing aside): the same text is read once, as ngspice does (it warns `redefinition of .subckt leaf, ignored` and keeps the first: a run of `tests/cases/vce/dup_same.cir`), different text fails with both definitions' file and line. The post scripts' own wrapper (`netlist_devices`) is gone. `tests/test_vce.py::test_identical_definitions_are_read_once` (ngspice run, VCE 1.3 V by construction) and `::test_different_definitions_fail_naming_both` (`dup_diff.cir:6 and dup_diff.cir:11`, the CLI too); on the code before the repair both failed (`subcircuit leaf defined twice` for the identical pair; no 'different text' in the message) | covered |
| 22.3 | the stack table's saturation check on every npn13G2 of the slice at every row (the input pair's VIN side at the top of the range and the track pair's on side are forward-biased 0.2-0.25 V), each device's margin printed, a point refused where any device passes it | `design/stack_table.py`: one derivation (`unit_limit`: the VBIC card's base-collector diode and reverse transport currents at 10 % of the unit's base current, at the unit's own collector current read from the operating point (`@q[ic]`, the least of a side's units) and the corner's temperature plus its self-heating at the VCE limit) for every npn13G2 side: the input pair (both sides), the stage, the track, cross and clock pairs, the followers and the decide bench's receiving pair; `text()` prints each side's least margin and where; the CSV holds each row's current (`ic_a`). `tests/test_stack_table.py` moves a vbc entry of the input pair's VIN side, its VREF side, the track pair's on side and the receiving pair 1 mV past its limit (refused, named) and 1 mV inside (accepted); on the code before the repair those entries did not exist (5 failed: `no entry ('slow_hot', 'tap_lo/vin_hi', 'vbc', 'xpre.a')`, ...); the limit at 80 uA agrees with a hand calculation from the card's numbers within 0.1 mV (twice the current moves it by 15 mV). Result at the point (`python3 design/stack_table.py --write`, then `python3 design/size_slice.py --record` under `taskset -c 2-7`, issue 22): the cross pair at slow_hot in track is refused in six rows, V(B) - V(C) 0.192-0.217 V against 0.158 V at 71 nA a unit (the clock pair leaves it almost off while the latch's swing forward-biases its base-collector junction; nearly all of its limit at that current is the reverse transport term); every other side passes (least margins: the stage's off side 37 mV at slow_hot, the input pair 219 mV, the track pair 199 mV). The stage's limit at the trip's current is within 0.4 mV of the old one; its full-scale on side now takes its own, 8-19 mV higher | the check is built; the chosen point stands refused (`tests/test_size_slice.py::test_the_chosen_point_is_not_refused` and `tests/test_stack_table.py`'s two refuses-nothing tests are listed misses); the point or the criterion at an almost-off device is the next sizing issue's |
| 22.4 | imports run one way: the point and the kit helpers at the bottom, studies above, the sizing above them, the post scripts importing only the bottom (`study/kickback.py` and `study/ladder.py` imported each other; `design/` and `study/`, `measure/` and `design/` imported each other) | the point's reader moved to `measure/slice_point.py` (architecture 5: measure/ is the support code benches and studies share); `study/kitsim.py` and `study/kitcard.py` import no study; the ladder's segment choice and record readers (`choose`, `largest_r`, `interp_at`, `bank_per_ohm`, `ladder_cost`, `read_table`, `read_bank`, the project choices `KICK_MAX_MV`, `FEED_MAX_MV`) moved into `study/kickback.py`, the lower of the two, and `study/ladder.py` imports them. `tests/test_imports.py` reads every import with ast (those inside functions too) and fails an upward import, a cycle or a post script importing above the bottom; on the code before the repair it failed (9 upward imports to `design.slice_point`, the kickback-ladder cycle, `measure.decide` importing `design`). No behaviour change: every study's report and `design/slice_sizing.md` regenerate to the same text as before but for the moved path's name (`study/memory.md`) and the offset budget's wall time, and `python3 study/ladder.py` and `study/slice_track.py` print the same | covered |
| 22.5 | the kit's rppd 'greater than vmax' warnings for R0 and RL: what vmax bounds, its value, whether the loads stay inside the model's validity, with the largest value seen and the run that saw it | `design/slice_sizing.md`, section 'The loads in the rppd model's range' (written by `design/size_slice.py --report`): r3_cmc's `vmax` bounds each body end against the control node (the substrate pin bn), the kit leaves it at the model's 9.9e9 V default and no equation reads it; every warning in the runs read (noise at tt and decide at the three corners on the point of 0ac3296, each warning valued by a copy of r3_cmc.va with a display line; an earlier slice sign-off's logs) came from diverged Newton iterates in gmin stepping or DC-sweep iterations, none from an accepted point; largest on accepted points RL 2.553 V (decide, fast_cold), R0 2.526 V (decide, slow_hot). `tests/test_size_slice.py::test_the_report_s_vmax_note_holds_for_the_kit` reads the kit's card and the model's default | covered (the kit's own rppd-to-substrate rating in its process specification was not read) |
| 22.6 | bench headers state stale figures (noise 1.553-1.556 nV/sqrt(Hz), decide 1.55); a figure given once, in the report a run writes, with the run named | `benches/noise.sp` and `benches/decide.sp` headers say what the bench does and why, and name the printed figure instead (`s_in_v2_hz`, `band_hi_hz`); the densities, bandwidths, poles, trial rms values and run times are gone; the sinc^4 figure is a hand calculation at 10 GHz (1.6 %, -3 dB at 64 GHz); `benches/offset.sp`'s fault-run figure is given in words. No test: a header's prose is read, not run | covered |
| 22.7 | pytest's share of CI within the budget (architecture 6: build and tests 4 core-minutes) without dropping what a test holds; pytest's ten slowest tests in CI's log | `make test` runs `pytest -q -rxX --durations=10`. The decide deck test runs a variant of `benches/decide.sp` with the middle row and the lone slice alone, read by `measure/decide.py`'s `copies` (tested: one row, the given rows only, bad values fail, the noise check needs two sources; against the whole deck the middle row's 33 levels differed by 0.12 mV on average, 0.57 mV at most, against the test's 15 mV, in the runs made when it was chosen), the stand-in beside it; the offset deck's four known-offset runs share one fixture side by side; the hyst step mode's run with +0.6 mV starts its searches at the tap moved by -0.6 mV (every level on the same 0.05 mV grid; the same brackets and the same listed miss, -0.65 mV); the guard-ring tests read the ring cell's pass from `make guardring`'s stamp (a stale stamp refused) and run their other cases in one KLayout process (`tests/cases/guardring/run_many.rb`, held to the command's own output by a test); the pair bench's runs side by side after the plain one; the npn13G2 device drawn once for six layout tests; the stack table's tests one set of runs side by side (row 22.3). Nothing was removed: the collected test ids before are all still there. Pinned to 2 cores beside the sign-off (`taskset -c 6,7 bash .ci/run` on a clean clone of f5d1123, empty HOME): pytest 707 s wall, 918 passed and 9 listed misses, against 1040 s in issue 17's 2-core run (5302d64); on its own pinned to 2 cores the suite's user CPU fell from 824-836 s to 488-564 s (two runs each, machine shared). Still over the budget: with the layout build about 9-10 core-minutes against 4; the largest left are the hyst step mode's runs (15 operating points of the row, about 5 s each), the decide variant (85 s of CPU), the offset deck's four runs (86 s) and the stack table's ten runs | repaired in part: pytest about halved, over its budget by about 5-6 core-minutes; CI within the 60 minutes on 2 cores by 387 s |

## Documents: conditions of the slice's figures (issue 30)

| finding | what it asked | covered by | state |
|---|---|---|---|
| 30.1 | state that decide_4gsps and hysteresis fail at slow_hot on the extracted primitive cells, and the ladder and clock the slice needs | `signoff/pending` rows decide_4gsps and hysteresis; README's cell list and topology; issue 30's runs, not repeated here | documented |
