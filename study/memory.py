"""What a full-scale sample leaves behind in the slice stand-in (architecture 3.1.1, 3.1.2, 7;
issue 15 item 3): electrical recovery and the thermal tail of the kit's npn13G2 self-heating.

Every size, level, tap and range comes from measure/slice_point.py (design/start_sizes.json) and
the stand-in from study/standin.py; the study's other points are overrides of that point (POINTS).

Two kinds of run, each one ngspice run (one thread) in its own folder under build/study/memory/:

- pattern (decide and hyst's history, architecture 7): the stand-in with the decide bench's
  receiving stage on QP/QN, VREF an ideal source at the tap, operating point at the tap, then a
  4 GHz differential clock at the point's levels (ck_hi/ck_lo), 50 % duty, 25 ps edges, CK high =
  track. The sampling edge is CK's fall; sampling edge k's middle is at DELAY_PS + EDGE_PS/2 +
  k * PERIOD_PS. Sample k's input level starts its 25 ps ramp at the end of sampling edge k - 1 and
  is held until the end of edge k. Two blocks: 'hi' (full scale high = vin_hi, then tap - d) and
  'lo' (vin_lo, then tap + d), d alternating 2 mV and 0.5 mV, then one more full-scale high
  sample, so that the last test of each block (the 'junction') is followed by full scale of its
  own sign while every other test is followed by full scale of the other sign. The decision of
  sample k is read at its strobe instant, the middle of the clock's next rise (sampling instant
  + 125 ps): correct when QP - QN has the input's sign and abs(QP - QN) reaches the receiver's
  valid level (point['receiver']['valid_v']). OP - ON and LP - LN are read at the sampling
  instant too. 'short' runs hold TESTS_SHORT tests a block, the 25 ns check TESTS_LONG.
- step (the long dwell, `thermal_tail`): the clock held in track, four stand-ins in one run: for
  each sign of full scale a 'dwell' copy whose operating point is taken at full scale, and a
  'sample' copy whose operating point is at the tap and which sees one period of full scale; both
  step to the tap at the same instant (T0_PS). The input-referred shift of a copy is its output
  difference divided by the gain measured in the same run (a +1 mV step on every copy at
  GAIN_PS, read on the sample copies): at the preamp (OP - ON) and at the latch in track
  (LP - LN). thermal_tail of a sign is the dwell copy's latch-referred shift less the sample
  copy's at the next sampling instant (T0_PS + PERIOD_PS - EDGE_PS/2), i.e. what the long dwell
  adds to one full-scale sample, signed positive toward the dwell's sign. Two diode-connected
  npn13G2 (self-heating off, dtemp -0.5 and +0.5 K, at the preamp's balanced unit current) give
  dVBE/dT in the same run for the hand check.

Self-heating stays as the kit models it (selft = 1) in every reported figure; runs marked
selft 0 switch it off on every npn13G2 of the deck only to split the two mechanisms.

The largest VCE of every run is read over the whole transient from its first point (the
operating point) on, for every npn13G2 of the deck as written (measure/vce.py's netlist reader:
the receiving pair, the dummies and the thermometers included).

A run that stops on ngspice's 'timestep too small' (pattern: rerun with a smaller time step) or a
failed operating point (step: rerun with nodesets) is retried once and the record says so.

`python3 study/memory.py` writes study/memory.md from the recorded runs (study/memory/*.csv);
`python3 study/memory.py --record` reruns them all and rewrites the two decks under
study/memory/ (under `taskset -c 0-2`, three runs side by side, about 45 min);
`--record-long` reruns the 25 ns check alone and `--record-neutral` the neutral check (a sample
at the tap after each test), each putting its rows in place in pattern.csv.
"""
import concurrent.futures
import math
import re
import sys
import time
from pathlib import Path

import numpy

if __name__ == "__main__":
    sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure import slice_point  # noqa: E402
from measure import vce as vce_meter  # noqa: E402
from study import kitsim, standin  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
RUNS = kitsim.RUNS / "memory"
DATA = Path(__file__).resolve().parent / "memory"
REPORT = Path(__file__).resolve().parent / "memory.md"

CORNERS = ("tt", "slow_hot", "fast_cold")
TAPS = ("low", "mid", "top")
SIGNS = ("hi", "lo")           # full scale high (vin_hi) and low (vin_lo)
D_MV = (2.0, 0.5)              # the test levels' distance from the tap
PERIOD_PS = 250.0              # 4 GHz
EDGE_PS = 25.0                 # clock and input edges
DELAY_PS = 125.0               # CK starts high (track); its first fall begins here
TESTS_SHORT = 18               # test decisions per block (9 at each d): 36 samples, 9 ns
TESTS_LONG = 50                # per block in the 25 ns check: 100 samples, 25 ns
TESTS_NEUTRAL = 12             # per block in the neutral check: 36 samples (with the taps), 9 ns
TMAX_PS = (2.0, 1.0)           # pattern runs: the largest time step, then the retry's
SHORT_NS = (4 * TESTS_SHORT + 1) * PERIOD_PS / 1e3   # a short pattern run's length
T0_PS = 400.0                  # step runs: every copy starts its ramp to the tap here
GAIN_PS = 20000.0              # step runs: the +1 mV gain step starts here
GAIN_MV = 1.0
GAIN_READ_PS = 500.0           # the gain step is read this long after it starts
STOP_STEP_PS = GAIN_PS + GAIN_READ_PS + 100.0
DECAY_NS = (1.0, 4.0)          # step runs: the dwell copy's shift is also read at these times
THERMO_DT = 0.5                # K either side of the corner's temperature


def _sample_ps(k):
    """The middle of sampling edge k (CK's k-th fall, k = 0 for the first)."""
    return DELAY_PS + EDGE_PS / 2 + k * PERIOD_PS


def strobe_ps(k):
    """The strobe instant of sample k: the middle of the clock edge that ends its latch phase."""
    return _sample_ps(k) + PERIOD_PS / 2


# ---- the study's points: overrides of design/start_sizes.json (study/standin.py's keywords)

PLAN = dict(n_trk=3, n_crs=2, n_clk=2, i_pre=0.6e-3, i_latch=0.5e-3, r0=300.0, rl=400.0)
POINTS = {
    # the starting point (design/start_sizes.json), with its stage and without one
    "sizes": {},
    "sizes_nostage": dict(n_stage=0),
    # architecture 3.1.1 / 3.1.2: 3/3/2/2 units (preamp/track/cross/clock), 0.6 / 0.5 mA
    "p3322": dict(PLAN, n_pre=3, n_stage=2),
    "p3322_nostage": dict(PLAN, n_pre=3, n_stage=0),
    # 3.1.2: 8/3/2/2 at 0.8 / 0.5 mA, followers 0.15 mA and 0.1 mA
    "p8322": dict(PLAN, n_pre=8, n_stage=2, i_pre=0.8e-3),
    "p8322_f01": dict(PLAN, n_pre=8, n_stage=2, i_pre=0.8e-3, i_sink=0.1e-3),
    # 3.1.2: 6/4/2/2 at 0.6 / 0.5 mA, which the plan-stage runs saw fail at slow_hot
    "p6422": dict(PLAN, n_pre=6, n_trk=4, n_stage=2),
    # the sizes file's units at 3.1.1's currents and loads: units apart from currents and loads
    "sizes_i65": dict(i_pre=PLAN["i_pre"], i_latch=PLAN["i_latch"], r0=PLAN["r0"], rl=PLAN["rl"]),
    # 3/3/2/2 with a stage of 1 and of 3 units a side (the kickback study's range)
    "p3322_st1": dict(PLAN, n_pre=3, n_stage=1),
    "p3322_st3": dict(PLAN, n_pre=3, n_stage=3),
}


def point_sizes(name):
    """standin.sizes() of a named point."""
    if name not in POINTS:
        raise ValueError(f"unknown point {name!r}; known: {', '.join(POINTS)}")
    return standin.sizes(**POINTS[name])


def point_label(name):
    """The point's sizes in a few words (units preamp/stage/track/cross/clock, currents, loads)."""
    s = point_sizes(name)
    return (f"{s['n_pre']}/{s['n_stage']}/{s['n_trk']}/{s['n_crs']}/{s['n_clk']} units, "
            f"{s['i_pre'] * 1e3:g}/{s['i_latch'] * 1e3:g} mA, followers {s['i_sink'] * 1e3:g} mA, "
            f"R0 {s['r0']:g}, RL {s['rl']:g} ohm")


# ---- patterns

def pattern(order, n_tests, point, neutral=False):
    """[(level V, kind, d_mv, expected sign)] of one block: full scale of the order's sign, then a
    test level d from the tap on the other side, n_tests times, d alternating over D_MV. kind is
    'fs' or 'test'; a full-scale sample expects its own sign. With neutral, a sample at the tap
    itself (kind 'tap', expected 0, not read as a decision) follows each test, so that nothing
    pushes the latch while it decides the test. Needs the tap (V) in point['tap']."""
    if order not in SIGNS:
        raise ValueError(f"order must be one of {SIGNS}, not {order!r}")
    if not (isinstance(n_tests, int) and n_tests >= len(D_MV) and n_tests % len(D_MV) == 0):
        raise ValueError(f"n_tests must be a positive multiple of {len(D_MV)}")
    low, high = slice_point.full_scale(point)
    tap = point["tap"]
    fs, sign = (high, 1) if order == "hi" else (low, -1)
    out = []
    for k in range(n_tests):
        d = D_MV[k % len(D_MV)]
        out.append((fs, "fs", None, sign))
        out.append((tap - sign * d * 1e-3, "test", d, -sign))
        if neutral:
            out.append((tap, "tap", None, 0))
    return out


def pwl(levels, start):
    """PWL points (time ps, V) for an input that holds `start` through the operating point and
    sampling edge 0, then takes levels[k - 1] for sample k (ramp from the end of edge k - 1)."""
    pts = [(0.0, start)]
    prev = start
    for k, v in enumerate(levels, start=1):
        t = _sample_ps(k - 1) + EDGE_PS / 2
        pts += [(t, prev), (t + EDGE_PS, v)]
        prev = v
    return pts


def _pwl_text(pts):
    return "pwl(" + " ".join(f"{t:.4f}p {v:.7g}" for t, v in pts) + ")"


def _selft_off(text):
    """The deck text with every npn13G2 of the stand-in and receiver self-heating off."""
    if standin.NPN not in text:
        raise RuntimeError("no npn13G2 instance line to switch self-heating off on")
    return text.replace(standin.NPN, standin.NPN + " selft=0")


def _point(tap_where):
    p = slice_point.load(slice_point.START)
    return dict(p, tap=slice_point.tap(p, tap_where))


