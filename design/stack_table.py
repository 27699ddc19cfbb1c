"""The slice's stack table (architecture 3.1 "Stack table"; design review F1, F11, K1, K2; issue 16
item 2): every node voltage of the slice and every device's VCE or VDS at each corner, at a
full-scale input of each sign and at the trip point, on the lowest, middle and top taps, with the
decide bench's receiving pair on QP/QN; and the largest VCE of a short clocked run from the
operating point, each clock phase first. Sizes that break a limit are refused, naming the entry.

    python3 design/stack_table.py            runs the table at the committed point
                                             (design/slice_sizes.json), prints it; exit 1 on a
                                             refusal
    python3 design/stack_table.py --write    the same, and writes design/stack_table.csv
    python3 design/stack_table.py --check    reruns it and compares it with the committed table
                                             (within TOLERANCE_V); exit 1 on a difference
    python3 design/stack_table.py --show     prints the committed table (no run)
    (--jobs N runs N ngspice runs side by side; prefix the command with `taskset -c LIST`)

design/size_slice.py calls, for its point p (measure/slice_point.py's checked dict):
    rows = stack_table.build(p)          the table (list of dicts, one per entry)
    print(stack_table.text(rows))        the table, each npn13G2 side's least saturation margin,
                                         the tightest entry per corner, the hand check
    stack_table.refuse(rows)             raises Refused naming every entry past a limit
    stack_table.write(rows)              writes design/stack_table.csv

The runs (one ngspice run a corner for the operating points, one a corner and clock phase for the
clocked runs; one thread each, folders under build/stack_table/):
- the slice is cells/slice.spice as slice_cells.slice_text(p) writes it, with its primitive cells,
  VSS on ground, its chain ends joined (AVLP to AVRP, AVLN to AVRN: open ends float); IBIAS takes
  the point's reference current from VDD; VIN and VREF are ideal sources; the receiving pair of
  study/standin.py's receiver() (one npn13G2 pair at its ideal tail, loads on their own rail,
  the wire capacitance) sits on QP/QN (design review K1);
- `.option gmin=1e-15` as benches/clockpair.sp sets it: the off side's stage emitter floats
  (architecture 3.1: it moves 65-137 mV between gmin 1e-12 and 1e-15); at the point of issue 16,
  VREF on the top tap and VIN at vin_lo, ngspice's default 1e-12 put it 32 mV lower at tt and
  117 mV lower at fast_cold (tests/test_stack_table.py runs fast_cold at 1e-12).
  study/standin.py's nodesets at the middle tap start Newton's method for every case (without
  nodesets ngspice's op failed on the lone slice); at that point each case's operating point
  taken alone, with the nodeset at its own input, agreed with the run's within 0.1 mV on every
  node (a one-off check at the three corners, not kept);
- operating points: the clock held in track (CK at ck_hi, CKB at ck_lo), VREF on each of the
  lowest, middle and top taps, VIN at vin_lo, at VREF (the trip) and at vin_hi, each saving every
  node and every npn13G2 unit's collector current (@q.<unit>.qnpn13g2[ic]); then a dc sweep of
  VIN over VREF +- SWEEP_V on each tap, whose QP - QN zero gives the trip. With no mismatch the
  slice is symmetric, so the trip sits at VREF (the 'trip' rows read the distance), and the
  table's trip entries are taken at VIN = VREF. The distance does not matter at 30 mV: at the
  point of issue 16 the sweeps' slope of QP - QN at the trip is 9.5-19.6 V/V over the corners, so
  even the specification's 1 mV of offset_systematic would move QP and QN by about 10 mV each;
- clocked runs (K2): from the operating point, 1 ns of the 4 GHz clock at ck_hi / ck_lo, 50 %
  duty, 25 ps edges, CK starting high (track first) or low (hold first, the operating point in
  hold), VIN at the trip, vin_hi and vin_lo on the middle tap; the largest VCE of each device over
  the run from its first point (the operating point) is read with measure/vce.py's parse_netlist,
  read_raw and vce_max.

Entries (one row each): kind 'node' (every net of the slice and of the bench around it, V), 'vce'
(each npn13G2 side: the units of a side share collector and emitter; dummies with every terminal
on VSS left out), 'vds' (each mirror leg and the reference), 'vbc' (each npn13G2 side's base to
collector, the saturation criterion below; the row also holds its unit's collector current,
ic_a), 'vce_ckhi' / 'vce_cklo' (largest VCE over a clocked run, CK starting high / low), 'trip'
(trip - VREF). Limits (a row is refused when its margin is negative; a value on the limit passes):
- VCE (static and clocked) at most the specification's vce_* rows' limit (signoff/slice.limits.toml,
  1.5 V), every npn13G2 of the bench, the receiving pair included;
- VDS at least VDS_MIN_V = 0.3 V on every mirror leg (architecture 3.1: every mirror leg keeps
  >= 0.3 V of headroom; the mirror's legs were sized for it, row mirror_compliance_drop);
- no npn13G2 of the bench saturates (issue 22 item 3), at every operating point: each side of the
  input pair (the VIN side is forward-biased base-collector at the top of the range, the VREF side
  on the top tap), the common-base stage (bases on VDD, collectors on OP/ON: the on side is
  forward-biased by the load's drop), the track pair (its on side's base on the higher of OP/ON,
  its collector one latch swing under VDD), the cross-coupled pair, the clock pair, the followers,
  and the decide bench's receiving pair on QP/QN (the table holds it for its VCE; a saturated
  receiver would misread QP/QN, so it is held to the same criterion). Criterion (unit_limit, the
  one derivation every side uses): V(B) - V(C) at the terminals at most the forward bias at which
  the base-collector junction's currents from the kit's VBIC card (the diode's IBCI/NCI and
  IBCN/NCN terms and the reverse transport current IS/NR, each mapped to the temperature as the
  VBIC model maps them) reach SAT_FRACTION (10 %) of the unit's base current (IBEI/NEI, IBEN/NEN
  at its collector current), so that the junction takes at most a tenth of what the base carries
  and the device stays in its forward region. The collector current is each unit's own, read from
  the operating point (ngspice's @q[ic]; the least of a side's units, all equal without mismatch),
  not the point's currents over unit counts: the current of a side depends on the case (at full
  scale one side of a pair carries the whole tail and the other almost none, at the trip half
  each, on the taps' one-LSB cases in between) and on the clock (held in track, the clock pair
  sends the latch tail to the track pair and almost none to the cross pair), which no unit count
  gives. The temperature is the corner's plus the unit's self-heating at that current and a VCE of
  the VCE limit (the card's rth). Less current or a hotter junction lowers the limit; a unit that
  carries none (ic <= 0) passes only with its junction not forward-biased.

The hand check (architecture 8) at tt, VREF on the middle tap, VIN at vin_hi: the preamp's on-side
output V(ON) = VDD - I_tail x alpha^2 x R0 (R0 from study/kitcard.py's segment_ohm for the load
cell's segments in parallel; the schematic has no vias) and the tail node EP = VIN - VBE (VBE of
one input unit at I_tail / units from the VBIC card, with its emitter and base resistances);
hand_check() compares them with the table.
"""
import concurrent.futures
import math
import re
import sys
import time
import tomllib
from pathlib import Path

