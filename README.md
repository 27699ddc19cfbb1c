# Peaklatch

Peaklatch is a library of layout primitives for the IHP SG13G2 BiCMOS process (the open
`ihp-sg13g2` kit), written as Tcl procedures for Magic, and the GS/s comparator blocks built from
it: a comparator slice (npn13G2 preamp, averaging chain, ECL master latch) and a 4-bit flash bank.
It is for analog designers who need matched HBT pairs, loads, mirrors and ladders that are already
clean in DRC and LVS and characterised after extraction, instead of drawing them again.

The plan and the specification live beside the project (`architecture.md`, the design review and
the locked limits); the project keeps its own copy of the limits in `signoff/*.limits.toml`.

## Set-up and the two commands

On a machine with the tools below, from the project's root:

    make            # builds every layout and netlist from source, then `signoff run` on each configuration
    make check      # the same, plus the project's own tests (pytest), then prints signoff/pending

Both install the Python packages the project imports (numpy, scipy, pytest, with pip into the
`python3` on PATH) the first time. `bash .ci/run` runs `make check`; it is what CI runs.

Tools it needs (all on the `chip` machine image): Magic 8.3 with the kit's Magic tech files,
KLayout 0.30 (the kit's PCells, loaded with `KLAYOUT_PATH`), ngspice 45 with the kit's models,
Python 3.11, GNU make, the kit under `$PDK_ROOT` (default `/opt/pdk`), and `signoff`, the
project's sign-off command.

## Sign-off

`signoff` is a tool the project needs: `signoff run signoff/NAME.toml` judges what the build made
(DRC and LVS with the kit's decks, extraction, and every row of the specification simulated on the
extracted netlists at the three corners). Its last line is the verdict, and only
**SIGNOFF PASS** is signed off. SIGNOFF OPEN means that everything that failed stands in
`signoff/pending` with its reason; `make` passes it, and it is not a sign-off. SIGNOFF FAIL or
ERROR stops the build. `signoff/pending` lists every row not met and every part not built yet.

## What is here

| folder | what |
|---|---|
| `lib/peaklatch/` | the Tcl package (`package require peaklatch`): `pl::diffpair`, `pl::guardring`, `pl::rload`, `pl::rseg`, `pl::tailmirror`, `pl::follower`, `pl::clockpair`, the device layer (`pl::npn`, `pl::rppd`, `pl::hvnmos`) |
| `lib/pcell/` | `npn13g2.py`: writes the kit's npn13G2 PCell to GDS under `klayout -zz -r`; `rppd_gds.py`: adds EXTBlock to the rppd that Magic's generator drew; `mos_gds.py`: the geometry of an sg13_hv_nmos row that Magic's generator drew |
| `rules/` | the project's own KLayout rule deck `guardring.drc` (the substrate guard ring: `klayout -b -r rules/guardring.drc -rd gds=FILE`; `make guardring` runs it on every cell with a ring, and `make check` does too), with its tests in `tests/` |
| `layout/` | one Magic script per signed-off cell, calling the primitives |
| `cells/` | the schematics, one SPICE `.subckt` per cell, written apart from the layout; `slice.spice` and `slice_row5.spice` are generated from `design/slice_sizes.json` by `design/slice_cells.py` |
| `benches/` | ngspice decks named as in the specification: the primitives' (`pair.sp`, `rload.sp`, `rseg.sp`, `mirror.sp`, `follower.sp`, `clockpair.sp`) and the slice's (`noise.sp`, `decide.sp`, `offset.sp`, `hyst.sp`); `benches/lib/slice_levels.inc`, the slice's currents, levels and input range that they share, generated from `design/slice_sizes.json`; `benches/lib/trip_row.inc` (the row the offset and hyst benches search) and `benches/lib/trip_search.inc` (their clocked trip search, an ngspice `.control` block) |
| `design/` | the slice sized in code: `size_slice.py` (the chosen point, its attempts and reasons; `--write` writes `slice_sizes.json`, `cells/slice.spice`, `cells/slice_row5.spice` and `benches/lib/slice_levels.inc`, `--check` fails on a stale one; `--record` re-evaluates the offset budget, R0/R1, memory, kick and the stack table at the point into `sizing/records.json`, `--report` writes `slice_sizing.md`), `slice_cells.py` (the slice's schematics from primitive cells only; `--write` writes `cells/slice.spice`, `cells/slice_row5.spice` and `benches/lib/slice_levels.inc` from `slice_sizes.json` as it stands, the build of the faults planted in the size table, `--check` fails on a stale one), `stack_table.py` (the stack table, `stack_table.csv`); `start_sizes.json` is the starting point the topology issue's studies ran at (its levels in `study/start_levels.inc`) |
| `measure/` | Python support code the benches and studies share, at the bottom of the imports (it imports nothing above it): `slice_point.py`, the point's reader (`design/slice_sizes.json`, and `design/start_sizes.json` with `--write` for `study/start_levels.inc`); `vce.py`, the VCE meter; `noise.py`, the noise bench's post script (band integral, trnoise sizing, rms ratio); `decide.py`, the decide bench's decision reader; `trip.py`, the offset and hyst benches' post script (replays the trip search from its records, checks them against the raw file, prints the trips and the VCE) |
| `signoff/` | the configurations, the locked limits' copies, `pending` |
| `study/` | the slice stand-in at any size (`standin.py`: the primitives' schematic forms, the common-base stage, the decide bench's receiving stage); the offset budget (`offset_budget.py`) and the averaging study (`averaging.py`, with the ladder's segment from `ladder.py`), the track-mode trips they check against (`slice_track.py`), the memory study (`memory.py`) and the kickback study (`kickback.py`), their shared ngspice and kit-card readers (`kitsim.py`, `kitcard.py`, which import no study and sit at the bottom with `measure/`), each report beside its script; imports run one way, `measure/` and the kit helpers, then the studies, then `design/` (`tests/test_imports.py`); the second review's runs (`review2/`) |
| `doc/` | `review.md` (each design-review finding and what covers it), `design_review.rst` (second review) |
| `tests/` | pytest for the project's own code; `tests/cases/` own inputs; `tests/faults/` the planted faults' patches |

Cells built so far, each with DRC, LVS and extraction in `signoff/primitives.toml`:
`pl_diffpair_n4_nx1`, `pl_diffpair_n8_nx1` (npn13G2 pairs, 4 and 8 unit devices a side,
interdigitated, a dummy at each end), `pl_diffpair_n4_nx1_abba` (the common-centroid pattern
A B B A B A A B), `pl_diffpair_n2_nx2` (two emitters a device), `pl_guardring_diffpair_n4_nx1` (the substrate
guard ring around the 4-unit pair), the rppd load pairs `pl_rload_w1p00_l5p86_u4` (the preamp
load R0, 400 ohm a side, abab) and `pl_rload_w1p00_l7p42_u4_abba` (the latch load RL, 500 ohm a
side, common-centroid), the segments `pl_rseg_w2p00_l0p50` (the averaging chain's half segment,
100 ohm) and `pl_rseg_w4p00_l0p50` (a 50 ohm segment; the bank's ladder needs segments of at most
the averaging study's 0.935 ohm, and on a ladder of 50 ohm segments the slice decides wrongly
after a full-scale sample, issue 30's runs), and
`pl_rseg_chain4_w2p00_l0p50` (four chain segments joined by abutment alone), the slice's tail
mirror `pl_tailmirror_w10p00_l1p50_r1_8_12_3_3` (sg13_hv_nmos, one 0.05 mA reference unit and legs
of 8, 12, 3 and 3 units: the preamp tail 0.4 mA, the latch tail 0.6 mA, the two follower sinks
0.15 mA), a library mirror `pl_tailmirror_w10p00_l1p50_r1_2_3` (a reference unit and legs of 2
and 3 units, whose order needs three dummy units inside the row: DRC, LVS and extraction only, no
bench), its output follower `pl_follower_u1_nx1`, and its clock pair `pl_clockpair_n2_nx1_sig`
(2 units a side, with a signal wire beside the clock wires' shields for the coupling row), and the
preamp's common-base stage `pl_follower_u2_nx1_cb` (`pl::follower -units 2 -collector C`: DRC,
LVS and extraction only, no bench). Issue 16 added, by parameters of the same procedures, the
sized slice's cells: `pl_diffpair_n10_nx1` (the preamp's input pair), `pl_diffpair_n3_nx1` (the
track pair), `pl_diffpair_n2_nx1` (the cross-coupled pair, also the pair the clock pair places;
these three DRC, LVS and extraction only), the load pair `pl_rload_w1p00_l4p33_u4` (R0 300 ohm a
side; the 400 ohm `pl_rload_w1p00_l5p86_u4` is now the latch load RL, and the 500 ohm abba pair was
the first plan's RL), the half segment `pl_rseg_w2p00_l0p89` (R1/2 150 ohm) and the tail mirror
`pl_tailmirror_w10p00_l1p50_r1_16_10_2_2` (legs of 16, 10, 2 and 2 units: the preamp tail 0.8 mA,
the latch tail 0.5 mA, the follower sinks 0.1 mA; the 8/12/3/3 mirror keeps its first plan's
legs). Issue 22 added `pl_diffpair_n2_nx1_bw0p335_bs0p62` (the 2-unit pair on 0.335 um buses
0.62 um apart, an odd number of 5 nm steps wide, so their centres lie off the grid: DRC, LVS and
extraction only, no bench). The rppd cells and the mirrors are extracted with wire resistance
(`parasitics = "rc"`); the npn13G2 cells with capacitance only.

Figures of the primitives run in `make check` (`signoff run signoff/primitives.toml`, report
`build/signoff/primitives/report.json`) on the issue that added the rppd cells: load_cap_balance
0.22 % and the latch load's own row 0.19 % at worst over the three corners; at tt after
extraction R0 400.1 ohm, RL 500.3 ohm, the chain segment 100.2 ohm, the ladder segment 50.6 ohm,
the four-segment chain 400.6 ohm; load_mismatch_sigma 0.53 % (R0) and 0.50 % (RL), 40 samples at
tt, against 0.51 % and 0.46 % from the kit's mismatch card.

The same run on the issue that added the mirror, follower and clock pair ended in
**SIGNOFF PASS** (every binding row met at the three corners): mirror_ratio_error -0.13 to
-0.17 % (worst at fast_cold); vce_follower 1.02 to 1.16 V and vce_clockpair 1.37 to 1.39 V (both
highest at fast_cold); follower_shift 717 to 857 mV (802 mV at tt); clock_coupling 4.3 aF; the
project's row mirror_compliance_drop 5.2 to 6.4 % (a leg's current at 0.3 V against its current
at the reference's drain voltage). The clock pair's VCE is set by the side that is off, whose
collector floats up to about vq_hi - ck_lo - Vt ln 2 (clockpair bench header), so it follows the
clock's low level in `benches/lib/slice_levels.inc` one for one.

The same run on the issue that repaired the third review's findings (doc/review.md, R3.1 to R3.4)
ended in **SIGNOFF PASS** too: the project's row pair4_abba_cap_balance reads 0.17 to 0.19 % for
`pl_diffpair_n4_nx1_abba` drawn A B B A B A A B, where the A B B A A B B A it replaced read 0.74
to 0.83 % (`signoff sim signoff/primitives.toml pair` at each corner); mirror_ratio_error reads
-0.14 to -0.20 % (worst at fast_cold, the 8-unit preamp tail) with the order that centres every
leg, where the earlier order read -0.13 to -0.17 %.

The same run on issue 15 (the slice's point in `design/slice_sizes.json`, its clock levels and
input range) ended in **SIGNOFF PASS** with the new library cell `pl_follower_u2_nx1_cb` (DRC,
LVS, extraction): the pair bench now biases its bases at the middle tap (collectors 0.2 V above)
and its tails from `benches/lib/slice_levels.inc`, and reads pair_cap_balance 0.20 % and
vce_pair 1.05 V at worst; the clock pair at VDD - 1.2 / VDD - 0.9 V reads vce_clockpair 1.18 to
1.19 V (1.19 V at fast_cold) and keeps its tail node at 0.73 V at fast_cold; the follower and mirror
rows are unchanged (vce_follower 1.16 V, mirror_ratio_error -0.20 % at worst). Run: `bash
.ci/run` on a clean clone (`build/signoff/primitives/report.json`).

### The slice's point and topology

The slice's point lives in one file, `design/slice_sizes.json`, written by `design/size_slice.py`
(`--write`) with the slice's generated schematics `cells/slice.spice` and `cells/slice_row5.spice`
(five slices abutted) and the benches' `benches/lib/slice_levels.inc` (design review K3). The
topology was settled in issue 15: input range 1.4 to 1.912 V (LSB 32 mV, taps 1.432 to 1.880 V,
the middle 1.656 V), clock CK/CKB between VDD - 1.2 and VDD - 0.9 V
with 25 ps edges (0 to 100 %; slower edges or a sine clock between these levels leave decisions
under the valid level, issue 30's runs on the extracted primitive cells), and a common-base stage of
two npn13G2 units a side (bases on VDD) between the preamp's input pair and R0. Issue 16 sized it:
10/2/3/2/2 units a side (preamp, stage, track, cross, clock), the preamp tail 0.8 mA, the latch
tail 0.5 mA, 0.1 mA followers, a 50 uA reference on IBIAS, R0 300 ohm, RL 400 ohm, R1/2 150 ohm;
3.875 mW at 2.5 V from the point's currents. `design/slice_sizing.md` says why each size is what it is, with the
attempts before it and the studies' functions re-evaluated at the point (offset budget:
root-sum-square 1.517 mV at slow_hot for the middle slice of `slice_row5`, linear sum 2.141 mV;
memory, kick, stack table); `design/stack_table.py` holds the stack table. Since issue 22 the
stack table holds every npn13G2 side of the slice and the receiving pair to one saturation
criterion from the VBIC card (base-collector current at 10 % of the unit's base current, at
its own collector current from the operating point) at every row, and it refuses the chosen
point: the cross pair at slow_hot in track, almost off (71 nA a unit) while the latch's swing
forward-biases its base-collector junction by 0.19-0.22 V against a limit of 0.158 V
(`python3 design/stack_table.py --write`, issue 22; a listed miss in the tests, doc/review.md
row 22.3). The studies of issue 15 ran at the starting point, kept in `design/start_sizes.json`.

The slice's configuration, `signoff/slice.toml` (run by `make check` after the primitives'),
lists `slice` and `slice_row5` with their generated schematics and no layout yet, so each row runs
on the schematic as the item ROW/schematic and the row itself stands in `signoff/pending` until
the layout is drawn; it ends in SIGNOFF OPEN. On issue 16 (`signoff run signoff/slice.toml`, no
mismatch, schematic): decide_4gsps/schematic 0 wrong decisions at tt, slow_hot and fast_cold
(on the primitives' schematics; with the extracted primitive cells it fails at slow_hot, as does
hysteresis: `signoff/pending`; `benches/decide.sp`: three `slice_row5` rows at the lowest, middle and top taps, 16 tests at 2 mV
a tap after full scale of either sign and followed by full scale of either sign, noise on; the
least level at the receiving pair's strobe 135.8 mV at fast_cold against the 125 mV valid level),
power/schematic 3.917-3.926 mW (the lone slice with its reference share), vce_decide 1.331 V at
worst, noise_match/schematic 0.97-1.01 over issue 16's runs (trnoise differs from run to run) (`benches/noise.sp`: the .noise integral of the latch's
input over 1/T to the latch's input bandwidth, 9.2-14.5 GHz, against a transient with an
input-referred trnoise source sized from it) and vce_noise 1.198 V at worst. The kick, ac and
meta benches are not built yet.

The offset and hyst benches (issue 17) search the middle slice of `slice_row5` on the middle tap
by clocked decisions (the sign of QP - QN at the strobe, the receiving stage on QP/QN), each test
right after one full-scale sample, with one search (`benches/lib/trip_search.inc`): from a start,
steps outward doubling from the first until a decision of the other sign brackets the trip, then
bisection to the bracket, never past the tap +-32 mV; `measure/trip.py` replays the search from
the run's records and checks every test's input level, clock and decision in the raw file.
`benches/offset.sp` starts at the DC trip in track mode (from two DC points at the tap, or a sweep
from it where the trip lies past 4 mV) and holds every test of a run in one
transient from one operating point at the tap, in the pattern full scale high, test, full scale
low, test: two trips, approached from above and from below and averaged (vos_mv); the bracket is
0.5 mV in a mismatch sample and 0.05 mV without (doc/design_review.rst case 3; a probe pair of
npn13G2 in the deck tells the two runs apart). `benches/hyst.sp` makes every test its own
transient from its own operating point (a neutral start, design review M4): the trips after one
full-scale sample of each sign, from the tap, bisected to 0.05 mV (hyst_mv, their difference), and
the same two from an operating point at full scale, a long dwell (the project's stretch row
`thermal_tail`, the larger shift). On the schematic (the slice's `signoff run` in issue 17's CI run
pinned to 2 cores, `taskset -c 0,1 bash .ci/run` on a clean clone of 5302d64): offset_sigma/schematic
1.136 / 1.564 / 0.919 mV at tt / slow_hot / fast_cold, 40 seeds each, against the sizing's budget
root-sum-square 1.086 / 1.517 / 0.838 mV (measured over budget 1.05 / 1.03 / 1.10, within the 11 %
scatter of a 40-sample sigma); offset_systematic/schematic +0.124 / +0.118 / +0.078 mV;
hysteresis/schematic 0.25 / 0.30 / 0.05 mV; thermal_tail 1.20 / 1.00 / 1.15 mV; vce_offset 1.327 V
and vce_hysteresis 1.328 V at worst. The two faults planted in the size table (`tests/faults/`)
are caught in the same run: `preamp_emitters_halved` (the VREF side's units 10 -> 5) moves
offset_systematic to -19.85 / -26.56 / -15.27 mV (VT ln 2 is 17.9 / 23.9 / 13.4 mV), and
`latch_tail_halved` (0.25 mA) leaves every decide decision under the 125 mV valid level (99 of 99
wrong a corner). That CI run took 3394 s; pytest 1040 s of it beside the sign-off, the slice's
spec 2296 s and its faults 798 s: within the 60 minutes, by little (doc/review.md, F9). Issue
22's CI run pinned to 2 cores (`taskset -c 6,7 bash .ci/run` on a clean clone of f5d1123) took
3213 s, pytest 707 s of it (doc/review.md, row 22.7); the slice's spec passed 11 of its 25 items,
the rest standing in `signoff/pending`.

Why the stage (from `study/kickback.md` and `study/memory.md`, stand-in of `study/standin.py`,
schematic): without it the clock edge's common-mode step on OP/ON reaches VREF through the input
pair's base-collector capacitance, 0.082-0.086 mV per ohm of tap resistance; with it 0.0099-0.0107
mV per ohm (1 and 3 units within about 10 % of 2), and at the lower range the input pair's VCE
stays under 1.5 V (without the stage the off input device reads 1.91 V). The memory rows are
unchanged by it at equal sizes. What the stage leaves of the kick comes mostly through the tail
mirror's gate line that the preamp shares with the latch; the kickback study measures a gate
filter on the preamp's tail leg as a lever, not yet in the point.

### Studies

Four studies feed the slice's sizing; each report names its run and says what it did not run.
`make study` remakes the reports from their recorded runs (not part of `make check`; their tests
are).

- `study/offset_budget.md` (`python3 study/offset_budget.py`): the slice's input-referred offset
  from the kit's mismatch cards, contributor by contributor, as a root-sum-square beside the
  thesis's linear sum, with and without averaging, for 2 to 8 units a side at the three corners.
  At slow_hot, the budget's corner, with the plan's currents and every pair at N units a side,
  the middle slice of `slice_row5` reads 2.10 mV (N = 4) and 1.44 mV (N = 8) against the plan's
  1.6 mV; the preamp gain is 2.38 there (2.89 at tt). It agrees with 40 seeds of the stand-in
  in track mode (`study/slice_track.py`) within two standard errors of a 40-sample sigma at each
  corner (slow_hot: preamp 2.67 mV against 2.80, latch 2.90 against 3.34).
- `study/averaging.md` (`python3 study/averaging.py`): offset reduction and gain loss against
  R0/R1 and the number of coupled preamps (a network model held to ngspice within 0.4 %), the
  choice R0/R1 = 1, the bank's end termination (Pan's cross connection with R_comp 248 ohm, set
  by the thesis's appendix D method) with 2 dummies a side, the open-link shift of `slice_row5`
  (-7.7 to -8.0 mV on one polarity), and the ladder's segment against the kick row, chosen from
  the bank's middle-tap kick (every slice kicks on the same edge): 0.935 ohm segments, a 34.2 mA
  ladder, more than the bank's slices draw (`signoff/pending`, row `slice:spec:kickback`).
- `study/kickback.md` (`python3 study/kickback.py`; `--record` reruns): the kick at the tap against
  tap resistance (8 to 512 ohm) with and without the common-base stage (0 to 3 units), its
  mechanism measured (OP/ON's and the stage emitters' motion, the current into VREF) and held to
  a calculation from the card (base-collector capacitance times the measured rate times R_tap,
  ratio 0.95),
  the input feedthrough beside it, the bank's middle tap from the transfer resistances held to a
  19-slice ngspice run (within 6 %), and the gate-filter lever.
- `study/memory.md` (`python3 study/memory.py`; `--record` reruns): what a full-scale sample
  leaves behind, electrical recovery and the npn13G2 self-heating tail, at three corners and
  three taps for ten points (units, tails, R0, RL, with and without the stage), under the
  specification's pattern from an operating point at the tap, 25 ns of it, and after a long dwell
  (`thermal_tail`, held to a hand calculation from the card's rth within 7 %). The point of
  `design/slice_sizes.json` fails the 0.5 mV decisions electrically; 8/3/2/2 units at 0.8 / 0.5
  mA (R0 300, RL 400 ohm) passes every in-pattern and 25 ns case but 3 of 18 decisions followed
  by full scale of their own sign, where the next sample's swing reaches the regenerating latch.

### Using a primitive

    cd <project root>
    magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
    % lappend auto_path lib; package require peaklatch
    % pl::diffpair -units 8 -nx 1 -pattern abab      ;# writes build/layout/ and build/gds/pl_diffpair_n8_nx1.*
    % pl::guardring -box {0 0 60 15} -width 0.5

    % pl::rload -w 1 -l 5.86 -units 4 -pattern abab  ;# pl_rload_w1p00_l5p86_u4: 400 ohm a side
    % pl::rseg -w 2 -l 0.5                          ;# pl_rseg_w2p00_l0p50: 100 ohm; abut copies one pitch apart

    % pl::tailmirror -w 10 -l 1.5 -ref 1 -legs {8 12 3 3}  ;# pl_tailmirror_w10p00_l1p50_r1_8_12_3_3
    % pl::follower -units 1 -nx 1                   ;# pl_follower_u1_nx1
    % pl::follower -units 2 -collector C            ;# pl_follower_u2_nx1_cb: the preamp's common-base stage
    % pl::clockpair -units 2 -nx 1 -signal 1        ;# pl_clockpair_n2_nx1_sig

`pl::diffpair` ports, in order: `C1 C2 B1 B2 E VSS` (A devices on C1/B1, B devices on C2/B2,
emitters common); `pl::guardring`: `VSS`; `pl::rload`: `A B TOP VSS` (TOP the common supply
end; each side `units` equal rppd segments in parallel, a dummy segment at each end);
`pl::rseg`: `A B VSS` (A left, B right; segments placed one cell width apart share their heads'
Metal1 and their substrate tie, so a chain needs no wiring); `pl::tailmirror`: `IREF OUT1 .. OUTk
VSS` (IREF the diode-connected reference, the gate of every leg; units of two fingers sharing a
drain in one row, a dummy unit at each end; every leg's centroid at the row's centre, with dummy
units inside the row where the odd counts need them, `pl::mirror_order`'s header);
`pl::follower`: `B E VDD VSS` (collector on VDD), or `B E C VSS` with `-collector C` (name tag
`_cb`; in the slice's common-base stage B goes to VDD and C to OP or ON);
`pl::clockpair`: `CK CKB CA CB E VSS`, and `SIG`
with `-signal 1` (a `pl::diffpair` cell placed whole, CK on its A side's bases, CKB on its B
side's; CK and CKB run the cell's full width between VSS shields on Metal3 under a VSS Metal4
plane).

Every parameter that changes a cell's drawing is in its name: the base name carries the sizes
and the pattern, and a bus width, bus spacing, shield width or bar height other than the
procedure's default adds a tag (`_bw<w>`, `_bs<s>`, `_sw<w>`, `_bar<h>`; for example
`pl::clockpair -units 1 -bus_s 1.27` draws `pl_clockpair_n1_nx1_bs1p27` around
`pl_diffpair_n1_nx1_bs1p27`), so two different drawings never write the same files. Such lengths
must lie on the 5 nm grid.

Sizes the kit cannot draw or model are refused with a one-line error naming the rule: rppd w or
l under 0.5 um (Rppd.a, Rppd.e), or off a 10 nm step; a segment count under 1; abba pairs and
loads whose units are not a multiple of 4 (the common-centroid pattern A B B A | B A A B, each
half the other's mirror image with A and B exchanged, needs it); an npn13G2 Nx outside the kit's
PCell range 1..10, in every procedure that takes `-nx` (one shared check); an sg13_hv_nmos with
l under 0.45 um (Gat.a3), w under 0.15 um (Act.a) or off a 10 nm step; mirror legs that are not
whole numbers of units, or an odd number of fingers a unit; a mirror with two or more legs of one
unit (only one unit can sit on the row's centre, so such legs cannot share its centroid).
`pl::diffpair` (and `pl::follower`) takes le = 0.9 um only: the kit's npn13G2 card scales with Nx
alone (le is not a model parameter) and its PCell draws a broken device at le = 0.5 um, so every
other le is refused.