def pattern_deck(name, corner, tap_where, selft=1, n_tests=TESTS_SHORT, orders=SIGNS,
                 tmax_ps=TMAX_PS[0], neutral=False):
    """(deck text, samples) of a pattern run: the blocks of `orders`, then one more full-scale
    high sample, so that the last test of each block is followed by full scale of its own sign
    (a junction; every other test is followed by full scale of the other sign). samples lists
    (level, kind, d_mv, expected sign, order) for k = 1 ..; the run writes wave.dat."""
    p = _point(tap_where)
    over = POINTS[name] if name in POINTS else _bad_point(name)
    vdd = standin.corner_vdd(corner)
    samples = []
    for order in orders:
        samples += [s + (order,) for s in pattern(order, n_tests, p, neutral)]
    samples.append((slice_point.full_scale(p)[1], "fs", None, 1, "end"))
    stop = strobe_ps(len(samples)) + EDGE_PS
    body = standin.standin(**over) + standin.receiver("m", p)
    if selft == 0:
        body = _selft_off(body)
    elif selft != 1:
        raise ValueError("selft must be 1 or 0")
    text = f"""Peaklatch memory study: {name} at {corner}, {tap_where} tap, selft {selft}, pattern {'/'.join(orders)} x {n_tests} tests
{kitsim.header(corner)}.include $ROOT/study/start_levels.inc
* reltol 1e-4: a 0.5 mV test moves OP - ON by about 1.5 mV on nodes near 2.4 V. gmin 1e-15 as
* benches/clockpair.sp (the off clock side carries pA at fast_cold). Gear integration: with the
* trapezoidal rule a trial run (8/3/2/2, 0.1 mA followers, slow_hot) stopped at an input
* breakpoint with 'timestep too small', and with Gear and 5 ps steps a 3/1/3/2/2 run at tt did;
* the time step is held to {tmax_ps:g} ps.
.option gmin=1e-15 reltol=1e-4 method=gear
{body}{standin.receiver_rail(p)}
{standin.nodesets(vdd, p['tap'], 'xs', None, **over)}
vvdd vdd 0 dc {{vdd}}
xs vin vref ck ckb qp_m qn_m vdd 0 slice_standin
* ---- stimulus: VREF at the tap, the operating point at the tap, then the pattern
vvref vref 0 dc {p['tap']:.7g}
vvin vin 0 {_pwl_text(pwl([s[0] for s in samples], p['tap']))}
* CK high = track; its fall (the sampling edge) starts at {DELAY_PS:g} ps, 50 % duty, 25 ps edges
vck ck 0 pulse({{ck_hi}} {{ck_lo}} {DELAY_PS:g}p {EDGE_PS:g}p {EDGE_PS:g}p {PERIOD_PS / 2 - EDGE_PS:g}p {PERIOD_PS:g}p)
vckb ckb 0 pulse({{ck_lo}} {{ck_hi}} {DELAY_PS:g}p {EDGE_PS:g}p {EDGE_PS:g}p {PERIOD_PS / 2 - EDGE_PS:g}p {PERIOD_PS:g}p)
.control
set num_threads=1
tran 1p {stop:.1f}p 0 {tmax_ps:g}p
set wr_singlescale
set wr_vecnames
wrdata wave.dat @VECTORS@
.endc
.end
"""
    return text, samples


def _bad_point(name):
    raise ValueError(f"unknown point {name!r}; known: {', '.join(POINTS)}")


STEP_COPIES = ("d_hi", "s_hi", "d_lo", "s_lo")   # dwell / one sample, full scale high / low


def step_deck(name, corner, tap_where, selft=1, nodeset=False):
    """Deck text of a step run (see the module's docstring); it prints the dwell copies' heated
    units' operating point (ic_<sign>, vce_<sign>, tnode_<sign>) and the thermometers'
    VBE (vbe_cold, vbe_warm), and writes wave.dat."""
    p = _point(tap_where)
    over = POINTS[name] if name in POINTS else _bad_point(name)
    s = standin.sizes(**over)
    vdd = standin.corner_vdd(corner)
    low, high = slice_point.full_scale(p)
    tap = p["tap"]
    body = standin.standin(**over)
    if selft == 0:
        body = _selft_off(body)
    elif selft != 1:
        raise ValueError("selft must be 1 or 0")
    g0, g1 = GAIN_PS, GAIN_PS + EDGE_PS
    t1 = T0_PS + EDGE_PS
    lines, prints = [], []
    for copy in STEP_COPIES:
        kind, sign = copy.split("_")
        fs = high if sign == "hi" else low
        if kind == "d":
            pts = [(0, fs), (T0_PS, fs), (t1, tap)]
        else:
            pts = [(0, tap), (T0_PS - PERIOD_PS, tap), (t1 - PERIOD_PS, fs), (T0_PS, fs),
                   (t1, tap)]
        pts += [(g0, tap), (g1, tap + GAIN_MV * 1e-3)]
        lines.append(f"x{copy} vin_{copy} vref ck ckb qp_{copy} qn_{copy} vdd 0 slice_standin")
        lines.append(f"vvin_{copy} vin_{copy} 0 {_pwl_text(pts)}")
        lines.append(f"cq_{copy}p qp_{copy} 0 {p['receiver']['wire_f']:.6g}")
        lines.append(f"cq_{copy}n qn_{copy} 0 {p['receiver']['wire_f']:.6g}")
        if kind == "d":
            side = "a" if sign == "hi" else "b"         # the VIN side heats at full scale high
            c = ("cn" if side == "a" else "cp") if s["n_stage"] else ("on" if side == "a" else "op")
            dev = f"x{copy}.xpre.xq{side}1"
            prints += [f"let ic_{sign} = @q.{dev}.qnpn13g2[ic]",
                       f"let vce_{sign} = v(x{copy}.{c}) - v(x{copy}.ep)",
                       f"let tnode_{sign} = v({dev}.t)"]
            prints += [f'echo "{k}_{sign} = $&{k}_{sign}"' for k in ("ic", "vce", "tnode")]
    i_unit = s["i_pre"] / (2 * s["n_pre"])
    nodes = ("* no nodesets: with them, trial operating points of dwell copies at fast_cold did\n"
             "* not converge; a run whose operating point fails without them is retried with\n"
             "* them (the record's nodeset column)\n")
    if nodeset:
        nodes = ".nodeset " + " ".join(f"v(x{c}.{n})={v:.4g}" for c in STEP_COPIES for n, v in
                                       _nodeset_values(vdd, tap, over).items()) + "\n"
    return f"""Peaklatch memory study: {name} at {corner}, {tap_where} tap, selft {selft}, step from a full-scale dwell and from one full-scale sample
{kitsim.header(corner)}.include $ROOT/study/start_levels.inc
* reltol 1e-5: the shifts read here are tenths of a mV at the input, on nodes near 2.4 V; gmin
* and Gear integration as in the pattern runs
.option gmin=1e-15 reltol=1e-5 method=gear
{body}
{nodes}vvdd vdd 0 dc {{vdd}}
vvref vref 0 dc {tap:.7g}
* clock held in track (CK high): the latch tracks OP/ON
vck ck 0 dc {{ck_hi}}
vckb ckb 0 dc {{ck_lo}}
{chr(10).join(lines)}
* thermometers: dVBE/dT of one npn13G2 unit at the preamp's balanced unit current, self-heating
* off, {THERMO_DT:g} K either side of the corner's temperature
ith0 vdd nth0 dc {i_unit:.6g}
xth0 nth0 nth0 0 0 {standin.NPN} selft=0 dtemp={-THERMO_DT:g}
ith1 vdd nth1 dc {i_unit:.6g}
xth1 nth1 nth1 0 0 {standin.NPN} selft=0 dtemp={THERMO_DT:g}
.control
set num_threads=1
op
{chr(10).join(prints)}
let vbe_cold = v(nth0)
let vbe_warm = v(nth1)
echo "vbe_cold = $&vbe_cold"
echo "vbe_warm = $&vbe_warm"
tran 1p {STOP_STEP_PS:.1f}p 0 20p
set wr_singlescale
set wr_vecnames
wrdata wave.dat @VECTORS@
.endc
.end
"""


def _nodeset_values(vdd, vin, over):
    """{node: V} of standin.nodesets for one copy."""
    line = standin.nodesets(vdd, vin, "x", None, **over)
    return {m.group(1): float(m.group(2))
            for m in re.finditer(r"v\(x\.(\w+)\)=([-+0-9.eE]+)", line)}


# ---- running a deck: the vectors it writes are the deck's own npn13G2 nodes plus `extra`

def _vectors(deck_path, extra):
    """(devices [(path, c, e)], vector list) for a deck written to deck_path."""
    devs = vce_meter.parse_netlist(deck_path)
    nodes = sorted({n for _, c, e in devs for n in (c, e) if n != "0"} | set(extra))
    return devs, nodes


def run_deck(text, folder, extra):
    """Run a deck whose wrdata line reads @VECTORS@: the nodes of every npn13G2 of the deck and
    the `extra` nodes are written. Returns (figures, wave {node: array, 'time': array},
    devices)."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    probe = folder / "probe.sp"
    probe.write_text(text.replace("$ROOT", str(ROOT)))
    devs, nodes = _vectors(probe, extra)
    (folder / "wave.dat").unlink(missing_ok=True)
    figures, _ = kitsim.run(text.replace("@VECTORS@", " ".join(f"v({n})" for n in nodes)),
                            folder)
    return figures, read_wave(folder / "wave.dat", nodes), devs


def read_wave(path, nodes):
    """{'time': array, node: array} from an ngspice wrdata file (wr_singlescale, wr_vecnames)
    holding v(node) for each node. Fails on a missing file or column, a row of the wrong length, a
    value that is not a finite number, or time that does not rise."""
    path = Path(path)
    if not path.is_file():
        raise RuntimeError(f"{path} is missing: the run wrote no waveform")
    lines = [ln.split() for ln in path.read_text().splitlines() if ln.strip()]
    if len(lines) < 3:
        raise RuntimeError(f"{path} holds no waveform")
    head = lines[0]
    want = [f"v({n})" for n in nodes]
    missing = [w for w in want if w not in head]
    if missing:
        raise RuntimeError(f"{path} lacks the columns {missing}")
    try:
        data = numpy.array([[float(v) for v in row] for row in lines[1:]
                            if len(row) == len(head) or _bad_row(path, row, head)])
    except ValueError:
        raise RuntimeError(f"{path}: a value is not a number") from None
    if not numpy.all(numpy.isfinite(data)):
        raise RuntimeError(f"{path}: a value is not finite")
    t = data[:, 0]
    if not numpy.all(numpy.diff(t) > 0):
        raise RuntimeError(f"{path}: time does not rise")
    out = {"time": t}
    for n, w in zip(nodes, want):
        out[n] = data[:, head.index(w)]
    return out


def _bad_row(path, row, head):
    raise RuntimeError(f"{path}: a row of {len(row)} values, {len(head)} expected")


def at(wave, node, t_ps):
    """V(node) at t_ps by linear interpolation; fails outside the run."""
    t = wave["time"]
    ts = t_ps * 1e-12
    if not t[0] <= ts <= t[-1]:
        raise RuntimeError(f"{t_ps} ps lies outside the run (0 .. {t[-1] * 1e12:.0f} ps)")
    return float(numpy.interp(ts, t, wave[node]))


# ---- figures from a run

def decisions(wave, samples, valid_v, inst="xs", qp="qp_m", qn="qn_m"):
    """[{k, order, kind, d_mv, expected, junction, level_v, op_mv, lat_mv, correct}] for each
    sample: level_v is QP - QN at the strobe instant times the expected sign (negative: wrong
    sign); op_mv and lat_mv are OP - ON and LP - LN at the sampling instant times the expected
    sign (mV); correct when level_v >= valid_v (is_correct). junction: a test followed by a
    sample that expects the test's own sign (every other test is followed by full scale of the
    other sign, as the specification's pattern alternates)."""
    if not (isinstance(valid_v, (int, float)) and valid_v > 0):
        raise ValueError(f"valid level {valid_v!r} must be a number > 0")
    out = []
    for k, (level, kind, d_mv, sign, order) in enumerate(samples, start=1):
        if kind == "tap":
            continue
        q = at(wave, qp, strobe_ps(k)) - at(wave, qn, strobe_ps(k))
        ts = _sample_ps(k)
        o = at(wave, f"{inst}.op", ts) - at(wave, f"{inst}.on", ts)
        lat = at(wave, f"{inst}.lp", ts) - at(wave, f"{inst}.ln", ts)
        nxt = samples[k][3] if k < len(samples) else None
        out.append(dict(k=k, order=order, kind=kind, d_mv=d_mv, expected=sign,
                        junction=kind == "test" and nxt == sign,
                        level_v=q * sign, op_mv=o * sign * 1e3, lat_mv=lat * sign * 1e3,
                        correct=is_correct(q, sign, valid_v)))
    return out