import numpy
from scipy import optimize

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from design import slice_cells  # noqa: E402
from measure import slice_point  # noqa: E402
from measure import vce as vce_meter  # noqa: E402
from study import kitcard, kitsim, standin  # noqa: E402

TABLE = ROOT / "design" / "stack_table.csv"
COMMAND = "python3 design/stack_table.py --write"
RUNS = ROOT / "build" / "stack_table"
FIELDS = ("corner", "case", "vref_v", "vin_v", "kind", "name", "nodes", "value_v", "limit_v",
          "margin_v", "at_ps", "ic_a")
KINDS = ("node", "vce", "vds", "vbc", "vce_ckhi", "vce_cklo", "trip")
TOLERANCE_V = 0.030          # the table against a fresh schematic .op (architecture 3.1)
VDS_MIN_V = 0.3              # mirror legs (architecture 3.1)
SAT_FRACTION = 0.1           # an npn13G2's BC junction current over its base current
GMIN = "1e-15"
SWEEP_V = 0.002              # the trip sweep: VREF +- 2 mV
SWEEP_STEP_V = 0.0001
TAPS = ("tap_lo", "tap_mid", "tap_top")
INPUTS = ("vin_lo", "trip", "vin_hi")
# clocked runs (K2): 4 GHz, 50 % duty, 25 ps edges, 1 ns from the operating point, 1 ps steps
PERIOD_S = 250e-12
EDGE_S = 25e-12
CLOCKED_S = 1e-9
STEP_S = 1e-12
CLOCKED_TAP = "tap_mid"
PHASES = {"vce_ckhi": "CK starts high (track first)", "vce_cklo": "CK starts low (hold first)"}
INST = "xs"                  # the slice's instance in the bench
RX = "s"                     # the receiving stage's copy name (study/standin.py receiver())
MOS = "sg13_hv_nmos"
# the VBIC device inside the kit's npn13G2 subcircuit (sg13g2_hbt_mod.lib: `Qnpn13G2 c b e s1 t`);
# ngspice gives a unit's collector current as @q.<unit path>.qnpn13g2[ic]
NPN_Q = "qnpn13g2"
# what each npn13G2 group of cells/slice.spice is (for the printed table only)
ROLES = {"xpre.a": "preamp, VIN side", "xpre.b": "preamp, VREF side",
         "xcbn": "stage, ON side", "xcbp": "stage, OP side",
         "xtrk.a": "track, base OP", "xtrk.b": "track, base ON",
         "xcrs.a": "cross, collector LP", "xcrs.b": "cross, collector LN",
         "xclk.a": "clock, CK side", "xclk.b": "clock, CKB side",
         "xfp": "follower to QP", "xfn": "follower to QN",
         f"xrxa_{RX}": "receiver, QP side", f"xrxb_{RX}": "receiver, QN side",
         "xmir.xmr": "mirror reference", "xmir.xm1": "preamp tail leg",
         "xmir.xm2": "latch tail leg", "xmir.xm3": "QP sink leg", "xmir.xm4": "QN sink leg"}


class Refused(Exception):
    """The point breaks a limit of the stack table; the message names every entry."""


# ---------------------------------------------------------------- limits

def vce_limit(path=kitsim.LIMITS):
    """The specification's VCE limit (V): the smallest `max` of its vce_* rows; fails if none."""
    data = tomllib.loads(Path(path).read_text())
    found = [row["max"] for row in data.get("spec", [])
             if str(row.get("name", "")).startswith("vce_") and "max" in row]
    if not found:
        raise ValueError(f"{path} has no vce_* row with a max")
    return float(min(found))


# ---------------------------------------------------------------- the kit's VBIC card

_CARD_KEYS = ("is", "nf", "nr", "ibei", "nei", "iben", "nen", "ibci", "nci", "ibcn", "ncn",
              "xis", "xii", "xin", "ea", "eaie", "eaic", "eane", "eanc", "tnf", "tnom",
              "re", "rbx", "rbi", "rth")


def corner_scales(hbt_section, path=None):
    """{vbic_*: value} of a cornerHBT.lib section (e.g. 'hbt_typ')."""
    text = (path or kitsim.MODELS / "cornerHBT.lib").read_text(errors="replace")
    found = re.search(rf"(?ims)^\.LIB\s+{re.escape(hbt_section)}\s*$(.*?)^\.ENDL", text)
    if found is None:
        raise ValueError(f"cornerHBT.lib has no section {hbt_section}")
    scales = {m.group(1): float(m.group(2)) for m in
              re.finditer(r"(?im)^\.param\s+(vbic_\w+)\s*=\s*([-+0-9.eE]+)", found.group(1))}
    if "vbic_is" not in scales:
        raise ValueError(f"section {hbt_section} sets no vbic_is")
    return scales


def npn_card(hbt_section="hbt_typ", nx=1, path=None):
    """The npn13G2 VBIC parameters the stack table uses, for one unit of Nx = nx at the corner's
    HBT section: each value of the card's model (sg13g2_hbt_mod.lib), its expressions evaluated
    with Nx, selft = 1 and the section's vbic_* scales."""
    text = (path or kitsim.MODELS / "sg13g2_hbt_mod.lib").read_text(errors="replace")
    sub = re.search(r"(?ims)^\.subckt\s+npn13G2\s(.*?)^\.ends", text)
    if sub is None:
        raise ValueError("the card has no subcircuit npn13G2")
    names = dict(corner_scales(hbt_section), Nx=nx, selft=1)
    card = {}
    for key in _CARD_KEYS:
        found = re.search(rf"(?im)^\+\s*{key}\s*=\s*('[^'\n]*'|[-+0-9.eE]+)\s*$", sub.group(1))
        if found is None:
            raise ValueError(f"the npn13G2 card has no {key}")
        expr = found.group(1).strip("'")
        if not re.fullmatch(r"[-+*/().0-9eE\s]*(?:(?:Nx|selft|vbic_\w+)[-+*/().0-9eE\s]*)*", expr):
            raise ValueError(f"the npn13G2 card's {key} = {expr!r} is not an expression of "
                             "numbers, Nx, selft and vbic_*")
        try:
            value = float(eval(expr, {"__builtins__": {}}, names))  # noqa: S307 (checked above)
        except (NameError, SyntaxError, ZeroDivisionError) as err:
            raise ValueError(f"the npn13G2 card's {key} = {expr!r}: {err}") from None
        card[key] = value
    return card


