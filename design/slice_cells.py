"""The slice's schematics, generated from its point: cells/slice.spice and cells/slice_row5.spice
(architecture 3.1, 3.1.1; design review F2). Every device is in a primitive's subcircuit: the
generator only instantiates committed primitive cells (cells/pl_*.spice) and fails when a size
needs one that is not committed, so that the primitive is added by parameters and signed off in
signoff/primitives.toml first.

`.subckt slice VIN VREF CK CKB QP QN AVLP AVLN AVRP AVRN IBIAS VDD VSS`:
  preamp      npn13G2 pair, VIN side to CN (ON through the stage), VREF side to CP (OP): OP rises
              when VIN > VREF; emitters on EP, the mirror's first leg
  stage       common-base npn13G2 a side, bases on VDD, emitters CN / CP, collectors ON / OP
  R0          rppd load pair from VDD to OP / ON
  averaging   R1/2 from OP to AVLP and to AVRP, from ON to AVLN and to AVRN: abutted slices join
              AVR* of one to AVL* of the next, so the chain is R1 between neighbours
  latch       track pair (bases OP / ON; OP's device pulls LN down, so LP follows OP), cross pair,
              RL load pair from VDD to LP / LN, clock pair (CK steers the tail to the track pair's
              emitters CA, CKB to the cross pair's CB; its SIG wire on VSS, one more shield)
  followers   LP -> QP, LN -> QN, sinks from the mirror's third and fourth legs
  mirror      sg13_hv_nmos, reference on IBIAS (a current into the slice from VDD, supplied by the
              bench or the bank), legs: preamp tail, latch tail, two follower sinks
Track mode: CK high. A decision: QP - QN > 0 when VIN > VREF at the sampling edge (CK's fall).

`.subckt slice_row5 VIN VREF1 .. VREF5 CK CKB QP1 QN1 .. QP5 QN5 AVLP AVLN AVRP AVRN IBIAS1 ..
IBIAS5 VDD VSS`: five slices abutted, slice k on tap VREFk, each on its own IBIASk; the chain's
outer ends are the row's AVL* (slice 1) and AVR* (slice 5) ports, left open by the benches
(the averaging study's row5: outer ends open). The middle slice is slice 3 (instance x3).

The preamp's pair: pl_diffpair_n<N>_nx1 has N units a side. A pair with unequal sides (units.preamp
on the VIN side, C1/B1; units.preamp_vref on the VREF side, C2/B2) is pl_diffpair_n<A>_n<B>_nx1:
a name of the same family that says both counts in port order, so that it reads neither as an
equal pair nor as one side's count alone. It is a primitive of its own (other devices, another
order), so it too must be committed before the generator uses it. None is committed to cells/;
the planted fault preamp_emitters_halved adds pl_diffpair_n10_n5_nx1 in its patch.

The generated files from the point as it stands in design/slice_sizes.json:

    python3 design/slice_cells.py --write   writes cells/slice.spice, cells/slice_row5.spice and
                                            benches/lib/slice_levels.inc from the JSON
    python3 design/slice_cells.py --check   fails if any of the three differs from it

design/size_slice.py --write writes the JSON from its chosen point, and only for a point with
records; this entry writes whatever the JSON holds, so that a planted fault which edits the size
table (tests/faults/*.patch, applied to a copy of the project) rebuilds the slice from it. Both
use the same text functions (slice_text, row5_text, slice_point.levels_inc). For the point that
size_slice.py chose, the files it writes are byte for byte the ones this entry writes, and both
name this entry's command, the one that makes them from the JSON.
"""
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from measure import slice_point  # noqa: E402

CELLS = ROOT / "cells"
COMMAND = "python3 design/slice_cells.py --write"
SOURCE = "design/slice_sizes.json"
# the three generated files, relative to the project's root
SLICE_FILE = Path("cells") / "slice.spice"
ROW_FILE = Path("cells") / "slice_row5.spice"
LEVELS_FILE = Path("benches") / "lib" / "slice_levels.inc"
PORTS = "VIN VREF CK CKB QP QN AVLP AVLN AVRP AVRN IBIAS VDD VSS"
ROW = 5
MIDDLE = 3

# committed rppd cells by their resistance at tt (ohm), each drawn by pl::rload / pl::rseg and
# checked by extraction in the primitives' run: the load pairs (a side) and the chain's half
# segment
LOAD_CELLS = {300.0: "pl_rload_w1p00_l4p33_u4", 400.0: "pl_rload_w1p00_l5p86_u4"}
HALF_SEGMENT_CELLS = {100.0: "pl_rseg_w2p00_l0p50", 150.0: "pl_rseg_w2p00_l0p89"}