def is_correct(dq_v, expected, valid_v):
    """A decision: QP - QN = dq_v at the strobe is correct when its sign is `expected` (+1, -1)
    and its size reaches valid_v."""
    if expected not in (1, -1):
        raise ValueError("expected must be +1 or -1")
    return dq_v * expected >= valid_v


def worst_tests(dec, order, d_mv=None, junction=False):
    """(least level_v, wrong count, least op_mv, least lat_mv, count) of one block's tests at
    d_mv (any d when None), the junction tests or the others. Fails when there is none."""
    got = [r for r in dec if r["kind"] == "test" and r["order"] == order and
           (d_mv is None or r["d_mv"] == d_mv) and r["junction"] == junction]
    if not got:
        raise RuntimeError(f"no {d_mv} mV test decision in block {order} (junction {junction})")
    return (min(r["level_v"] for r in got), sum(not r["correct"] for r in got),
            min(r["op_mv"] for r in got), min(r["lat_mv"] for r in got), len(got))


def worst_of(values):
    """(key, value) of the least value in {key: value}; fails on an empty or non-finite one."""
    if not values:
        raise ValueError("no values to pick from")
    for k, v in values.items():
        if not (isinstance(v, (int, float)) and math.isfinite(v)):
            raise ValueError(f"{k} = {v!r} is not a finite number")
    k = min(values, key=lambda x: values[x])
    return k, values[k]


def largest_of(values):
    """(key, value) of the largest value in {key: value}; fails on an empty or non-finite one."""
    k, v = worst_of({key: -val for key, val in values.items()})
    return k, -v


def vce_max(wave, devs):
    """(device path, largest VCE V, time ps) over the whole run for the npn13G2 list
    [(path, c node, e node)]; node '0' is ground."""
    if not devs:
        raise RuntimeError("no npn13G2 to read VCE on")
    zero = numpy.zeros_like(wave["time"])
    best = None
    for path, c, e in devs:
        v = (zero if c == "0" else wave[c]) - (zero if e == "0" else wave[e])
        i = int(numpy.argmax(v))
        if best is None or v[i] > best[1]:
            best = (path, float(v[i]), float(wave["time"][i] * 1e12))
    return best


def phase(t_ps):
    """Where t_ps sits in a clocked run: 'op' at 0, else 'edge k' within the k-th sampling edge,
    'rise k' within the rise after it, 'track k' / 'hold k' between (k counts sampling edges)."""
    if t_ps <= 0:
        return "op"
    k = math.floor((t_ps - DELAY_PS) / PERIOD_PS)
    into = t_ps - DELAY_PS - k * PERIOD_PS
    if k < 0:
        return "track 0"
    if into < EDGE_PS:
        return f"edge {k}"
    if into < PERIOD_PS / 2:
        return f"hold {k}"
    if into < PERIOD_PS / 2 + EDGE_PS:
        return f"rise {k}"
    return f"track {k + 1}"


def device_name(path, n_stage, receivers=("m",)):
    """A device's role (standin.devices names, rx_a/rx_b, thermometers) from its instance path,
    e.g. 'xs.xclk.xqb1' -> 'clk_b'; the path itself when it is not one of them."""
    parts = path.split(".")
    roles = {"xpre": "pre", "xtrk": "trk", "xcrs": "crs", "xclk": "clk", "xcbn": "cb_a",
             "xcbp": "cb_b", "xfp": "fol_p", "xfn": "fol_n"}
    if len(parts) == 3 and parts[1] in roles:
        r = roles[parts[1]]
        if r in ("pre", "trk", "crs", "clk"):
            m = re.fullmatch(r"xq([abd])\d+", parts[2])
            if m:
                return f"{r}_{m.group(1)}" if m.group(1) != "d" else f"{r}_dummy"
        return r
    for x in receivers:
        if path in (f"xrxa_{x}", f"xrxb_{x}"):
            return "rx_" + path[3]
    return path


# ---- one run of each kind

PATTERN_FIELDS = ("point", "selft", "corner", "tap", "length", "n_2", "n_05",
                  "lvl_hi_2", "lvl_hi_05", "lvl_lo_2", "lvl_lo_05",
                  "wrong_hi_2", "wrong_hi_05", "wrong_lo_2", "wrong_lo_05",
                  "op_hi_2", "op_hi_05", "op_lo_2", "op_lo_05",
                  "lat_hi_2", "lat_hi_05", "lat_lo_2", "lat_lo_05",
                  "jn_hi", "jn_lo", "wrong_jn", "fs_wrong",
                  "vce_in_op_v", "vce_in_min_v", "vce_max_v", "vce_device", "vce_where",
                  "tmax_ps", "wall_s")


PATTERN_EXTRA = ["vin", "ck", "xs.op", "xs.on", "xs.lp", "xs.ln", "xs.ep"]


def _retrying(make, run, tries):
    """run(make(t)) for each t of `tries` until one ends without ngspice's 'timestep too small'
    or a failed operating point; returns (result, t). Any other failure, or the last, is
    raised."""
    for i, t in enumerate(tries):
        try:
            return run(make(t)), t
        except RuntimeError as err:
            soft = re.search(r"(?i)timestep too small|operating point could not", str(err))
            if not soft or i == len(tries) - 1:
                raise


def run_pattern(name, corner, tap_where, selft=1, length="short", folder=RUNS):
    """One pattern run -> a PATTERN_FIELDS row: levels in V at the strobe, op_* / lat_* in mV at
    the sampling instant, all times the expected sign; the least of each block and d over the
    tests that full scale of the other sign follows (n_2, n_05 of them); jn_hi / jn_lo the level
    of each block's junction test. A run that stops on 'timestep too small' is rerun with the
    next of TMAX_PS (tmax_ps records which)."""
    n_tests = {"short": TESTS_SHORT, "long": TESTS_LONG, "neutral": TESTS_NEUTRAL}[length]
    sub = Path(folder) / f"pattern_{name}_{corner}_{tap_where}_s{selft}_{length}"
    start = time.time()
    (samples, (_, wave, devs)), tmax = _retrying(
        lambda t: pattern_deck(name, corner, tap_where, selft, n_tests, tmax_ps=t,
                               neutral=length == "neutral"),
        lambda deck: (deck[1], run_deck(deck[0], sub, PATTERN_EXTRA)), TMAX_PS)
    wall = time.time() - start
    p = slice_point.load(slice_point.START)
    dec = decisions(wave, samples, p["receiver"]["valid_v"])
    row = dict(point=name, selft=selft, corner=corner, tap=tap_where, length=length,
               tmax_ps=tmax)
    for d in D_MV:
        row[f"n_{_dtag(d)}"] = 0
    for order in SIGNS:
        for d in D_MV:
            lvl, wrong, op, lat, n = worst_tests(dec, order, d)
            tag = f"{order}_{_dtag(d)}"
            row.update({f"lvl_{tag}": lvl, f"wrong_{tag}": wrong, f"op_{tag}": op,
                        f"lat_{tag}": lat})
            row[f"n_{_dtag(d)}"] += n
        row[f"jn_{order}"] = (math.nan if length == "neutral" else
                              worst_tests(dec, order, junction=True)[0])
    row["wrong_jn"] = sum(not r["correct"] for r in dec if r["junction"])
    row["fs_wrong"] = sum(not r["correct"] for r in dec if r["kind"] == "fs")
    n_stage = point_sizes(name)["n_stage"]
    c_a, c_b = ("xs.cn", "xs.cp") if n_stage else ("xs.on", "xs.op")
    vin_vce = numpy.minimum(wave[c_a], wave[c_b]) - wave["xs.ep"]
    row["vce_in_op_v"] = float(wave[c_a][0] - wave["xs.ep"][0])
    row["vce_in_min_v"] = float(numpy.min(vin_vce))
    path, v, t = vce_max(wave, devs)
    row.update(vce_max_v=v, vce_device=f"{device_name(path, n_stage)} ({path})",
               vce_where=f"{t:.0f} ps ({phase(t)})", wall_s=wall)
    return row


def _dtag(d):
    return f"{d:g}".replace("0.", "0").replace(".", "")


STEP_FIELDS = ("point", "selft", "corner", "tap", "gain_pre", "gain_lat",
               "tail_hi_mv", "tail_lo_mv", "tail_pre_hi_mv", "tail_pre_lo_mv",
               "dwell_pre_hi_s_mv", "dwell_pre_lo_s_mv",
               "dwell_pre_hi_1ns_mv", "dwell_pre_lo_1ns_mv",
               "dwell_pre_hi_4ns_mv", "dwell_pre_lo_4ns_mv",
               "rec_pre_hi_mv", "rec_pre_lo_mv", "rec_ep_hi_mv", "rec_ep_lo_mv",
               "rec_c_hi_mv", "rec_c_lo_mv",
               "ic_hi_a", "ic_lo_a", "vce_hi_v", "vce_lo_v", "tnode_hi_k", "tnode_lo_k",
               "dvbe_dt_mv_k", "vce_max_v", "vce_device", "vce_where", "nodeset", "wall_s")


def shifts(wave, copy, gain_pre, gain_lat, t_ps):
    """(preamp-referred, latch-referred) apparent input of a step-run copy at t_ps, mV."""
    pre = at(wave, f"x{copy}.op", t_ps) - at(wave, f"x{copy}.on", t_ps)
    lat = at(wave, f"x{copy}.lp", t_ps) - at(wave, f"x{copy}.ln", t_ps)
    return pre / gain_pre * 1e3, lat / gain_lat * 1e3


def step_gain(wave, copies=("s_hi", "s_lo")):
    """(preamp gain, latch-in-track gain) from the +GAIN_MV step at GAIN_PS, the mean over
    `copies`; fails unless both are positive."""
    gp, gl = [], []
    for c in copies:
        for nodes, out in (((f"x{c}.op", f"x{c}.on"), gp), ((f"x{c}.lp", f"x{c}.ln"), gl)):
            before = at(wave, nodes[0], GAIN_PS - 10) - at(wave, nodes[1], GAIN_PS - 10)
            after = (at(wave, nodes[0], GAIN_PS + GAIN_READ_PS)
                     - at(wave, nodes[1], GAIN_PS + GAIN_READ_PS))
            out.append((after - before) / (GAIN_MV * 1e-3))
    g = (sum(gp) / len(gp), sum(gl) / len(gl))
    if not (g[0] > 0 and g[1] > 0):
        raise RuntimeError(f"gains {g} are not positive: the sense is wrong")
    return g