def vbic_at(card, temp_c):
    """The card's currents and emission coefficients mapped to temp_c as ngspice's VBIC maps them
    (rT = T/Tnom: IS x (rT^XIS exp(-EA (1 - rT)/Vt))^(1/NF), IBEI with XII, EAIE, NEI; IBEN with
    XIN, EANE, NEN; IBCI with XII, EAIC, NCI; IBCN with XIN, EANC, NCN; NF and NR x (1 + TNF dT)),
    and vt (V)."""
    vt = kitsim.vt(temp_c)
    t, t0 = temp_c + 273.15, card["tnom"] + 273.15
    rt, dt = t / t0, t - t0

    def mapped(i, x, ea, n):
        return i * (rt ** x * math.exp(-ea * (1 - rt) / vt)) ** (1 / n)

    c = card
    return {"vt": vt,
            "is": mapped(c["is"], c["xis"], c["ea"], c["nf"]),
            "nf": c["nf"] * (1 + c["tnf"] * dt), "nr": c["nr"] * (1 + c["tnf"] * dt),
            "ibei": mapped(c["ibei"], c["xii"], c["eaie"], c["nei"]), "nei": c["nei"],
            "iben": mapped(c["iben"], c["xin"], c["eane"], c["nen"]), "nen": c["nen"],
            "ibci": mapped(c["ibci"], c["xii"], c["eaic"], c["nci"]), "nci": c["nci"],
            "ibcn": mapped(c["ibcn"], c["xin"], c["eanc"], c["ncn"]), "ncn": c["ncn"]}


def _positive(**values):
    for name, v in values.items():
        if (isinstance(v, bool) or not isinstance(v, (int, float))
                or not (math.isfinite(v) and v > 0)):
            raise ValueError(f"{name} = {v!r} must be a number > 0")


def vbe_intrinsic(m, ic):
    """The intrinsic base-emitter voltage (V) at collector current ic (A): NF Vt ln(ic/IS + 1)
    (m from vbic_at; base-width modulation, high injection and self-heating left out)."""
    _positive(ic=ic)
    return m["nf"] * m["vt"] * math.log(ic / m["is"] + 1)


def base_current(m, ic):
    """The base current (A) at collector current ic: IBEI and IBEN at vbe_intrinsic."""
    v = vbe_intrinsic(m, ic)
    return (m["ibei"] * math.expm1(v / (m["nei"] * m["vt"]))
            + m["iben"] * math.expm1(v / (m["nen"] * m["vt"])))


def bc_current(m, vbc):
    """The forward-biased base-collector junction's currents (A) at vbc (V): the diode terms IBCI
    (NCI) and IBCN (NCN) and the reverse transport current IS (NR)."""
    vt = m["vt"]
    return (m["ibci"] * math.expm1(vbc / (m["nci"] * vt))
            + m["ibcn"] * math.expm1(vbc / (m["ncn"] * vt))
            + m["is"] * math.expm1(vbc / (m["nr"] * vt)))


def vbc_limit(m, ib, fraction=SAT_FRACTION):
    """The forward bias vbc (V) at which bc_current reaches fraction x ib."""
    _positive(ib=ib, fraction=fraction)
    target = fraction * ib
    if bc_current(m, 2.0) < target:
        raise ValueError("no forward bias under 2 V reaches the criterion")
    return optimize.brentq(lambda v: bc_current(m, v) - target, 0.0, 2.0, xtol=1e-7)


def unit_limit(card, temp_c, ic, vce_max):
    """The saturation limit (V of base-collector forward bias) of one npn13G2 unit of `card`
    (npn_card) carrying collector current ic (A) at the ambient temp_c (C): vbc_limit at the
    unit's base current at ic, with the card mapped to temp_c plus the unit's self-heating
    rth x ic x vce_max (V; the table passes its VCE limit, the most VCE it lets a unit have, so
    the heating is not underestimated). Every npn13G2 entry of the table takes its limit from
    here. At ic <= 0 the limit is 0 V: as ic falls to 0 the base current, and with it the limit,
    falls to 0, so a unit carrying no forward current passes only with its junction not
    forward-biased."""
    for name, v in (("ic", ic), ("temp_c", temp_c)):
        if isinstance(v, bool) or not isinstance(v, (int, float)) or not math.isfinite(v):
            raise ValueError(f"{name} = {v!r} must be a finite number")
    _positive(vce_max=vce_max)
    if ic <= 0:
        return 0.0
    m = vbic_at(card, temp_c + card["rth"] * ic * vce_max)
    return vbc_limit(m, base_current(m, ic))


# ---------------------------------------------------------------- the bench

def corner_of(corner, table=None):
    """The specification's corner `corner` (kitsim.corners()); fails on an unknown name."""
    table = table or kitsim.corners()
    if corner not in table:
        raise ValueError(f"unknown corner {corner!r}; known: {', '.join(table)}")
    return table[corner]


def levels(p, corner, table=None):
    """{name: V} of the bench at `corner`: vdd, ck_hi, ck_lo, vin_lo, vin_hi and the three taps."""
    vdd = corner_of(corner, table)["vdd"]
    ck_hi, ck_lo = slice_point.clock_levels(p, vdd)
    low, high = slice_point.full_scale(p)
    return {"vdd": vdd, "ck_hi": ck_hi, "ck_lo": ck_lo, "vin_lo": low, "vin_hi": high,
            "tap_lo": slice_point.tap(p, "low"), "tap_mid": slice_point.tap(p, "mid"),
            "tap_top": slice_point.tap(p, "top")}


def cases(p, corner, taps=TAPS, table=None):
    """[(case, vref, vin)]: on each tap, VIN at vin_lo, at VREF (the trip) and at vin_hi."""
    lv = levels(p, corner, table)
    out = []
    for t in taps:
        for i in INPUTS:
            out.append((f"{t}/{i}", lv[t], lv[t] if i == "trip" else lv[i]))
    return out


def cells_text(p):
    """The primitive cells of the point and the slice's subcircuit, as design/size_slice.py
    writes cells/slice.spice."""
    names = slice_cells.cell_names(p)
    return (kitsim.cells(*dict.fromkeys(names.values()))
            + slice_cells.slice_text(p, "python3 design/size_slice.py --write"))


