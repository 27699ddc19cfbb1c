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
| `lib/peaklatch/` | the Tcl package (`package require peaklatch`): `pl::diffpair`, `pl::guardring`, `pl::rload`, `pl::rseg`, the device layer (`pl::npn`, `pl::rppd`) |
| `lib/pcell/` | `npn13g2.py`: writes the kit's npn13G2 PCell to GDS under `klayout -zz -r`; `rppd_gds.py`: adds EXTBlock to the rppd that Magic's generator drew |
| `rules/` | the project's own KLayout rule deck `guardring.drc` (the substrate guard ring: `klayout -b -r rules/guardring.drc -rd gds=FILE`; `make guardring` runs it on every cell with a ring, and `make check` does too), with its tests in `tests/` |
| `layout/` | one Magic script per signed-off cell, calling the primitives |
| `cells/` | the schematics, one SPICE `.subckt` per cell, written apart from the layout |
| `benches/` | ngspice decks named as in the specification (`pair.sp`, `rload.sp`, `rseg.sp`) |
| `measure/` | Python support for benches: `vce.py`, the VCE meter |
| `signoff/` | the configurations, the locked limits' copies, `pending` |
| `study/` | studies and review runs, with short reports |
| `doc/` | `review.md` (each design-review finding and what covers it), `design_review.rst` (second review) |
| `tests/` | pytest for the project's own code; `tests/cases/` own inputs |

Cells built so far, each with DRC, LVS and extraction in `signoff/primitives.toml`:
`pl_diffpair_n4_nx1`, `pl_diffpair_n8_nx1` (npn13G2 pairs, 4 and 8 unit devices a side,
interdigitated, a dummy at each end), `pl_diffpair_n4_nx1_abba` (common-centroid pattern),
`pl_diffpair_n2_nx2` (two emitters a device), `pl_guardring_diffpair_n4_nx1` (the substrate
guard ring around the 4-unit pair), the rppd load pairs `pl_rload_w1p00_l5p86_u4` (the preamp
load R0, 400 ohm a side, abab) and `pl_rload_w1p00_l7p42_u4_abba` (the latch load RL, 500 ohm a
side, common-centroid), the segments `pl_rseg_w2p00_l0p50` (the averaging chain's half segment,
100 ohm) and `pl_rseg_w4p00_l0p50` (a ladder segment, 50 ohm), and
`pl_rseg_chain4_w2p00_l0p50` (four chain segments joined by abutment alone). The rppd cells are
extracted with wire resistance (`parasitics = "rc"`); the npn13G2 cells with capacitance only.

Figures of the primitives run in `make check` (`signoff run signoff/primitives.toml`, report
`build/signoff/primitives/report.json`) on the issue that added the rppd cells: load_cap_balance
0.22 % and the latch load's own row 0.19 % at worst over the three corners; at tt after
extraction R0 400.1 ohm, RL 500.3 ohm, the chain segment 100.2 ohm, the ladder segment 50.6 ohm,
the four-segment chain 400.6 ohm; load_mismatch_sigma 0.53 % (R0) and 0.50 % (RL), 40 samples at
tt, against 0.51 % and 0.46 % from the kit's mismatch card.

### Using a primitive

    cd <project root>
    magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
    % lappend auto_path lib; package require peaklatch
    % pl::diffpair -units 8 -nx 1 -pattern abab      ;# writes build/layout/ and build/gds/pl_diffpair_n8_nx1.*
    % pl::guardring -box {0 0 60 15} -width 0.5

    % pl::rload -w 1 -l 5.86 -units 4 -pattern abab  ;# pl_rload_w1p00_l5p86_u4: 400 ohm a side
    % pl::rseg -w 2 -l 0.5                          ;# pl_rseg_w2p00_l0p50: 100 ohm; abut copies one pitch apart

`pl::diffpair` ports, in order: `C1 C2 B1 B2 E VSS` (A devices on C1/B1, B devices on C2/B2,
emitters common); `pl::guardring`: `VSS`; `pl::rload`: `A B TOP VSS` (TOP the common supply
end; each side `units` equal rppd segments in parallel, a dummy segment at each end);
`pl::rseg`: `A B VSS` (A left, B right; segments placed one cell width apart share their heads'
Metal1 and their substrate tie, so a chain needs no wiring).

Sizes the kit cannot draw or model are refused with a one-line error naming the rule: rppd w or
l under 0.5 um (Rppd.a, Rppd.e), or off a 10 nm step; a segment count under 1; abba loads whose
units are not a multiple of 4. `pl::diffpair` takes le = 0.9 um only: the kit's npn13G2 card
scales with Nx alone (le is not a model parameter) and its PCell draws a broken device at
le = 0.5 um, so every other le is refused.