def run_step(name, corner, tap_where, selft=1, folder=RUNS):
    """One step run -> a STEP_FIELDS row."""
    sub = Path(folder) / f"step_{name}_{corner}_{tap_where}_s{selft}"
    extra = [f"x{c}.{n}" for c in STEP_COPIES for n in ("op", "on", "lp", "ln", "ep")]
    n_stage = point_sizes(name)["n_stage"]
    if n_stage:
        extra += [f"x{c}.{n}" for c in STEP_COPIES for n in ("cn", "cp")]
    start = time.time()
    (figures, wave, devs), nodeset = _retrying(
        lambda ns: step_deck(name, corner, tap_where, selft, nodeset=ns),
        lambda text: run_deck(text, sub, extra), (False, True))
    wall = time.time() - start
    gp, gl = step_gain(wave)
    ts = T0_PS + PERIOD_PS - EDGE_PS / 2           # the next sampling instant
    row = dict(point=name, selft=selft, corner=corner, tap=tap_where, gain_pre=gp, gain_lat=gl)
    for sign in SIGNS:
        toward = 1 if sign == "hi" else -1
        d_pre, d_lat = shifts(wave, f"d_{sign}", gp, gl, ts)
        s_pre, s_lat = shifts(wave, f"s_{sign}", gp, gl, ts)
        row[f"tail_{sign}_mv"] = toward * (d_lat - s_lat)
        row[f"tail_pre_{sign}_mv"] = toward * (d_pre - s_pre)
        row[f"dwell_pre_{sign}_s_mv"] = toward * d_pre
        for ns in DECAY_NS:
            row[f"dwell_pre_{sign}_{ns:g}ns_mv"] = toward * shifts(
                wave, f"d_{sign}", gp, gl, T0_PS + EDGE_PS + ns * 1e3)[0]
        row[f"rec_pre_{sign}_mv"] = toward * s_pre
        end = GAIN_PS - 10
        c = f"xs_{sign}"
        row[f"rec_ep_{sign}_mv"] = (at(wave, f"{c}.ep", ts) - at(wave, f"{c}.ep", end)) * 1e3
        if n_stage:
            dc = lambda t: at(wave, f"{c}.cn", t) - at(wave, f"{c}.cp", t)  # noqa: E731
            row[f"rec_c_{sign}_mv"] = (dc(ts) - dc(end)) * 1e3
        else:
            row[f"rec_c_{sign}_mv"] = math.nan
        for k, unit in (("ic", "a"), ("vce", "v"), ("tnode", "k")):
            row[f"{k}_{sign}_{unit}"] = kitsim.figure(figures, f"{k}_{sign}")
    row["dvbe_dt_mv_k"] = (kitsim.figure(figures, "vbe_warm") - kitsim.figure(
        figures, "vbe_cold")) / (2 * THERMO_DT) * 1e3
    path, v, t = vce_max(wave, devs)
    role = device_name(path, n_stage) if not path.startswith("xth") else "thermometer"
    row.update(vce_max_v=v, vce_device=f"{role} ({path})", vce_where=f"{t:.0f} ps",
               nodeset=int(nodeset), wall_s=wall)
    return row


# ---- the recorded runs

PATTERN_CSV = DATA / "pattern.csv"
STEP_CSV = DATA / "step.csv"
COMMAND = "python3 study/memory.py --record"
SPLIT_PATTERN = ("sizes", "p3322")                  # pattern runs also made with selft 0
SPLIT_STEP = ("sizes", "sizes_nostage", "p3322")    # step runs also made with selft 0
# the 25 ns check, middle tap, each corner
LONG_POINTS = ("sizes", "p3322", "p6422", "p8322", "p8322_f01")
COMMAND_LONG = "python3 study/memory.py --record-long"
TEXT_FIELDS = {"point", "corner", "tap", "length", "vce_device", "vce_where"}
INT_FIELDS = {"selft", "n_2", "n_05", "fs_wrong", "nodeset"}


NEUTRAL_POINTS = ("sizes_i65", "p3322", "p6422", "p8322", "p8322_f01")
COMMAND_NEUTRAL = "python3 study/memory.py --record-neutral"


def long_jobs():
    """The 25 ns check's runs: (kind, point, corner, tap, selft, length)."""
    return [("pattern", n, c, "mid", 1, "long") for n in LONG_POINTS for c in CORNERS]


def neutral_jobs():
    """The neutral check's runs (a tap sample after each test), every corner and tap."""
    return [("pattern", n, c, t, 1, "neutral") for n in NEUTRAL_POINTS for c in CORNERS
            for t in TAPS]


def jobs():
    """The recorded run's list: (kind, point, corner, tap, selft, length); the long runs first."""
    out = long_jobs() + neutral_jobs()
    for n in POINTS:
        for c in CORNERS:
            for t in TAPS:
                out.append(("pattern", n, c, t, 1, "short"))
                out.append(("step", n, c, t, 1, None))
                if n in SPLIT_PATTERN:
                    out.append(("pattern", n, c, t, 0, "short"))
                if n in SPLIT_STEP:
                    out.append(("step", n, c, t, 0, None))
    return out


def _one(job, folder):
    kind, n, c, t, selft, length = job
    if kind == "pattern":
        return kind, run_pattern(n, c, t, selft, length, folder)
    return kind, run_step(n, c, t, selft, folder)


def _fmt(v):
    if isinstance(v, str):
        if "," in v:
            raise ValueError(f"a text field holds a comma: {v!r}")
        return v
    if isinstance(v, bool):
        return str(int(v))
    if isinstance(v, int):
        return str(v)
    return "none" if math.isnan(v) else f"{v:.6g}"


def write_records(path, fields, rows, note):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    lines = [f"# made by: {COMMAND} (under taskset -c 0-2, 3 ngspice runs side by side)",
             f"# {note}", ",".join(fields)]
    lines += [",".join(_fmt(r[k]) for k in fields) for r in rows]
    path.write_text("\n".join(lines) + "\n")


def record(job_list=None, workers=3, folder=RUNS):
    """Run every job (three side by side) and write study/memory/pattern.csv and step.csv."""
    job_list = jobs() if job_list is None else job_list
    if not (isinstance(workers, int) and 1 <= workers <= 3):
        raise ValueError("workers must be 1, 2 or 3 (three cores for this worker)")
    start = time.time()

    def attempt(job):
        try:
            return _one(job, folder)
        except RuntimeError as err:     # kept as a listed failure, never dropped silently
            reason = str(err).strip().splitlines()
            return "failed", (job, reason[-1][:200] if reason else "no message")

    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        done = list(pool.map(attempt, job_list))
    wall = time.time() - start
    pat = [r for k, r in done if k == "pattern"]
    stp = [r for k, r in done if k == "step"]
    failed = [r for k, r in done if k == "failed"]
    note = (f"{len(done)} ngspice runs ({len(pat)} pattern, {len(stp)} step, {len(failed)} "
            f"failed), {wall:.0f} s wall; corners {', '.join(CORNERS)}; taps {', '.join(TAPS)}; "
            "seeds none (no mismatch)")
    for job, reason in failed:
        note += "\n# failed: " + " ".join(str(x) for x in job) + ": " + reason.replace(",", ";")
    write_records(PATTERN_CSV, PATTERN_FIELDS, pat, note)
    write_records(STEP_CSV, STEP_FIELDS, stp, note)
    return pat, stp, failed


PARTS = {"long": ("the 25 ns check", COMMAND_LONG, long_jobs),
         "neutral": ("the neutral check", COMMAND_NEUTRAL, neutral_jobs)}


def record_part(length, workers=3, folder=RUNS):
    """Rerun one part of the pattern runs alone (PARTS: 'long' or 'neutral') and put its rows in
    place of that length's rows of study/memory/pattern.csv, keeping its other rows and notes and
    adding a note of this run."""
    what, command, make = PARTS[length]
    rows, notes = read_records(PATTERN_CSV, PATTERN_FIELDS)
    start = time.time()
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        done = list(pool.map(lambda j: _one(j, folder), make()))
    wall = time.time() - start
    keep = [r for r in rows if r["length"] != length]
    new = [r for _, r in done]
    note = "\n".join(n.lstrip("# ") for n in notes[1:] if f"({what})" not in n)
    note += (f"\nthe {len(new)} rows of length '{length}' ({what}): made by "
             f"{command} (under taskset -c 0-2), {wall:.0f} s wall")
    write_records(PATTERN_CSV, PATTERN_FIELDS, new + keep, note.replace("\n", "\n# "))
    return new


def read_records(path, fields):
    """(rows, notes) of a pattern or step record: text fields as text, counts as integers, the
    rest finite numbers ('none' only for rec_c_* of a point without the stage). Fails on a missing
    file, another header, a garbled row, an unknown point, corner or tap, or selft not 0 or 1."""
    raw, notes = kitsim.read_records(path, fields, "memory record")
    rows = []
    for rec in raw:
        r = {}
        try:
            for k in fields:
                v = rec[k]
                if k in TEXT_FIELDS:
                    if not v:
                        raise ValueError(k)
                    r[k] = v
                elif k in INT_FIELDS or k.startswith("wrong_"):
                    r[k] = int(v)
                elif v == "none" and (k.startswith("rec_c_") or (
                        k.startswith("jn_") and rec["length"] == "neutral")):
                    r[k] = math.nan
                else:
                    r[k] = float(v)
                    if not math.isfinite(r[k]):
                        raise ValueError(k)
        except ValueError:
            raise RuntimeError(f"{path} row {rec['_row']}: garbled: {rec['_line']}") from None
        if (r["point"] not in POINTS or r["corner"] not in CORNERS or r["tap"] not in TAPS
                or r["selft"] not in (0, 1)):
            raise RuntimeError(f"{path} row {rec['_row']}: unknown point, corner, tap or selft")
        if "rec_c_hi_mv" in r and POINTS[r["point"]].get("n_stage", 1) and any(
                math.isnan(r[f"rec_c_{s}_mv"]) for s in SIGNS):
            raise RuntimeError(f"{path} row {rec['_row']}: the stage's emitters are missing")
        rows.append(r)
    return rows, notes


# ---- picking the worst, and the hand check

def case_worst(row):
    """{d: (least level V, block 'hi' or 'lo', wrong count)} of one pattern row, d in D_MV: the
    least correct-signed level over both blocks (after full scale high and after full scale low)."""
    out = {}
    for d in D_MV:
        tag = _dtag(d)
        block, level = worst_of({o: row[f"lvl_{o}_{tag}"] for o in SIGNS})
        out[d] = (level, block, sum(row[f"wrong_{o}_{tag}"] for o in SIGNS))
    return out


def cases(rows, point, selft=1, length="short"):
    """{(corner, tap): row} of one point's rows; fails on two rows for one case."""
    out = {}
    for r in rows:
        if r["point"] == point and r["selft"] == selft and r.get("length", length) == length:
            key = (r["corner"], r["tap"])
            if key in out:
                raise RuntimeError(f"two rows for {point} {key} selft {selft}")
            out[key] = r
    return out


