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
| `lib/peaklatch/` | the Tcl package (`package require peaklatch`): `pl::diffpair`, `pl::guardring`, the npn13G2 device layer |
| `lib/pcell/` | `npn13g2.py`: writes the kit's npn13G2 PCell to GDS under `klayout -zz -r` |
| `layout/` | one Magic script per signed-off cell, calling the primitives |
| `cells/` | the schematics, one SPICE `.subckt` per cell, written apart from the layout |
| `benches/` | ngspice decks named as in the specification (`pair.sp`) |
| `measure/` | Python support for benches: `vce.py`, the VCE meter |
| `signoff/` | the configurations, the locked limits' copies, `pending` |
| `study/` | studies and review runs, with short reports |
| `doc/` | `review.md` (each design-review finding and what covers it), `design_review.rst` (second review) |
| `tests/` | pytest for the project's own code; `tests/cases/` own inputs |

Cells built so far, each with DRC, LVS and extraction in `signoff/primitives.toml`:
`pl_diffpair_n4_nx1`, `pl_diffpair_n8_nx1` (npn13G2 pairs, 4 and 8 unit devices a side,
interdigitated, a dummy at each end), `pl_diffpair_n4_nx1_abba` (common-centroid pattern),
`pl_diffpair_n2_nx2` (two emitters a device) and `pl_guardring_diffpair_n4_nx1` (the substrate
guard ring around the 4-unit pair).

### Using a primitive

    cd <project root>
    magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
    % lappend auto_path lib; package require peaklatch
    % pl::diffpair -units 8 -nx 1 -pattern abab      ;# writes build/layout/ and build/gds/pl_diffpair_n8_nx1.*
    % pl::guardring -box {0 0 60 15} -width 0.5

`pl::diffpair` ports, in order: `C1 C2 B1 B2 E VSS` (A devices on C1/B1, B devices on C2/B2,
emitters common); `pl::guardring`: `VSS`.