def _clock_source(name, node, v1, v2):
    """A 50 % clock at PERIOD_S with EDGE_S edges, starting at v1: its first edge's middle half a
    period after the start."""
    return (f"{name} {node} 0 pulse({v1:.6g} {v2:.6g} {PERIOD_S / 2 - EDGE_S / 2:.6g} "
            f"{EDGE_S:.6g} {EDGE_S:.6g} {PERIOD_S / 2 - EDGE_S:.6g} {PERIOD_S:.6g})\n")


def deck(p, corner, kind="op", table=None, gmin=GMIN, trips=True):
    """The text of one run at `corner`: kind 'op' (the operating points and, with `trips`, the
    trip sweeps; its `save` line reads @CURRENTS@, which static_rows fills with every npn13G2
    unit's collector current) or 'vce_ckhi' / 'vce_cklo' (the clocked runs, CK starting high /
    low; their `save` line reads @NODES@, which clocked_rows fills with the bench's nodes).
    `gmin` is pinned (GMIN) unless a test moves it."""
    if kind not in ("op",) + tuple(PHASES):
        raise ValueError(f"kind must be 'op' or one of {tuple(PHASES)}, not {kind!r}")
    lv = levels(p, corner, table)
    mid = lv["tap_mid"]
    nodeset = standin.nodesets(lv["vdd"], mid, INST, p).replace(f"v({INST}.iref)", "v(ibias)")
    if kind == "op":
        clock = (f"* clock held in track: CK high\nvck ck 0 dc {lv['ck_hi']:.6g}\n"
                 f"vckb ckb 0 dc {lv['ck_lo']:.6g}\n")
        title = f"Peaklatch stack table: the slice's operating points at {corner}"
        # every node, and each npn13G2 unit's collector current (its saturation limit)
        control = ["save all @CURRENTS@"]
        for name, vref, vin in cases(p, corner, table=table):
            control += [f"* {name}", f"alter vvref dc = {vref:.6g}", f"alter vvin dc = {vin:.6g}",
                        "op", "write stack.raw all", "set appendwrite"]
        for t in TAPS if trips else ():
            v = lv[t]
            control += [f"* trip sweep on {t}", f"alter vvref dc = {v:.6g}",
                        f"alter vvin dc = {v:.6g}",
                        f"dc vvin {v - SWEEP_V:.6g} {v + SWEEP_V:.6g} {SWEEP_STEP_V:.6g}",
                        "write stack.raw all"]
    else:
        hi_first = kind == "vce_ckhi"
        a, b = (lv["ck_hi"], lv["ck_lo"]) if hi_first else (lv["ck_lo"], lv["ck_hi"])
        clock = (f"* 4 GHz clock, {PHASES[kind]}\n" + _clock_source("vck", "ck", a, b)
                 + _clock_source("vckb", "ckb", b, a))
        title = f"Peaklatch stack table: clocked runs at {corner}, {PHASES[kind]}"
        control = ["save @NODES@"]
        for name, vref, vin in cases(p, corner, (CLOCKED_TAP,), table):
            control += [f"* {name}", f"alter vvref dc = {vref:.6g}", f"alter vvin dc = {vin:.6g}",
                        f"tran {STEP_S:.6g} {CLOCKED_S:.6g} 0 {STEP_S:.6g}",
                        "write stack.raw", "set appendwrite"]
    c = p["currents_a"]
    return f"""{title}
{kitsim.header(corner, table=table)}{cells_text(p)}
* ---- bench (ideal sources and the receiving stage belong to the bench)
* gmin as in benches/clockpair.sp: the off side's stage emitter floats (architecture 3.1)
.option gmin={gmin}
* the slice, its chain ends joined (open ends float)
{INST} vin vref ck ckb qp_{RX} qn_{RX} avp avn avp avn ibias vdd 0 slice
vvdd vdd 0 dc {{vdd}}
* the mirror's reference current, from the VDD it counts on
iibias vdd ibias dc {c['ref']:.6g}
vvin vin 0 dc {mid:.6g}
vvref vref 0 dc {mid:.6g}
{clock}{standin.receiver(RX, p)}{standin.receiver_rail(p)}{nodeset}
.control
set num_threads=1
""" + "\n".join(control) + "\n.endc\n.end\n"


# ---------------------------------------------------------------- the bench's devices and nodes

def _leaves(path):
    """[(instance path, cell, nodes, parent cell)] of every kit device (npn13G2 and the kit's
    subcircuits) in the deck at `path`, hierarchy flattened from the top as measure/vce.py
    flattens it (whose own list keeps only each npn13G2's collector and emitter), and the set of
    the nodes of the top level's other elements (sources, resistors, capacitors)."""
    cards = vce_meter.load_cards(path)
    top, subckts, globals_ = vce_meter.parse_cards(cards)
    out = []

    def walk(insts, prefix, ports, parent):
        for inst in insts:
            nodes = []
            for n in inst.nodes:
                nodes.append("0" if n in vce_meter.GROUND else ports.get(n, n if n in globals_
                                                                          else prefix + n))
            name = inst.subckt
            if name == vce_meter.NPN or name in vce_meter.KIT_LEAVES:
                out.append((prefix + inst.name, name, nodes, parent))
            elif name in subckts:
                sub = subckts[name]
                if len(nodes) != len(sub.ports):
                    raise ValueError(f"{inst.origin}: {inst.name} has {len(nodes)} nodes, "
                                     f"{name} {len(sub.ports)} ports")
                walk(sub.instances, prefix + inst.name + ".", dict(zip(sub.ports, nodes)), name)
            else:
                raise ValueError(f"{inst.origin}: subcircuit {name} is not defined")

    walk(top, "", {}, "")
    others = set()
    for card in cards:
        words = card.text.lower().split()
        if words[0][0] in "rcvie" and len(words) >= 3:
            others.update(w for w in words[1:3] if w not in vce_meter.GROUND)
    return out, others


def _group_name(path):
    """'xs.xpre.xqa3' -> 'xpre.a', 'xs.xcbn.xq1' -> 'xcbn', 'xs.xmir.xm1' -> 'xmir.xm1',
    'xrxa_s' -> 'xrxa_s': the slice-level instance, and the side of a pair's unit."""
    parts = path.split(".")
    if parts[0] == INST:
        parts = parts[1:]
    if len(parts) == 1:
        return parts[0]
    side = re.fullmatch(r"xq([ab])\d+", parts[-1])
    if side:
        return f"{parts[0]}.{side.group(1)}"
    if re.fullmatch(r"xq\d+", parts[-1]):
        return parts[0]
    return ".".join(parts)