def point_worst(rows, point, d, selft=1, length="short"):
    """((corner, tap), least level V, block, wrong count over all cases) of a point at d; fails
    when the point has no row."""
    got = cases(rows, point, selft, length)
    if not got:
        raise RuntimeError(f"no pattern row for {point} (selft {selft}, {length})")
    per = {k: case_worst(r)[d] for k, r in got.items()}
    key, level = worst_of({k: v[0] for k, v in per.items()})
    return key, level, per[key][1], sum(v[2] for v in per.values())


def same_verdicts(a, b):
    """True when two pattern rows agree at each d: every decision right in both, or every one
    wrong in both (rows of different lengths compare by their share of wrong decisions)."""
    wa, wb = case_worst(a), case_worst(b)
    for d in D_MV:
        na, nb = a[f"n_{_dtag(d)}"], b[f"n_{_dtag(d)}"]
        if (wa[d][2] == 0) != (wb[d][2] == 0) or (wa[d][2] == na) != (wb[d][2] == nb):
            return False
    return True


def preamp_memory_mv(prow, srow, order, d, where="op"):
    """What the previous full-scale sample still holds at the sampling instant, referred to the
    input (mV): d less the least correct-signed OP - ON (where 'op') or LP - LN (where 'lat') of
    a pattern row's block and d (prow) over the gain to that node in the step row of the same
    case (srow: gain_pre, gain_lat)."""
    if any(prow[k] != srow[k] for k in ("point", "corner", "tap", "selft")):
        raise ValueError("the pattern and step rows must be one case")
    gain = {"op": "gain_pre", "lat": "gain_lat"}[where]
    return d - prow[f"{where}_{order}_{_dtag(d)}"] / srow[gain]


def case_tail(row, kind="tail"):
    """(sign, value) of the larger thermal tail of a step row (kind 'tail' latch-referred,
    'tail_pre' preamp-referred)."""
    return largest_of({s: row[f"{kind}_{s}_mv"] for s in SIGNS})


def card_rth(nx=1, path=None):
    """npn13G2's rth (K/W) at Nx from the kit's card (sg13g2_hbt_mod.lib): the expression
    'A*selft*B*(C/Nx)**E' with selft = 1."""
    text = (path or kitsim.MODELS / "sg13g2_hbt_mod.lib").read_text(errors="replace")
    sub = re.search(r"(?ims)^\.subckt\s+npn13G2\s(.*?)^\.ends", text)
    if sub is None:
        raise ValueError("the card has no subcircuit npn13G2")
    num = r"([-+0-9.eE]+)"
    found = re.search(rf"rth\s*=\s*'{num}\*selft\*{num}\*\({num}/Nx\)\*\*{num}'", sub.group(1))
    if found is None:
        raise ValueError("the npn13G2 card has no rth = 'A*selft*B*(C/Nx)**E'")
    a, b, c, e = (float(x) for x in found.groups())
    return a * b * (c / nx) ** e


def hand_tail_mv(ic_a, vce_v, dvbe_dt_mv_k, rth_k_w):
    """The heated unit's VBE shift (mV) right after a long dwell: |dVBE/dT| x rth x Ic x VCE (the
    other side, off during the dwell, is at the corner's temperature)."""
    for name, v in (("ic_a", ic_a), ("vce_v", vce_v), ("rth_k_w", rth_k_w)):
        if not (isinstance(v, (int, float)) and math.isfinite(v) and v > 0):
            raise ValueError(f"{name} = {v!r} must be a number > 0")
    if not (math.isfinite(dvbe_dt_mv_k) and dvbe_dt_mv_k < 0):
        raise ValueError(f"dVBE/dT = {dvbe_dt_mv_k!r} mV/K must be negative")
    return abs(dvbe_dt_mv_k) * rth_k_w * ic_a * vce_v


def thermal_check(on, off, sign, rth_k_w):
    """{hand, dwell, tail_pre, ratio} of one sign: the hand figure (hand_tail_mv from the selft 1
    run's own operating point and dVBE/dT), the dwell copy's preamp-referred shift at the next
    sampling instant less the same in the selft 0 run (its electrical share), the dwell-less-
    sample figure tail_pre, and dwell / hand. The two rows must be one case."""
    if (on["selft"], off["selft"]) != (1, 0) or any(
            on[k] != off[k] for k in ("point", "corner", "tap")):
        raise ValueError("thermal_check needs the selft 1 and selft 0 rows of one case")
    hand = hand_tail_mv(on[f"ic_{sign}_a"], on[f"vce_{sign}_v"], on["dvbe_dt_mv_k"], rth_k_w)
    dwell = on[f"dwell_pre_{sign}_s_mv"] - off[f"dwell_pre_{sign}_s_mv"]
    return dict(hand=hand, dwell=dwell, tail_pre=on[f"tail_pre_{sign}_mv"], ratio=dwell / hand)


def decay_ns(row, sign):
    """The dwell copy's decay time (ns) between DECAY_NS's two reading times, from its
    preamp-referred shift (assumes one exponential toward zero)."""
    a, b = row[f"dwell_pre_{sign}_1ns_mv"], row[f"dwell_pre_{sign}_4ns_mv"]
    if not (a > b > 0):
        raise ValueError("the dwell shift does not decay toward zero")
    return (DECAY_NS[1] - DECAY_NS[0]) / math.log(a / b)


# ---- the report

HAND_CASE = ("sizes", "tt", "mid")      # the thermal hand check's point, corner and tap
STAGE_POINTS = ("sizes", "sizes_i65", "p3322", "p3322_st1", "p3322_st3", "p6422", "p8322",
                "p8322_f01")
PAIRS = (("sizes", "sizes_nostage"), ("p3322", "p3322_nostage"))   # with and without the stage


def _mv(v, digits=0):
    return f"{v * 1e3:.{digits}f}"


def _run_note(notes):
    return notes[1].lstrip("# ") if len(notes) > 1 else "no run note"


def _failures(notes):
    return [n[len("# failed: "):] for n in notes if n.startswith("# failed: ")]


def _grid(rows, points, cell):
    """Markdown rows: one line per corner and tap, one column per point, each cell cell(case row)
    or 'not run'."""
    out = ["| corner | tap | " + " | ".join(points) + " |", "|---|---|" + "---|" * len(points)]
    per = {p: cases(rows, p) for p in points}
    for c in CORNERS:
        for t in TAPS:
            cells = [("not run" if per[p].get((c, t)) is None else cell(per[p][(c, t)]))
                     for p in points]
            out.append(f"| {c} | {t} | " + " | ".join(cells) + " |")
    return out


def decision_table(rows, points, junction=False):
    """Markdown rows: per corner and tap, each point's least 2 mV and 0.5 mV levels (mV at the
    strobe, times the expected sign) and its wrong decisions; with junction, the junction tests'
    levels after block hi / block lo and their wrong count."""
    def cell(r):
        if junction:
            txt = f"{_mv(r['jn_hi'])} / {_mv(r['jn_lo'])}"
            return txt + (f" ({r['wrong_jn']} wrong)" if r["wrong_jn"] else "")
        w = case_worst(r)
        txt = f"{_mv(w[2.0][0])} / {_mv(w[0.5][0])}"
        if w[2.0][2] + w[0.5][2]:
            txt += f" ({w[2.0][2]} + {w[0.5][2]} wrong)"
        return txt
    return _grid(rows, points, cell)


def tail_table(rows, points):
    """Markdown rows: per corner and tap, each point's thermal_tail after a dwell at full scale
    high / low (mV, latch-referred, toward the dwell's sign)."""
    return _grid(rows, points, lambda r: f"{r['tail_hi_mv']:.2f} / {r['tail_lo_mv']:.2f}")