def _committed(name, cells=CELLS):
    if not (Path(cells) / f"{name}.spice").is_file():
        raise ValueError(f"the primitive {name} is not committed (cells/{name}.spice): add it by "
                         "parameters and sign it off in signoff/primitives.toml first")
    return name


def _by_value(table, value, what, cells=CELLS):
    for v, name in table.items():
        if abs(v - value) <= 1e-9 * v:
            return _committed(name, cells)
    raise ValueError(f"no committed {what} cell of {value:g} ohm (known: "
                     + ", ".join(f"{v:g}" for v in table) + ")")


def mirror_units(p):
    """The tail mirror's legs in reference units: (preamp, latch, sink, sink); fails unless each
    current is a whole number of reference currents."""
    c = p["currents_a"]
    out = []
    for key in ("preamp_tail", "latch_tail", "follower_sink", "follower_sink"):
        k = c[key] / c["ref"]
        if abs(k - round(k)) > 1e-6 or round(k) < 1:
            raise ValueError(f"currents_a.{key} = {c[key]:g} A is not a whole number of the "
                             f"reference's {c['ref']:g} A")
        out.append(int(round(k)))
    return tuple(out)


def pair_name(a, b):
    """The npn13G2 pair with a units on its first side (C1/B1) and b on its second (C2/B2):
    pl_diffpair_n<a>_nx1 when a == b, else pl_diffpair_n<a>_n<b>_nx1."""
    if a == b:
        return f"pl_diffpair_n{a}_nx1"
    return f"pl_diffpair_n{a}_n{b}_nx1"


def cell_names(p, cells=CELLS):
    """{part: primitive cell name} for the point p (measure/slice_point.py's dict); every name
    must have its schematic in `cells` (the project's cells/ folder)."""
    u, r = p["units"], p["loads_ohm"]
    names = {
        "pre": pair_name(u["preamp"], u["preamp_vref"]),
        "cb": f"pl_follower_u{u['stage']}_nx1_cb",
        "trk": f"pl_diffpair_n{u['track']}_nx1",
        "crs": f"pl_diffpair_n{u['cross']}_nx1",
        "clk": f"pl_clockpair_n{u['clock']}_nx1_sig",
        "fol": f"pl_follower_u{u['follower']}_nx1",
        "mir": "pl_tailmirror_w10p00_l1p50_r1_" + "_".join(str(k) for k in mirror_units(p)),
    }
    if u["stage"] == 0:
        raise ValueError("units.stage = 0: the slice has its common-base stage (architecture 3.1)")
    names = {k: _committed(v, cells) for k, v in names.items()}
    names["r0"] = _by_value(LOAD_CELLS, r["r0"], "R0 load", cells)
    names["rl"] = _by_value(LOAD_CELLS, r["rl"], "RL load", cells)
    names["r1h"] = _by_value(HALF_SEGMENT_CELLS, r["r1_half"], "half segment", cells)
    return names


def _header(command, source):
    return (f"* Generated by `{command}` from {source}, the point that\n"
            f"* design/size_slice.py chooses and writes; never edit this file or the JSON.\n")