def devices(path):
    """The bench's entries from its deck at `path`: ({group: (c, e)} of every npn13G2 side that
    carries current, {group: (d, s)} of every mirror leg, {group: (b, c)} of the same npn13G2
    sides, {group: [unit instance path]} of their units, [node]). A group whose units do not
    share their nodes, or two groups with one name, fail."""
    leaves, others = _leaves(path)
    npn, mos, junctions, units, nodes = {}, {}, {}, {}, []

    def put(table, name, pair):
        if table.setdefault(name, pair) != pair:
            raise ValueError(f"the units of {name} do not share their nodes: {table[name]} and "
                             f"{pair}")

    for inst, cell, ns, _ in leaves:
        for n in ns:
            if n != "0" and n not in nodes:
                nodes.append(n)
        if cell == vce_meter.NPN:
            c, b, e = ns[0], ns[1], ns[2]
            if c == e:
                continue                  # a dummy: every terminal on VSS
            put(npn, _group_name(inst), (c, e))
            put(junctions, _group_name(inst), (b, c))
            units.setdefault(_group_name(inst), []).append(inst)
        elif cell == MOS:
            d, s = ns[0], ns[2]
            if d != s:
                put(mos, _group_name(inst), (d, s))
    nodes += sorted(n for n in others if n not in nodes)
    if not npn or not mos:
        raise ValueError(f"{path}: the bench has no npn13G2 or no mirror leg")
    return npn, mos, junctions, units, nodes


def current_vector(unit):
    """The name ngspice saves an npn13G2 unit's collector current under (`save` and the raw file's
    i(...) vector), from the unit's instance path ('xs.xpre.xqa1')."""
    return f"@q.{unit}.{NPN_Q}[ic]"


# ---------------------------------------------------------------- reading the runs

def _volts(plot):
    """{node: array} of a plot's node voltages (measure/vce.py's reader), real parts."""
    return {k: numpy.real(v) for k, v in vce_meter.node_voltages(plot).items()}


def _at(volts, node, what):
    if node == "0":
        return 0.0
    if node not in volts:
        raise ValueError(f"{what}: the run has no node {node}")
    return float(volts[node][0])


def trip_offset(plot, vref, qp=f"qp_{RX}", qn=f"qn_{RX}"):
    """trip - vref (V) from a dc sweep of VIN: where V(qp) - V(qn) crosses zero, by linear
    interpolation; fails if it does not cross inside the sweep."""
    volts = _volts(plot)
    vin = numpy.real(plot.vectors[plot.scale])
    d = volts[qp] - volts[qn]
    k = [i for i in range(len(d) - 1)
         if d[i] <= 0 < d[i + 1] or d[i] >= 0 > d[i + 1]]
    if len(k) != 1:
        raise ValueError(f"QP - QN crosses zero {len(k)} times in the sweep (one expected)")
    i = int(k[0])
    x = vin[i] - d[i] * (vin[i + 1] - vin[i]) / (d[i + 1] - d[i])
    return float(x - vref)


def entry(corner, case, vref, vin, kind, name, nodes, value, limit=None, rule=None):
    """One row of the table; with a limit, rule 'max' (value at most limit) or 'min' (at least)
    gives its margin (negative: past the limit)."""
    if rule not in (None, "max", "min") or (rule is None) != (limit is None):
        raise ValueError(f"a limit needs a rule 'max' or 'min' and the reverse ({limit}, {rule})")
    margin = None
    if rule == "max":
        margin = limit - value
    elif rule == "min":
        margin = value - limit
    return {"corner": corner, "case": case, "vref_v": vref, "vin_v": vin, "kind": kind,
            "name": name, "nodes": nodes, "value_v": value, "limit_v": limit,
            "margin_v": margin, "at_ps": None, "ic_a": None}


def unit_currents(plot, units):
    """[collector current (A)] of each unit (instance paths) at a plot's first point; fails on a
    unit whose current the run did not save."""
    out = []
    for u in units:
        name = f"i({current_vector(u)})"
        if name not in plot.vectors:
            raise ValueError(f"the run saved no collector current of {u} ({name})")
        out.append(float(numpy.real(plot.vectors[name][0])))
    return out


def static_rows(p, corner, folder, table=None, gmin=GMIN, trips=True):
    """The operating-point rows of one corner (one ngspice run in `folder`); with `trips` the
    trip sweeps' rows too."""
    folder = Path(folder)
    (folder / "stack.raw").unlink(missing_ok=True)
    folder.mkdir(parents=True, exist_ok=True)
    text = deck(p, corner, "op", table, gmin, trips)
    probe = folder / "probe.sp"
    probe.write_text(text.replace("$ROOT", str(ROOT)))
    npn, mos, junctions, units, nodes = devices(probe)
    saved = " ".join(current_vector(u) for g in units for u in units[g])
    kitsim.run(text.replace("@CURRENTS@", saved), folder)
    plots = vce_meter.read_raw(folder / "stack.raw")
    ops = [pl for pl in plots if pl.name.strip().lower() == "operating point"]
    sweeps = [pl for pl in plots if pl.name.strip().lower() == "dc transfer characteristic"]
    todo = cases(p, corner, table=table)
    taps = TAPS if trips else ()
    if len(ops) != len(todo) or len(sweeps) != len(taps):
        raise ValueError(f"{folder}: {len(ops)} operating points and {len(sweeps)} sweeps, "
                         f"{len(todo)} and {len(taps)} expected")
    amb = corner_of(corner, table)
    card, vmax = npn_card(amb["hbt"]), vce_limit()
    rows = []
    for (case, vref, vin), pl in zip(todo, ops):
        v = _volts(pl)
        what = f"{corner} {case}"
        for n in nodes:
            rows.append(entry(corner, case, vref, vin, "node", n, n, _at(v, n, what)))
        for g, (c, e) in npn.items():
            rows.append(entry(corner, case, vref, vin, "vce", g, f"{c} {e}",
                             _at(v, c, what) - _at(v, e, what), vmax, "max"))
        for g, (d, s) in mos.items():
            rows.append(entry(corner, case, vref, vin, "vds", g, f"{d} {s}",
                             _at(v, d, what) - _at(v, s, what), VDS_MIN_V, "min"))
        for g, (b, col) in junctions.items():
            # the least current of the side's units (equal without mismatch) gives the least limit
            ic = min(unit_currents(pl, units[g]))
            limit = unit_limit(card, amb["temp"], ic, vmax)
            row = entry(corner, case, vref, vin, "vbc", g, f"{b} {col}",
                        _at(v, b, what) - _at(v, col, what), limit, "max")
            row["ic_a"] = ic
            rows.append(row)
    lv = levels(p, corner, table)
    for t, pl in zip(taps, sweeps):
        off = trip_offset(pl, lv[t])
        rows.append(entry(corner, f"{t}/trip", lv[t], lv[t] + off, "trip", "trip - vref",
                         f"qp_{RX} qn_{RX}", off))
    return rows