def report(pattern_csv=PATTERN_CSV, step_csv=STEP_CSV):
    """The text of study/memory.md from the recorded runs."""
    pat, pnotes = read_records(pattern_csv, PATTERN_FIELDS)
    stp, snotes = read_records(step_csv, STEP_FIELDS)
    p = slice_point.load(slice_point.START)
    valid_mv = p["receiver"]["valid_v"] * 1e3
    low, high = slice_point.full_scale(p)
    taps = {t: slice_point.tap(p, t) for t in TAPS}
    rth = card_rth(1)
    ran = sorted({r["point"] for r in pat} | {r["point"] for r in stp}, key=list(POINTS).index)
    out = ["# Memory after a full-scale sample", "",
           "What a full-scale sample leaves behind in the slice stand-in (study/standin.py), "
           "split into electrical recovery and the thermal tail of the kit's npn13G2 "
           "self-heating (architecture 3.1.1; issue 15 item 3). Generated by "
           "`python3 study/memory.py` from the recorded runs study/memory/pattern.csv and "
           "study/memory/step.csv.", "",
           f"Run: `{COMMAND}` under `taskset -c 0-2` ({_run_note(pnotes)}"
           + "".join(f"; {n.lstrip('# ')}" for n in pnotes if "rows of length" in n)
           + "). Kit models as "
           "shipped (self-heating on) except in the rows marked selft 0, which switch it off "
           "on every npn13G2 of the deck to split the two mechanisms. No mismatch, no noise "
           f"sources. Input range {low:g} to {high:g} V; taps "
           + ", ".join(f"{t} {v:.3f} V" for t, v in taps.items())
           + f" (measure/slice_point.py). A decision counts as correct when QP - QN at the "
           f"strobe instant has the input's sign and reaches the receiver's {valid_mv:g} mV "
           "(doc/design_review.rst, after *New design approach for a 1.25-GS/s parallel ADC "
           "using the MCML technique*, H. Dang, 2005, section 2.2.2.5: an error is an output "
           "level whose logic state cannot be told). The memory measured here is the one its "
           "section 4.3.5.2 describes: a decision that repeats the previous one because the "
           "recovery time is too short for the previous decision's inertia.", ""]
    retried = [f"{r['point']} {r['corner']} {r['tap']} selft {r['selft']} {r['length']}"
               for r in pat if r["tmax_ps"] != TMAX_PS[0]]
    noded = [f"{r['point']} {r['corner']} {r['tap']} selft {r['selft']}" for r in stp
             if r["nodeset"]]
    if retried or noded:
        out += ["Retried runs: "
                + (f"pattern runs rerun with {TMAX_PS[1]:g} ps steps after 'timestep too small' "
                   f"at {TMAX_PS[0]:g} ps: {', '.join(retried)}" if retried else "")
                + ("; " if retried and noded else "")
                + (f"step runs rerun with nodesets after a failed operating point: "
                   f"{', '.join(noded)}" if noded else "") + ".", ""]
    fails = _failures(pnotes)
    if fails:
        out += ["Runs that failed (no figures; listed, not dropped): "
                + "; ".join(f"`{f}`" for f in fails) + ".", ""]
    out += ["Points (units a side preamp/stage/track/cross/clock; 'nostage' = the input pair "
            "straight into R0):", "", "| point | sizes | runs |", "|---|---|---|"]
    for n in ran:
        kinds = []
        np_ = len(cases(pat, n))
        if np_:
            kinds.append(f"pattern {np_} cases")
        if cases(pat, n, 0):
            kinds.append(f"pattern selft 0 {len(cases(pat, n, 0))}")
        if cases(pat, n, 1, "long"):
            kinds.append(f"25 ns pattern {len(cases(pat, n, 1, 'long'))}")
        if cases(pat, n, 1, "neutral"):
            kinds.append(f"neutral pattern {len(cases(pat, n, 1, 'neutral'))}")
        kinds.append(f"step {len(cases(stp, n))}")
        if cases(stp, n, 0):
            kinds.append(f"step selft 0 {len(cases(stp, n, 0))}")
        out.append(f"| {n} | {point_label(n)} | {', '.join(kinds)} |")
    out += ["", "## (a) Decisions under the specification's pattern", "",
            "Operating point at the tap (VREF an ideal source there), then a 4 GHz differential "
            "clock at ck_hi/ck_lo, 50 % duty, 25 ps edges, CK high = track; each level starts "
            "its 25 ps ramp at the end of the previous sampling edge (CK's fall) and is held "
            f"one period. Block 'hi': {TESTS_SHORT} times full scale high ({high:g} V) then "
            "tap - d; block 'lo': full scale low then tap + d; d alternates 2 and 0.5 mV "
            f"({TESTS_SHORT // 2} of each a block, {2 * TESTS_SHORT} test decisions a run); then "
            f"one more full-scale high sample ({(4 * TESTS_SHORT + 1) * PERIOD_PS / 1e3:g} ns "
            "in all). Every test but the last of each block is followed by full scale of the "
            "other sign, as the specification's pattern alternates; the last 0.5 mV test of "
            "each block (the 'junction') is followed by full scale of its own sign. The "
            "receiving "
            "stage (standin.receiver, its loads on the 2.0 V rail) sits on QP/QN. The decision "
            "is read at the strobe instant, the middle of CK's rise 125 ps after the sampling "
            "edge's middle.", "",
            "Least correct-signed level of the 2 mV / 0.5 mV decisions after full scale (mV, "
            "QP - QN times the input's sign; the least over both blocks; a negative level is a "
            f"wrong sign, a level under {valid_mv:g} mV also counts wrong; '(a + b wrong)' "
            f"counts the 2 mV and the 0.5 mV decisions that were wrong, of "
            f"{TESTS_SHORT} and {TESTS_SHORT - 2}; the junction tests apart). With the stage:",
            ""]
    out += decision_table(pat, [n for n in STAGE_POINTS if n in ran])
    out += ["", "The junction tests (0.5 mV, the last of block hi, then full scale low / the "
            "last of block lo, then full scale high; level in mV, wrong count of 2):", ""]
    out += decision_table(pat, [n for n in STAGE_POINTS if n in ran], junction=True)
    out += ["", "With and without the stage (same units, currents and loads):", ""]
    cols = [n for pair in PAIRS for n in pair if n in ran]
    out += decision_table(pat, cols)
    out += ["", "Their junction tests:", ""]
    out += decision_table(pat, cols, junction=True)
    # which block is worse
    blocks = {}
    for r in pat:
        if r["selft"] == 1 and r["length"] == "short":
            for d in D_MV:
                lvl, blk, _ = case_worst(r)[d]
                blocks.setdefault(blk, 0)
                blocks[blk] += 1
    out += ["", "The block that gives the least level, counted over every case and both d "
            f"(selft 1, {SHORT_NS:g} ns runs): after full scale high {blocks.get('hi', 0)}, "
            "after full "
            f"scale low {blocks.get('lo', 0)}.", ""]
    # the neutral check
    neut = [n for n in NEUTRAL_POINTS if cases(pat, n, 1, "neutral")]
    if neut:
        out += ["The neutral check: the same history before each test (full scale of the other "
                "sign), but the sample after each test sits at the tap, so nothing pushes the "
                f"latch while it decides ({TESTS_NEUTRAL} tests a block, 6 at each d; full scale "
                "one sample in three, so the heated side warms less than in the alternation). "
                "Least level 2 mV / 0.5 mV over the nine cases (mV), where, and wrong counts, "
                "beside the alternation's:", "",
                "| point | alternation | wrong | neutral | where (0.5 mV) | wrong |",
                "|---|---|---|---|---|---|"]
        for n in neut:
            cells = []
            for length in ("short", "neutral"):
                lv = [point_worst(pat, n, d, 1, length) for d in D_MV]
                cells.append(f"{_mv(lv[0][1])} / {_mv(lv[1][1])}")
                if length == "neutral":
                    cells.append(f"{lv[1][0][0]} {lv[1][0][1]}, after "
                                 f"{'high' if lv[1][2] == 'hi' else 'low'}")
                cells.append(f"{lv[0][3]} + {lv[1][3]}")
            out.append(f"| {n} | " + " | ".join(cells) + " |")
        out.append("")
    # where the memory sits: the preamp's output at the sampling instant
    out += ["Where the memory sits: the preamp's output difference OP - ON at the sampling "
            "instant of each test (times the input's sign), referred to the input through the "
            "preamp gain of the step run of the same case: d less that is what the previous "
            "full-scale sample still holds at the preamp (electrical and thermal together). "
            "Beside it the same at the latch (LP - LN at the sampling instant through the gain "
            "to the latch tracking, from the step run): what the latch's track phase has not "
            "erased. The largest over the nine cases and both blocks, per point (selft 1):", "",
            "| point | at the preamp, 2 mV tests (mV) | 0.5 mV tests (mV) | where (0.5 mV) "
            "| at the latch, 2 mV tests (mV) | 0.5 mV tests (mV) |",
            "|---|---|---|---|---|---|"]
    for n in ran:
        got, gains = cases(pat, n), cases(stp, n)
        cells = []
        for where in ("op", "lat"):
            vals = {}
            for key, r in got.items():
                if key not in gains:
                    continue
                for o in SIGNS:
                    for d in D_MV:
                        vals[(key, o, d)] = preamp_memory_mv(r, gains[key], o, d, where)
            if not vals:
                break
            for d in D_MV:
                k, v = largest_of({k: v for k, v in vals.items() if k[2] == d})
                cells.append(f"{v:.2f}")
            if where == "op":
                cells.append(f"{k[0][0]}, {k[0][1]} tap, after full scale "
                             f"{'high' if k[1] == 'hi' else 'low'}")
        if len(cells) == 5:
            out.append(f"| {n} | " + " | ".join(cells) + " |")
    out.append("")
    # split
    split = [n for n in SPLIT_PATTERN if cases(pat, n, 0)]
    if split:
        out += ["Split of the two mechanisms in the pattern (self-heating on / off, the least "
                "level over the nine cases, mV, and where):", "",
                "| point | d | selft 1 | selft 0 |", "|---|---|---|---|"]
        for n in split:
            for d in D_MV:
                cells = []
                for st_ in (1, 0):
                    key, lvl, blk, wrong = point_worst(pat, n, d, st_)
                    cells.append(f"{_mv(lvl)} ({key[0]}, {key[1]}, after {blk}; {wrong} wrong)")
                out.append(f"| {n} | {d:g} mV | " + " | ".join(cells) + " |")
        out.append("")
    # long check
    longs = [r for r in pat if r["length"] == "long"]
    if longs:
        out += [f"The 25 ns check: the same pattern with {TESTS_LONG} tests a block (each block "
                "25 ns, its periodic thermal steady state), middle tap; least levels 2 mV / "
                f"0.5 mV (mV) and wrong counts beside the {SHORT_NS:g} ns run of the same case:",
                "", f"| point | corner | {SHORT_NS:g} ns | 25 ns a block | same verdicts |",
                "|---|---|---|---|---|"]
        for r in longs:
            short = cases(pat, r["point"]).get((r["corner"], r["tap"]))
            wl = case_worst(r)
            txt_l = f"{_mv(wl[2.0][0])} / {_mv(wl[0.5][0])} ({wl[2.0][2]} + {wl[0.5][2]} wrong)"
            if short is None:
                out.append(f"| {r['point']} | {r['corner']} | not run | {txt_l} | - |")
                continue
            ws = case_worst(short)
            txt_s = f"{_mv(ws[2.0][0])} / {_mv(ws[0.5][0])} ({ws[2.0][2]} + {ws[0.5][2]} wrong)"
            same = same_verdicts(short, r)
            out.append(f"| {r['point']} | {r['corner']} | {txt_s} | {txt_l} | "
                       f"{'yes' if same else 'no'} |")
        out += ["", "'Same verdicts': for each d, all right in both or all wrong in both.", ""]
    # ---- (b)
    out += ["## (b) After a long dwell at full scale: `thermal_tail`", "",
            "Method: four stand-ins in one run, clock held in track. For each sign a 'dwell' "
            "copy has its operating point at full scale (the long dwell), a 'sample' copy has "
            "it at the tap and sees one period of full scale; both ramp to the tap at the same "
            f"instant. Each copy's output difference is referred to the input through the gain "
            f"measured in the same run (+{GAIN_MV:g} mV on every copy at {GAIN_PS / 1e3:g} ns, "
            f"read {GAIN_READ_PS:g} ps later): OP - ON through the preamp's gain, LP - LN (the "
            "latch tracking) through the gain to the latch. `thermal_tail` of a sign is the "
            "dwell copy's latch-referred shift less the sample copy's at the next sampling "
            f"instant ({PERIOD_PS - EDGE_PS / 2:g} ps after the ramp starts): what the dwell "
            "adds to one full-scale sample, the difference architecture 7's thermal_tail row "
            "names (the trip after an operating point at full scale against the trip after one "
            "sample), read here without a trip search. Positive: toward the dwell's sign, "
            "against the next "
            "decision of the other sign.", "",
            "thermal_tail after full scale high / low (mV):", ""]
    out += tail_table(stp, [n for n in ran])
    # largest per point
    out += ["", "The larger sign per point (over its nine cases), and the preamp-referred share:",
            "", "| point | thermal_tail (mV) | where | preamp-referred (mV) | preamp gain "
            "| decay time of the dwell shift, from 1 to 4 ns after the step (ns) |",
            "|---|---|---|---|---|---|"]
    for n in ran:
        got = cases(stp, n)
        if not got:
            continue
        key, val = largest_of({k: case_tail(r)[1] for k, r in got.items()})
        sign = case_tail(got[key])[0]
        pre = largest_of({k: case_tail(r, "tail_pre")[1] for k, r in got.items()})[1]
        gains = [r["gain_pre"] for r in got.values()]
        decays = [decay_ns(r, s) for r in got.values() for s in SIGNS]
        out.append(f"| {n} | {val:.2f} | {key[0]}, {key[1]} tap, after full scale "
                   f"{'high' if sign == 'hi' else 'low'} | {pre:.2f} | {min(gains):.2f} - "
                   f"{max(gains):.2f} | {min(decays):.1f} - {max(decays):.1f} |")
    # the heated side's VCE through the range
    vpts = [n for n in ("sizes", "p3322", "p8322", "p3322_nostage") if cases(stp, n)]
    if vpts:
        out += ["", "Through the range (tt): the heated unit's VCE at the full-scale operating "
                "point (V) and the preamp-referred tail (mV), after full scale high / low. High "
                "heats the VIN side at VIN = 1.912 V, whose VCE is smallest; low heats the VREF "
                "side, whose VCE grows as the tap rises. The full scale on the tap's own side is "
                "one LSB from it (high at the top tap, low at the lowest), which steers the pair "
                "only partly, so that side's tail is smaller there; the other side's full scale "
                "is 15 LSB away and adds the electrical share at the lowest tap:", "",
                "| point | tap | VCE high / low (V) | preamp-referred tail high / low (mV) |",
                "|---|---|---|---|"]
        for n in vpts:
            got = cases(stp, n)
            for t in TAPS:
                r = got.get(("tt", t))
                if r is not None:
                    out.append(f"| {n} | {t} | {r['vce_hi_v']:.2f} / {r['vce_lo_v']:.2f} | "
                               f"{r['tail_pre_hi_mv']:.2f} / {r['tail_pre_lo_mv']:.2f} |")
    # split of the step
    offs = [n for n in SPLIT_STEP if cases(stp, n, 0)]
    if offs:
        out += ["", "With self-heating off (selft 0) the same runs give what is electrical: "
                "the largest |thermal_tail| and the sample copy's electrical recovery at the "
                "next sampling instant, over the nine cases: OP - ON referred to the input "
                "(toward the previous sign), the common emitter's and the stage emitters' "
                "(CN - CP) distance from their final values (mV):", "",
                "| point | thermal_tail, selft 0 (largest size) | preamp recovery | ep | cn - cp | "
                "preamp recovery, selft 1 |", "|---|---|---|---|---|---|"]
        for n in offs:
            off = cases(stp, n, 0)
            on = cases(stp, n, 1)
            tl = max(abs(r[f"tail_{s}_mv"]) for r in off.values() for s in SIGNS)
            rp = largest_of({(k, s): abs(r[f"rec_pre_{s}_mv"]) for k, r in off.items()
                             for s in SIGNS})[1]
            re_ = largest_of({(k, s): abs(r[f"rec_ep_{s}_mv"]) for k, r in off.items()
                              for s in SIGNS})[1]
            cvals = {(k, s): abs(r[f"rec_c_{s}_mv"]) for k, r in off.items() for s in SIGNS
                     if not math.isnan(r[f"rec_c_{s}_mv"])}
            rc = f"{largest_of(cvals)[1]:.3f}" if cvals else "no stage"
            rp1 = largest_of({(k, s): abs(r[f"rec_pre_{s}_mv"]) for k, r in on.items()
                              for s in SIGNS})[1] if on else math.nan
            out.append(f"| {n} | {tl:.3f} | {rp:.3f} | {re_:.3f} | {rc} | {rp1:.3f} |")
    # hand check
    on = cases(stp, HAND_CASE[0]).get(HAND_CASE[1:])
    off = cases(stp, HAND_CASE[0], 0).get(HAND_CASE[1:])
    out += ["", f"Hand check ({HAND_CASE[0]}, {HAND_CASE[1]}, {HAND_CASE[2]} tap): the heated "
            f"unit's VBE shift right after the dwell is |dVBE/dT| x rth x Ic x VCE, with rth "
            f"{rth / 1e3:.2f} kK/W from the kit's card (3.26e3 x (4/Nx)^0.9, Nx = 1), Ic and VCE "
            "of one heated unit from the run's own operating point at full scale, dVBE/dT from "
            "the run's two thermometer devices (self-heating off, 1 K apart, at the preamp's "
            "balanced unit current); beside it the dwell copy's preamp-referred shift at the "
            "next sampling instant less the same in the selft 0 run (the electrical share), and "
            "tail_pre (dwell less sample). The sampling instant comes 0.24 ns after the step; "
            "the hand figure leaves out the decay over that time (under 5 % at the card's "
            f"rth x cth of {rth * 1.6e-12 * 0.25 ** 0.95 * 1e9:.1f} ns).", ""]
    if on is None or off is None:
        out.append("Not run: the hand check's selft 1 or selft 0 step run is missing.")
    else:
        out += ["| sign | Ic (uA) | VCE (V) | dVBE/dT (mV/K) | model dT (K) | rth x P (K) | hand "
                "(mV) | run: dwell less electrical (mV) | run: tail_pre (mV) | run / hand |",
                "|---|---|---|---|---|---|---|---|---|---|"]
        for s in SIGNS:
            h = thermal_check(on, off, s, rth)
            out.append(f"| {s} | {on[f'ic_{s}_a'] * 1e6:.1f} | {on[f'vce_{s}_v']:.3f} | "
                       f"{on['dvbe_dt_mv_k']:.3f} | {on[f'tnode_{s}_k']:.3f} | "
                       f"{rth * on[f'ic_{s}_a'] * on[f'vce_{s}_v']:.3f} | {h['hand']:.3f} | "
                       f"{h['dwell']:.3f} | {h['tail_pre']:.3f} | {h['ratio']:.2f} |")
    # ---- VCE
    out += ["", "## Largest VCE", "",
            "Over each run from its operating point on (the first clock edge counts), every "
            "npn13G2 of the deck as written (measure/vce.py's netlist reader): the stand-in's, "
            "the receiving pair on its 2.0 V rail in the pattern runs, the step runs' "
            "thermometers. The largest over each point's runs, which run and where; and the "
            "input devices' VCE at the balanced operating point at the lowest / top tap and "
            "the least over the pattern runs:", "",
            "| point | largest VCE (V) | device | run | where | largest in the pattern runs "
            "(V), device, where | input pair VCE at the lowest / top tap (V) | least input pair "
            "VCE (V) |", "|---|---|---|---|---|---|---|---|"]
    for n in ran:
        allr = [("pattern", r) for r in pat if r["point"] == n] + [
            ("step", r) for r in stp if r["point"] == n]
        kind, top = max(allr, key=lambda x: x[1]["vce_max_v"])
        pat_top = max((r for r in pat if r["point"] == n), key=lambda r: r["vce_max_v"])
        pr = cases(pat, n)
        vin = (" / ".join(f"{pr[(c, t)]['vce_in_op_v']:.2f}" for t in ("low", "top")
                          for c in ("fast_cold",) if (c, t) in pr) + " (fast_cold); "
               + " / ".join(f"{pr[(c, t)]['vce_in_op_v']:.2f}" for t in ("low", "top")
                            for c in ("slow_hot",) if (c, t) in pr) + " (slow_hot)")
        least = min(r["vce_in_min_v"] for r in pr.values()) if pr else math.nan
        out.append(f"| {n} | {top['vce_max_v']:.3f} | {top['vce_device']} | {kind} "
                   f"{top['corner']} {top['tap']} selft {top['selft']} | {top['vce_where']} | "
                   f"{pat_top['vce_max_v']:.3f}, {pat_top['vce_device']}, {pat_top['corner']} "
                   f"{pat_top['tap']}, {pat_top['vce_where']} | {vin} | {least:.2f} |")
    vmax = max(r["vce_max_v"] for r in pat + stp)
    out += ["", f"Largest VCE over every run: {vmax:.3f} V.", ""]
    out += _reading(pat, stp)
    out += ["", "## Not run", "",
            "Mismatch (no seeds: every run is the nominal stand-in), trnoise, the averaging "
            "chain and the ladder's resistance (VREF is an ideal source at the tap), extraction; "
            "the hyst bench's own bisected trips (thermal_tail here is read from the output "
            "difference through the measured gain, with the clock held in track); stage sizes "
            "1 and 3 only at the 3/3/2/2 point; the 25 ns check only at the middle tap of "
            f"{', '.join(LONG_POINTS)}; the neutral check only at {', '.join(NEUTRAL_POINTS)}; "
            f"junction tests only at 0.5 mV; self-heating off only at {', '.join(SPLIT_PATTERN)} "
            f"(pattern) and {', '.join(SPLIT_STEP)} (step). The card gives each device its own "
            "thermal node with no coupling between "
            "neighbours, so interdigitation cannot lower the tail here (architecture 3.1.1).", ""]
    return "\n".join(out) + "\n"