def slice_text(p, command, source=SOURCE, cells=CELLS):
    """The text of cells/slice.spice for the point p, from the primitives in `cells`."""
    n = cell_names(p, cells)
    u, c, r = p["units"], p["currents_a"], p["loads_ohm"]
    legs = mirror_units(p)
    if u["preamp"] == u["preamp_vref"]:
        pre = f"{u['preamp']} units a side"
    else:
        pre = f"{u['preamp']} units VIN side, {u['preamp_vref']} VREF side"
    return f"""* slice: the comparator slice (architecture 3.1): HBT preamp with its common-base stage, the
* averaging chain's half segments, ECL master latch driven straight from OP/ON, emitter followers,
* the tail mirror. Built only from primitive cells.
{_header(command, source)}* Sizes: preamp {pre}, stage {u['stage']}, track {u['track']}, cross {u['cross']}, clock {u['clock']},
* followers {u['follower']}; mirror reference {c['ref'] * 1e6:g} uA on IBIAS, legs {legs[0]}/{legs[1]}/{legs[2]}/{legs[3]} units: preamp tail
* {c['preamp_tail'] * 1e3:g} mA, latch tail {c['latch_tail'] * 1e3:g} mA, follower sinks {c['follower_sink'] * 1e3:g} mA; R0 {r['r0']:g} ohm, RL {r['rl']:g} ohm,
* R1/2 {r['r1_half']:g} ohm (at tt).
* Ports: {PORTS}
.subckt slice {PORTS}
* tail mirror: legs OUT1 preamp tail (EP), OUT2 latch tail (ETL), OUT3/OUT4 follower sinks
Xmir IBIAS EP ETL QP QN VSS {n['mir']}
* preamp: C1 (VIN side) toward ON, C2 (VREF side) toward OP, so OP rises when VIN > VREF
Xpre CN CP VIN VREF EP VSS {n['pre']}
* common-base stage: bases on VDD, emitters on the input pair's collectors (kickback, 3.1.2)
Xcbn VDD CN ON VSS {n['cb']}
Xcbp VDD CP OP VSS {n['cb']}
Xr0 OP ON VDD VSS {n['r0']}
* averaging chain: R1/2 to each side on each polarity; abutment joins AVR* to the next AVL*
Xavlp OP AVLP VSS {n['r1h']}
Xavrp OP AVRP VSS {n['r1h']}
Xavln ON AVLN VSS {n['r1h']}
Xavrn ON AVRN VSS {n['r1h']}
* master latch: track pair driven straight from OP/ON (design review F1); B1 = OP pulls LN down
Xtrk LN LP OP ON CA VSS {n['trk']}
Xrl LP LN VDD VSS {n['rl']}
* cross pair: LP's device has its base on LN, LN's on LP
Xcrs LP LN LN LP CB VSS {n['crs']}
* clock pair: CK steers the latch tail to the track pair (CA), CKB to the cross pair (CB); its SIG
* wire is one more ground shield here
Xclk CK CKB CA CB ETL VSS VSS {n['clk']}
* output followers
Xfp LP QP VDD VSS {n['fol']}
Xfn LN QN VDD VSS {n['fol']}
.ends slice
"""


def row5_text(command, source=SOURCE):
    """The text of cells/slice_row5.spice (five slices abutted)."""
    vrefs = " ".join(f"VREF{k}" for k in range(1, ROW + 1))
    qs = " ".join(f"QP{k} QN{k}" for k in range(1, ROW + 1))
    ib = " ".join(f"IBIAS{k}" for k in range(1, ROW + 1))
    ports = f"VIN {vrefs} CK CKB {qs} AVLP AVLN AVRP AVRN {ib} VDD VSS"
    lines = []
    for k in range(1, ROW + 1):
        left = "AVLP AVLN" if k == 1 else f"AP{k - 1} AN{k - 1}"
        right = "AVRP AVRN" if k == ROW else f"AP{k} AN{k}"
        lines.append(f"X{k} VIN VREF{k} CK CKB QP{k} QN{k} {left} {right} IBIAS{k} VDD VSS slice")
    body = "\n".join(lines)
    return f"""* slice_row5: five slices abutted (design review F2: the benches measure the middle slice, x3, of
* this row, so that one link of the chain can be opened between it and its right neighbour). Slice
* k sits on tap VREFk and its own reference input IBIASk; neighbours share the chain's nodes
* APk / ANk (R1 between their OP and ON); the outer ends are the row's AVL* and AVR* ports.
{_header(command, source)}* Ports: {ports}
.subckt slice_row5 {ports}
{body}
.ends slice_row5
"""


def outputs(root=ROOT):
    """{path: text} of the three generated files for the point in root/design/slice_sizes.json
    as it stands, from the primitives committed in root/cells. Fails (FileNotFoundError,
    ValueError) on a missing or garbled JSON and on a size whose primitive is not committed,
    before anything is written."""
    root = Path(root)
    p = slice_point.load(root / SOURCE)
    command = COMMAND
    return {
        root / SLICE_FILE: slice_text(p, command, cells=root / "cells"),
        root / ROW_FILE: row5_text(command),
        root / LEVELS_FILE: slice_point.levels_inc(p, SOURCE, command),
    }


def write(root=ROOT):
    """Write the three generated files under root; returns their paths."""
    texts = outputs(root)
    for path, text in texts.items():
        path.write_text(text)
    return list(texts)


def stale(root=ROOT):
    """The generated files under root (relative paths) that differ from the JSON's point."""
    root = Path(root)
    return [str(path.relative_to(root)) for path, text in outputs(root).items()
            if not path.is_file() or path.read_text() != text]


def main(argv, root=ROOT):
    if argv not in (["--write"], ["--check"]):
        sys.exit("usage: python3 design/slice_cells.py --write | --check")
    try:
        if argv == ["--write"]:
            for path in write(root):
                print(f"wrote {path.relative_to(root)}")
        else:
            old = stale(root)
            if old:
                sys.exit(f"stale generated files: {', '.join(old)}; run `{COMMAND}`")
    except (FileNotFoundError, ValueError) as err:
        sys.exit(f"slice_cells: {err}")


if __name__ == "__main__":
    main(sys.argv[1:])