def clocked_rows(p, corner, kind, folder, table=None):
    """The largest VCE of each npn13G2 side over each clocked run of one corner and phase (one
    ngspice run in `folder`), read with measure/vce.py (parse_netlist, read_raw, vce_max)."""
    folder = Path(folder)
    (folder / "stack.raw").unlink(missing_ok=True)
    folder.mkdir(parents=True, exist_ok=True)
    text = deck(p, corner, kind, table)
    probe = folder / "probe.sp"
    probe.write_text(text.replace("$ROOT", str(ROOT)))
    devs = vce_meter.parse_netlist(probe)
    npn, _, _, _, nodes = devices(probe)
    saved = " ".join(f"v({n})" for n in nodes)
    kitsim.run(text.replace("@NODES@", saved), folder)
    plots = vce_meter.read_raw(folder / "stack.raw")
    runs = [pl for pl in plots if pl.name.strip().lower() == "transient analysis"]
    todo = cases(p, corner, (CLOCKED_TAP,), table)
    if len(runs) != len(todo):
        raise ValueError(f"{folder}: {len(runs)} transient runs, {len(todo)} expected")
    groups = {}
    for path, c, e in devs:
        if c != e:
            groups.setdefault(_group_name(path), []).append((path, c, e))
    if set(groups) != set(npn):
        raise ValueError(f"{folder}: the VCE meter's devices {sorted(groups)} are not the "
                         f"table's {sorted(npn)}")
    vmax = vce_limit()
    rows = []
    for (case, vref, vin), pl in zip(todo, runs):
        for g, members in groups.items():
            value, where = vce_meter.vce_max(members, [pl])
            c, e = npn[g]
            row = entry(corner, case, vref, vin, kind, g, f"{c} {e}", value, vmax, "max")
            row["at_ps"] = where.scale_value * 1e12
            rows.append(row)
    return rows


def build(p=None, corners=None, jobs=1, folder=RUNS, clocked=True, table=None):
    """The stack table of point p (measure/slice_point.py's dict; the committed point when None)
    at `corners` (all of the specification's when None): a list of rows (dicts with FIELDS).
    Runs ngspice: one run a corner for the operating points, and with `clocked` one a corner and
    clock phase, `jobs` side by side."""
    p = slice_point.check(p) if p is not None else slice_point.load()
    table = table or kitsim.corners()
    corners = list(corners or table)
    tasks = [(c, "op") for c in corners]
    if clocked:
        tasks += [(c, k) for c in corners for k in PHASES]

    def one(task):
        c, k = task
        where = Path(folder) / c / k
        if k == "op":
            return static_rows(p, c, where, table)
        return clocked_rows(p, c, k, where, table)

    with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        parts = list(pool.map(one, tasks))
    return [r for part in parts for r in part]


# ---------------------------------------------------------------- verdicts

def refusals(rows):
    """Every row past its limit (margin < 0), as one line each naming the corner, the case, the
    entry, its value and its limit."""
    out = []
    for r in rows:
        m = r.get("margin_v")
        if m is None:
            continue
        if not (isinstance(m, (int, float)) and math.isfinite(m)):
            raise ValueError(f"{r['corner']} {r['case']} {r['kind']} {r['name']}: margin {m!r}")
        if m < 0:
            sense = "under" if r["kind"] == "vds" else "over"
            at = "" if r.get("ic_a") is None else f" at {r['ic_a']:.3g} A a unit"
            out.append(f"{r['corner']} {r['case']} {r['kind']} {r['name']} ({r['nodes']}): "
                       f"{r['value_v']:.4f} V, {sense} the limit {r['limit_v']:.4f} V{at}")
    return out


def refuse(rows):
    """Raise Refused listing every refusal of `rows`; return None when there is none."""
    found = refusals(rows)
    if found:
        raise Refused("the stack table refuses the sizes:\n  " + "\n  ".join(found))


def tightest(rows):
    """{corner: the row with the least margin} over the rows that have a limit (the first of
    equal margins)."""
    best = {}
    for r in rows:
        if r.get("margin_v") is None:
            continue
        b = best.get(r["corner"])
        if b is None or r["margin_v"] < b["margin_v"]:
            best[r["corner"]] = r
    if not best:
        raise ValueError("no row with a limit")
    return best


def least_margins(rows, kind="vbc"):
    """{name: {corner: the row of least margin}} over the rows of `kind` that have a limit, names
    and corners in the order of the rows (the first of equal margins); fails when there is
    none."""
    out = {}
    for r in rows:
        if r["kind"] != kind or r.get("margin_v") is None:
            continue
        mine = out.setdefault(r["name"], {})
        b = mine.get(r["corner"])
        if b is None or r["margin_v"] < b["margin_v"]:
            mine[r["corner"]] = r
    if not out:
        raise ValueError(f"no row of kind {kind!r} with a limit")
    return out


def least_of(per_corner):
    """The row of least margin among least_margins' rows of one name (the first of equal
    margins)."""
    found = None
    for r in per_corner.values():
        if found is None or r["margin_v"] < found["margin_v"]:
            found = r
    if found is None:
        raise ValueError("no row")
    return found


def largest(rows, kinds=tuple(PHASES)):
    """The row of the largest value among `kinds` (the clocked runs' VCE by default; the first
    of equal values); fails when there is none."""
    found = None
    for r in rows:
        if r["kind"] in kinds and (found is None or r["value_v"] > found["value_v"]):
            found = r
    if found is None:
        raise ValueError(f"no row of kind {kinds}")
    return found


def _volt(v):
    return "none" if v is None else f"{v:.4f} V"


def compare(committed, fresh, tol=TOLERANCE_V):
    """The differences between two tables: entries (corner, case, kind, name) in one only, values
    further apart than tol (V), and limits further apart than tol or present in one only (a
    saturation limit follows its unit's current). Empty when they agree."""
    def index(rows, what):
        out = {}
        for r in rows:
            key = (r["corner"], r["case"], r["kind"], r["name"])
            if key in out:
                raise ValueError(f"{what} holds {key} twice")
            out[key] = (r["value_v"], r["limit_v"])
        return out

    a, b = index(committed, "the committed table"), index(fresh, "the fresh table")
    diffs = [f"{' '.join(k)}: only in the committed table" for k in a if k not in b]
    diffs += [f"{' '.join(k)}: only in the fresh run" for k in b if k not in a]
    for k in a:
        if k not in b:
            continue
        (va, la), (vb, lb) = a[k], b[k]
        if not abs(va - vb) <= tol:
            diffs.append(f"{' '.join(k)}: committed {va:.4f} V, fresh {vb:.4f} V "
                         f"({(vb - va) * 1e3:+.1f} mV)")
        if (la is None) != (lb is None) or (la is not None and not abs(la - lb) <= tol):
            diffs.append(f"{' '.join(k)}: limit committed {_volt(la)}, fresh {_volt(lb)}")
    return diffs