def summary(pat, stp, point):
    """{figure: value} of one point over its nine cases (selft 1, short runs): least in-pattern
    levels (V) and wrong counts at 2 and 0.5 mV, junction wrong count, largest memory at the
    latch at the sampling instant (mV, 0.5 mV tests), largest thermal_tail (mV), largest VCE of
    the pattern runs (V)."""
    got, gains = cases(pat, point), cases(stp, point)
    if not got or not gains:
        raise RuntimeError(f"{point}: no pattern or no step rows")
    out = {}
    for d in D_MV:
        key, lvl, blk, wrong = point_worst(pat, point, d)
        out[f"lvl_{_dtag(d)}"], out[f"wrong_{_dtag(d)}"] = lvl, wrong
        out[f"where_{_dtag(d)}"] = f"{key[0]} {key[1]}"
    out["wrong_jn"] = sum(r["wrong_jn"] for r in got.values())
    out["jn"] = min(min(r["jn_hi"], r["jn_lo"]) for r in got.values())
    out["lat_mem"] = max(preamp_memory_mv(r, gains[k], o, 0.5, "lat")
                         for k, r in got.items() if k in gains for o in SIGNS)
    out["op_mem"] = max(preamp_memory_mv(r, gains[k], o, 0.5, "op")
                        for k, r in got.items() if k in gains for o in SIGNS)
    out["tail"] = max(case_tail(r)[1] for r in gains.values())
    out["vce"] = max(r["vce_max_v"] for r in got.values())
    return out