# ---------------------------------------------------------------- the file

def _num(v):
    return "" if v is None else f"{v:.6f}"


def write(rows, path=TABLE, command=COMMAND, point="design/slice_sizes.json"):
    """Write the table as CSV: '#' lines (the command that made it first), the header, rows."""
    lines = [f"# Generated by `{command}` from {point}: the slice's stack table (schematic "
             f".op, gmin {GMIN}; see design/stack_table.py); edit design/slice_sizes.json and rerun the command, never this file.",
             ",".join(FIELDS)]
    for r in rows:
        lines.append(",".join([r["corner"], r["case"], _num(r["vref_v"]), _num(r["vin_v"]),
                               r["kind"], r["name"], r["nodes"], _num(r["value_v"]),
                               _num(r["limit_v"]), _num(r["margin_v"]),
                               "" if r.get("at_ps") is None else f"{r['at_ps']:.1f}",
                               "" if r.get("ic_a") is None else f"{r['ic_a']:.6e}"]))
    Path(path).write_text("\n".join(lines) + "\n")


def read(path=TABLE):
    """The rows of a table written by write(); fails on a missing file, another header, a row of
    another length, an unknown kind, a number that does not read, or a unit current (ic_a) on a
    row other than a 'vbc' one or missing on one."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"the stack table {path} is missing: run `{COMMAND}`")
    recs, notes = kitsim.read_records(path, FIELDS, "stack table")
    if not notes[0].startswith("# Generated by"):
        raise ValueError(f"{path}: its first line does not name the command that made it")
    rows = []
    for r in recs:
        if r["kind"] not in KINDS:
            raise ValueError(f"{path} row {r['_row']}: unknown kind {r['kind']!r}")
        out = {k: r[k] for k in ("corner", "case", "kind", "name", "nodes")}
        for k in ("vref_v", "vin_v", "value_v", "limit_v", "margin_v", "at_ps", "ic_a"):
            text = r[k].strip()
            if text == "" and k in ("limit_v", "margin_v", "at_ps", "ic_a"):
                out[k] = None
                continue
            try:
                out[k] = float(text)
            except ValueError:
                raise ValueError(f"{path} row {r['_row']}: {k} = {text!r} is not a number") \
                    from None
            if not math.isfinite(out[k]):
                raise ValueError(f"{path} row {r['_row']}: {k} = {text!r} is not finite")
        if (out["limit_v"] is None) != (out["margin_v"] is None):
            raise ValueError(f"{path} row {r['_row']}: a limit without a margin or the reverse")
        if (out["kind"] == "vbc") != (out["ic_a"] is not None):
            raise ValueError(f"{path} row {r['_row']}: a unit current belongs to a 'vbc' row, "
                             "and every 'vbc' row has one")
        rows.append(out)
    return rows


# ---------------------------------------------------------------- the hand check

def _load_segments(cell):
    """(w, l, count) of the A side's rppd segments of a load cell (cells/<cell>.spice)."""
    text = kitsim.cells(cell)
    segs = re.findall(r"(?im)^XRA\d+\s+\S+\s+A\s+\S+\s+rppd\s+w=([0-9.]+)u\s+l=([0-9.]+)u", text)
    if not segs or len(set(segs)) != 1:
        raise ValueError(f"{cell}: no equal A-side rppd segments")
    w, l = (float(x) for x in segs[0])
    return w, l, len(segs)


def hand_check(p, rows, corner="tt", case="tap_mid/vin_hi"):
    """{name: (hand V, table V)} for the preamp's on-side output V(ON) = VDD - I_tail alpha^2 R0
    and the tail node V(EP) = VIN - VBE at `corner` and `case` (VIN on the VIN side's full scale:
    the VIN side carries the whole tail), with the figures used ('r0_ohm', 'vbe_v', 'i_tail_a',
    'beta'). R0 from the card at tt (study/kitcard.py), so the corner must be tt."""
    c = corner_of(corner)
    if c["res"] != "res_typ" or c["temp"] != 27:
        raise ValueError("the hand check reads R0 from the card at tt: corner tt only")
    got = {(r["kind"], r["name"]): r for r in rows if r["corner"] == corner and r["case"] == case}
    try:
        on = got[("node", f"{INST}.on")]["value_v"]
        ep = got[("node", f"{INST}.ep")]["value_v"]
        vin = got[("node", "vin")]["value_v"]
        vdd = got[("node", "vdd")]["value_v"]
    except KeyError as missing:
        raise ValueError(f"the table has no {missing} at {corner} {case}") from None
    w, l, n = _load_segments(slice_cells.cell_names(p)["r0"])
    r0 = kitcard.segment_ohm(w, l) / n
    card = npn_card(c["hbt"])
    m = vbic_at(card, c["temp"])
    i_tail = p["currents_a"]["preamp_tail"]
    ic = i_tail / p["units"]["preamp"]
    beta = ic / base_current(m, ic)
    alpha = beta / (beta + 1)
    vbe = vbe_intrinsic(m, ic) + ic / alpha * card["re"] + ic / beta * (card["rbx"] + card["rbi"])
    return {"on": (vdd - i_tail * alpha ** 2 * r0, on), "ep": (vin - vbe, ep),
            "r0_ohm": r0, "vbe_v": vbe, "i_tail_a": i_tail, "beta": beta}


# ---------------------------------------------------------------- printing

def _short(node):
    return node[len(INST) + 1:] if node.startswith(INST + ".") else node


def _grid(part, column, title):
    """Lines of one grid: a line per entry (kind, name), a column per column(row), the limit; an
    entry whose limit differs between columns (a saturation limit) has a second line, 'limit',
    with each column's."""
    cols = list(dict.fromkeys(column(r) for r in part))
    entries = list(dict.fromkeys((r["kind"] if r["kind"] not in PHASES else "vce", r["name"])
                                 for r in part))
    cell, first, limits = {}, {}, {}
    for r in part:
        key = (r["kind"] if r["kind"] not in PHASES else "vce", r["name"])
        cell[key + (column(r),)] = r["value_v"]
        limits.setdefault(key, {})[column(r)] = r["limit_v"]
        first.setdefault(key, r)
    w = 10
    lines = [title, f"{'entry':<22}{'nodes':<20}" + "".join(f"{c:>{w}}" for c in cols)
             + f"{'limit':>{w}}"]
    for key in entries:
        r = first[key]
        name = _short(key[1]) if key[0] == "node" else key[1]
        nodes = " ".join(_short(x) for x in r["nodes"].split())
        vals = "".join(f"{cell[key + (c,)]:>{w}.3f}" if key + (c,) in cell else " " * w
                       for c in cols)
        if len(set(limits[key].values())) > 1:
            lines.append(f"{key[0] + ' ' + name:<22}{nodes:<20}{vals}{'(below)':>{w}}")
            lims = "".join(f"{limits[key][c]:>{w}.3f}" if c in limits[key] else " " * w
                           for c in cols)
            lines.append(f"{'  limit':<42}{lims}")
            continue
        lim = "" if r["limit_v"] is None else f"{r['limit_v']:>{w}.3f}"
        lines.append(f"{key[0] + ' ' + name:<22}{nodes:<20}{vals}{lim}")
    return lines


def _col(case):
    """'tap_mid/vin_hi' -> 'mid/hi'."""
    return case.replace("tap_", "").replace("vin_", "")


def saturation_lines(rows):
    """Lines of the saturation check: a line per npn13G2 side with its least margin (V(B) - V(C)
    under its own limit) over the table and where, then its least margin at each corner and
    where."""
    per = least_margins(rows, "vbc")
    corners = list(dict.fromkeys(r["corner"] for r in rows if r["kind"] == "vbc"))
    out = ["saturation: V(B) - V(C) of each npn13G2 side against its limit (the VBIC card's BC "
           f"junction current at {SAT_FRACTION:g} of the base current, at the unit's collector "
           "current of the .op); least margin (mV) and where, then per corner"]
    for name, mine in per.items():
        w = least_of(mine)
        each = ", ".join(f"{c} {mine[c]['margin_v'] * 1e3:+.0f} ({mine[c]['case']})"
                         for c in corners if c in mine)
        at = "" if w.get("ic_a") is None else f", {w['ic_a']:.3g} A a unit"
        out.append(f"  {name:<9}{ROLES.get(name, ''):<20}{w['margin_v'] * 1e3:+5.0f} at "
                   f"{w['corner']} {w['case']} ({w['value_v']:.3f} V against {w['limit_v']:.3f} V"
                   f"{at}); {each}")
    return out


def text(rows, p=None):
    """The table as text: per corner, each entry against the cases (the operating points, then
    the clocked runs); then the refusals, the tightest entry per corner, the largest VCE of the
    clocked runs and, when p is given and the rows hold tt, the hand check."""
    out = []
    for corner in dict.fromkeys(r["corner"] for r in rows):
        mine = [r for r in rows if r["corner"] == corner]
        static = [r for r in mine if r["kind"] in ("node", "vce", "vds", "vbc")]
        if static:
            out += [""] + _grid(static, lambda r: _col(r["case"]),
                                f"{corner}: operating points, clock held in track (V); "
                                "columns tap/VIN")
        clocked = [r for r in mine if r["kind"] in PHASES]
        if clocked:
            out += [""] + _grid(clocked, lambda r: r["kind"][4:] + ":" + _col(r["case"])[4:],
                                f"{corner}: largest VCE of 1 ns clocked from the operating point "
                                "(V); columns ckhi = CK starts high, cklo = CK starts low; VIN "
                                f"on {CLOCKED_TAP}")
        trips = [r for r in mine if r["kind"] == "trip"]
        if trips:
            out.append(f"{corner}: trip - VREF (QP - QN zero of a dc sweep of VIN): "
                       + ", ".join(f"{r['case'].split('/')[0]} {r['value_v'] * 1e6:+.1f} uV"
                                   for r in trips))
    if any(r["kind"] == "vbc" for r in rows):
        out += [""] + saturation_lines(rows)
    out.append("")
    refused = refusals(rows)
    out.append("refused: " + ("none" if not refused else "\n  " + "\n  ".join(refused)))
    for corner, r in tightest(rows).items():
        out.append(f"tightest at {corner}: {r['case']} {r['kind']} {r['name']} ({r['nodes']}) "
                   f"{r['value_v']:.3f} V, limit {r['limit_v']:.3f} V, margin "
                   f"{r['margin_v'] * 1e3:.0f} mV")
    if any(r["kind"] in PHASES for r in rows):
        r = largest(rows)
        out.append(f"largest VCE of the clocked runs: {r['value_v']:.3f} V, {r['name']} "
                   f"({ROLES.get(r['name'], '')}), {r['corner']} {r['case']}, "
                   f"{PHASES[r['kind']]}" + ("" if r.get("at_ps") is None
                                             else f", at {r['at_ps']:.0f} ps"))
    if p is not None and any(r["corner"] == "tt" for r in rows):
        h = hand_check(p, rows)
        out.append(f"hand check (tt, tap_mid, VIN = vin_hi): V(ON) = VDD - I_tail alpha^2 R0 = "
                   f"{h['on'][0]:.4f} V (R0 {h['r0_ohm']:.1f} ohm, I_tail "
                   f"{h['i_tail_a'] * 1e3:g} mA, beta {h['beta']:.0f}) against {h['on'][1]:.4f} V;"
                   f" V(EP) = VIN - VBE = {h['ep'][0]:.4f} V (VBE {h['vbe_v']:.4f} V) against "
                   f"{h['ep'][1]:.4f} V")
    return "\n".join(out)


def main(argv):
    jobs = 1
    if "--jobs" in argv:
        k = argv.index("--jobs")
        try:
            jobs = int(argv[k + 1])
        except (IndexError, ValueError):
            sys.exit("--jobs takes a whole number")
        argv = argv[:k] + argv[k + 2:]
    if argv not in ([], ["--write"], ["--check"], ["--show"]):
        sys.exit("usage: python3 design/stack_table.py [--write | --check | --show] [--jobs N]")
    p = slice_point.load()
    if argv == ["--show"]:
        rows = read()
        print(text(rows, p))
        if refusals(rows):
            sys.exit(1)
        return
    start = time.time()
    rows = build(p, jobs=jobs)
    print(text(rows, p))
    print(f"({time.time() - start:.0f} s, {jobs} job(s))")
    if argv == ["--write"]:
        write(rows)
        print(f"wrote {TABLE.relative_to(ROOT)}")
    if argv == ["--check"]:
        diffs = compare(read(), rows)
        if diffs:
            sys.exit("the committed stack table differs from the run:\n  " + "\n  ".join(diffs))
        print(f"the committed table agrees with the run within {TOLERANCE_V * 1e3:g} mV")
    if refusals(rows):
        sys.exit(1)


if __name__ == "__main__":
    main(sys.argv[1:])