def _reading(pat, stp):
    """The report's reading of the figures: a summary table per point, then the text."""
    out = ["## What the figures say", "",
           "Per point over its nine cases (selft 1): least in-pattern level at 2 / 0.5 mV (mV) "
           "and wrong decisions; the junction tests' least level and wrong count (of 18); the "
           "largest memory left at the preamp and at the latch at the middle of the sampling "
           "edge (0.5 mV tests, mV at the input; the latch still tracks after that instant, so "
           "a figure over 0.5 does not by itself make the decision wrong); the largest "
           "thermal_tail (mV); the largest VCE of the pattern runs (V):", "",
           "| point | sizes | 2 / 0.5 mV level | wrong | junction level, wrong | memory at the "
           "preamp / latch | thermal_tail | VCE |", "|---|---|---|---|---|---|---|---|"]
    for n in POINTS:
        try:
            f = summary(pat, stp, n)
        except RuntimeError:
            continue
        out.append(f"| {n} | {point_label(n)} | {_mv(f['lvl_2'])} / {_mv(f['lvl_05'])} | "
                   f"{f['wrong_2']} + {f['wrong_05']} | {_mv(f['jn'])}, {f['wrong_jn']} | "
                   f"{f['op_mem']:.2f} / {f['lat_mem']:.2f} | {f['tail']:.2f} | "
                   f"{f['vce']:.2f} |")
    f = {n: summary(pat, stp, n) for n in POINTS if cases(pat, n) and cases(stp, n)}
    need = ("sizes", "sizes_nostage", "sizes_i65", "p3322", "p3322_nostage", "p3322_st1",
            "p3322_st3", "p6422", "p8322", "p8322_f01")
    if any(n not in f for n in need):
        return out + ["", "Not read: a point of the reading has no record."]
    longs = {(r["point"], r["corner"]): r for r in pat if r["length"] == "long"}

    def neutral_wrong(n):
        got = cases(pat, n, 1, "neutral")
        return "not run" if not got else str(sum(case_worst(r)[0.5][2] for r in got.values()))

    def long_wrong(n, c):
        r = longs.get((n, c))
        return "not run" if r is None else str(case_worst(r)[0.5][2])

    pat_vce = max(r["vce_max_v"] for r in pat if POINTS[r["point"]].get("n_stage", 1))
    step_vce = [r["vce_max_v"] for r in stp if POINTS[r["point"]].get("n_stage", 1)]
    nost_vce = max(r["vce_max_v"] for r in pat + stp if not POINTS[r["point"]].get("n_stage", 1))
    tail_pre = {n: largest_of({k: case_tail(r, "tail_pre")[1]
                               for k, r in cases(stp, n).items()})[1] for n in f}
    off = {k: r for k, r in cases(stp, "p3322", 0).items()}
    elec = max(abs(r[f"tail_{sg}_mv"]) for r in off.values() for sg in SIGNS) if off else math.nan
    off_s = cases(stp, "sizes", 0)
    elec_s = max(abs(r[f"tail_{sg}_mv"]) for r in off_s.values() for sg in SIGNS) if off_s \
        else math.nan
    decays = [decay_ns(r, sg) for r in stp if r["selft"] == 1 for sg in SIGNS]
    hand = [thermal_check(cases(stp, HAND_CASE[0])[HAND_CASE[1:]],
                          cases(stp, HAND_CASE[0], 0)[HAND_CASE[1:]], sg, card_rth(1))["ratio"]
            for sg in SIGNS]
    w = lambda n: f"{f[n]['wrong_2']} + {f[n]['wrong_05']}"  # noqa: E731
    text = [
        "**The stage keeps the memory rows; the failures come from the loads and the latch's "
        "units.** At the same units, currents and loads the in-pattern levels with and without "
        f"the stage agree to a few mV (sizes: {w('sizes')} wrong with it, {w('sizes_nostage')} "
        f"without; 3/3/2/2: {w('p3322')} with it, {w('p3322_nostage')} without, the stage "
        "better at slow_hot's lowest tap and at fast_cold). The stage's size hardly matters "
        f"(3/3/2/2 with 1, 2, 3 units: memory at the preamp {f['p3322_st1']['op_mem']:.2f}, "
        f"{f['p3322']['op_mem']:.2f}, {f['p3322_st3']['op_mem']:.2f} mV; thermal_tail "
        f"{f['p3322_st1']['tail']:.2f}, {f['p3322']['tail']:.2f}, "
        f"{f['p3322_st3']['tail']:.2f} mV). "
        f"Without it the input range 1.4-1.912 V puts the off input device at VCE "
        f"{nost_vce:.2f} V (its collector at VDD), over the 1.5 V ceiling; with it the largest "
        f"VCE of the pattern runs is {pat_vce:.2f} V (clock pair or receiving pair), and up to "
        f"{max(step_vce):.2f} V in the step runs, the VREF-side input "
        "device just after the step from a long dwell at full scale high (its collector is the "
        "stage's emitter, which carries no current during the dwell; its emitter falls with "
        "VIN).", "",
        "**The starting point (design/start_sizes.json) fails memory, electrically.** 4/2/4/4/2 units, "
        f"0.4 / 0.6 mA, R0 400, RL 500 ohm: {w('sizes')} decisions wrong (2 mV + 0.5 mV: every "
        "0.5 mV decision at tt and slow_hot and most at fast_cold, every 2 mV decision at "
        "slow_hot), the same with self-heating "
        f"off; the latch still holds {f['sizes']['lat_mem']:.1f} mV (input-referred) of the "
        f"previous sample at the sampling instant, the preamp {f['sizes']['op_mem']:.1f} mV. "
        "At 3.1.1's currents and loads (0.6 / 0.5 mA, R0 300, RL 400) the same units improve "
        f"to {f['sizes_i65']['lat_mem']:.1f} mV and still fail at slow_hot ({w('sizes_i65')} "
        "wrong). The points with 3 track and 2 cross units decide every in-pattern 2 mV "
        "and 0.5 mV sample right at the nine cases: 3/3/2/2 (least level "
        f"{_mv(f['p3322']['lvl_05'])} mV, fast_cold), 8/3/2/2 ({_mv(f['p8322']['lvl_05'])} mV; "
        f"{_mv(f['p8322_f01']['lvl_05'])} mV with 0.1 mA followers); 6/4/2/2 has "
        f"{f['p6422']['wrong_05']} wrong 0.5 mV decisions at slow_hot's lowest tap. The "
        "fast_cold levels (about 135-140 mV) sit close to the 125 mV valid level at every "
        "point with RL 400 ohm and 0.5 mA.", "",
        "**The next sample reaches the deciding latch.** The input moves right after the "
        "sampling edge, and its full-scale swing reaches the regenerating latch, pushing it "
        "away from the new input's sign (the path was not split here; the track pair, whose "
        "bases are OP/ON, is the likely one). In the blocks run here (full scale of one sign, "
        "then the test, repeated) the next sample is full scale of the other sign, so it "
        "pushes toward the right answer. The specification's wording (each decision after a "
        "full-scale sample of the other sign) also admits the alternation full scale high, "
        "tap - d, full scale low, tap + d, in which every test is followed by full scale of its "
        "own sign: every test is then a junction test. The junction tests take the push "
        "against them: 3/3/2/2 gets "
        f"{f['p3322']['wrong_jn']} of 18 wrong, 6/4/2/2 {f['p6422']['wrong_jn']}, 8/3/2/2 "
        f"{f['p8322']['wrong_jn']} ({f['p8322_f01']['wrong_jn']} with 0.1 mA followers, all at "
        "slow_hot), the sizes point all 18. With nothing after the test (the neutral check, a "
        "sample at the tap after each test) 3/3/2/2 and 8/3/2/2 decide every 0.5 mV sample "
        f"right at the nine cases ({neutral_wrong('p3322')} and {neutral_wrong('p8322')} wrong), "
        "so their in-pattern verdicts do not rest on the blocks' push; the junction "
        "failures are the input's feedthrough into the latch while it regenerates, a mechanism "
        "beside memory, and a decide bench that runs the alternation above meets it at every "
        "test. Memory itself: the "
        "preamp still holds "
        f"{f['p3322']['op_mem']:.2f} mV (3/3/2/2) and {f['p8322']['op_mem']:.2f} mV (8/3/2/2) "
        "of the previous sample at the middle of the sampling edge, input-referred.", "",
        "**The thermal steady state changes the 0.5 mV verdicts at 3/3/2/2.** In the 25 ns "
        "check its middle-tap 0.5 mV decisions turn wrong 15-20 ns into a block "
        f"(tt {long_wrong('p3322', 'tt')}, fast_cold {long_wrong('p3322', 'fast_cold')} "
        "wrong in 25 ns a block, junctions apart): the preamp's output at the sampling instant "
        "drifts to the wrong sign from about 10 ns as the heated side warms, and the next "
        "sample's push carries the latch a few ns longer. Its short runs' 0.5 mV verdicts do "
        "not hold at the pattern's thermal steady state; 6/4/2/2 and 8/3/2/2 (both follower "
        "currents) keep every verdict at 25 ns. The dwell shift decays with "
        f"{min(decays):.0f}-{max(decays):.0f} ns in these runs (the card's rth x cth is 4.9 ns), "
        "so a pattern much shorter than 25 ns does not reach that state.", "",
        "**thermal_tail** (long dwell, latch-referred) is "
        f"{f['p3322']['tail']:.1f} mV at 3/3/2/2, {f['p8322']['tail']:.1f} at 8/3/2/2, "
        f"{f['p6422']['tail']:.1f} at 6/4/2/2 and {f['sizes']['tail']:.1f} at the sizes point; "
        "its preamp-referred share falls with the preamp's units (3 units "
        f"{tail_pre['p3322']:.2f}, 6 units {tail_pre['p6422']:.2f}, 8 units "
        f"{tail_pre['p8322']:.2f} mV); the rest arises after the preamp (the latch tracking: its "
        "track pair's heating and its own recovery, not split further). At the lowest tap after "
        "full scale high part of it is electrical (self-heating off: up to "
        f"{elec:.2f} mV at 3/3/2/2, {elec_s:.1f} mV at the sizes point); there VIN at 1.912 V "
        "stands above the input device's collector, which the stage holds at VDD - VBE (least "
        "input pair VCE 0.35-0.5 V in the runs), and the long dwell and the single sample leave "
        "it in different states: a reading of the figures, not a split made here. The hand "
        "check at the sizes point, tt, middle tap, gives run / hand "
        f"{hand[0]:.2f} (full scale high) and {hand[1]:.2f} (low).", "",
        "**For the next issue's sizing**: keep the stage (2 units; 1 and 3 change little); "
        "3 track and 2 cross units on RL 400 ohm, R0 300 ohm; the preamp at 0.6-0.8 mA with "
        "more units (8/3/2/2 at 0.8 / 0.5 mA keeps the 25 ns verdicts and the neutral check's, "
        f"has the fewest wrong junction tests, {f['p8322']['wrong_jn']} of 18, and lowers the "
        "preamp-referred tail "
        f"from {tail_pre['p3322']:.2f} to {tail_pre['p8322']:.2f} mV against 3 units; 6/4/2/2 "
        "also keeps the 25 ns verdicts at the middle tap but fails at slow_hot's lowest); "
        "weigh the fast_cold level margin (135-140 mV against 125 mV), the input "
        "pair's least VCE at the top of the range (down to 0.35 V with 8 units), and the step "
        f"runs' {max(step_vce):.2f} V after a long dwell. The decide and hyst benches should "
        "run the pattern "
        "for 25 ns or more and in both sequences (the blocks, where the next sample helps, "
        "and the alternation, where it pushes against every test), and say which each "
        "verdict comes from; the input's feedthrough into the regenerating latch (the junction "
        "tests: 3 of 18 wrong at the best point here) is a row-deciding mechanism for the "
        "sizing to weigh with the track pair's size, the latch's tail and the input edge, as "
        "the kick is.",
    ]
    return out + [""] + text


DECK_CASE = ("sizes", "tt", "mid")     # the committed decks: one of each kind


def deck_texts(case=DECK_CASE):
    """{file name: text} of one pattern deck and one step deck as the recorded run writes them,
    its vector list filled in, the kit's model folder written as $PDK_ROOT/...; the committed
    copies under study/memory/ show what each run simulates."""
    name, corner, tap_where = case
    out = {}
    for kind, text in (("pattern", pattern_deck(name, corner, tap_where)[0]),
                       ("step", step_deck(name, corner, tap_where))):
        probe = RUNS / f"deck_{kind}" / "probe.sp"
        probe.parent.mkdir(parents=True, exist_ok=True)
        probe.write_text(text.replace("$ROOT", str(ROOT)))
        extra = (PATTERN_EXTRA if kind == "pattern" else
                 [f"x{c}.{n}" for c in STEP_COPIES for n in ("op", "on", "lp", "ln", "ep", "cn",
                                                           "cp")])
        _, nodes = _vectors(probe, extra)
        text = text.replace("@VECTORS@", " ".join(f"v({n})" for n in nodes))
        out[f"{kind}_{name}_{corner}_{tap_where}.sp"] = text.replace(
            str(kitsim.MODELS), "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models")
    return out


def write_decks():
    DATA.mkdir(parents=True, exist_ok=True)
    for fname, text in deck_texts().items():
        (DATA / fname).write_text(text)


def main(argv):
    if argv == ["--record"]:
        record()
        write_decks()
    elif argv in (["--record-long"], ["--record-neutral"]):
        record_part(argv[0].split("-")[-1])
    elif argv:
        sys.exit("usage: python3 study/memory.py [--record | --record-long | --record-neutral]")
    REPORT.write_text(report())
    print(f"wrote {REPORT.relative_to(ROOT)}")


if __name__ == "__main__":
    main(sys.argv[1:])
