"""Track-mode trips of the slice stand-in: the input offset where V(OP) = V(ON) and where
V(LP) = V(LN).

The stand-in is study/standin.py's (the primitives' schematic forms wired as architecture 3.1
draws the slice, with the common-base stage on the preamp), at the sizes of the slice's one
source, design/start_sizes.json (measure/slice_point.py), any of them overridden by keyword
(standin.sizes: n_pre, n_stage, ..., r0, rl). Its nodes are named in standin.py's docstring: vin,
vref (preamp bases), ep, cn/cp (the stage's emitters), on/op (OP rises when VIN > VREF), ln/lp,
ca/cb/etl, qp/qn, iref. Track mode: CK at ck_hi, CKB at ck_lo (study/start_levels.inc);
VREF at the point's middle tap.

`python3 study/slice_track.py` prints the report fragment from the committed recorded run
(study/slice_track/trips.csv); `python3 study/slice_track.py --record` reruns it (two ngspice
runs side by side; run it under `taskset -c` with two cores of your own).
"""
import concurrent.futures
import math
import os
import sys
import time
from pathlib import Path

import numpy

if __name__ == "__main__":
    sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure import slice_point  # noqa: E402
from study import kitsim, standin  # noqa: E402

RUNS = kitsim.RUNS / "slice_track"
DATA = Path(__file__).resolve().parent / "slice_track"
POINT = slice_point.load(slice_point.START)
VREF = slice_point.tap(POINT, "mid")     # the middle tap, from the slice's point


SPAN_MV = 32.0      # the sweep's half-width: the offset search's span (architecture section 7)
STEP_MV = 0.25      # sweep step; the interpolation error it leaves is estimated per trip
INTERP_MAX_MV = 0.005   # largest interpolation error accepted: a tenth of the 0.05 mV resolution
PORTS = ("qp", "qn", "vdd")   # nodes of standin.devices() that are the bench's, not xs's


def columns(n_stage=None):
    """The sweep file's columns, {node name: ngspice vector} (xs is the stand-in's instance):
    OP, ON, LP, LN and every collector and emitter node of standin.devices(n_stage), the point's
    stage by default."""
    n_stage = standin.sizes(POINT)["n_stage"] if n_stage is None else n_stage
    if n_stage not in slice_point.STAGE_UNITS:
        raise ValueError(f"n_stage = {n_stage!r} must be one of {slice_point.STAGE_UNITS}")
    nodes = dict.fromkeys(["op", "on", "lp", "ln"]
                          + [n for ce in standin.devices(n_stage).values() for n in ce])
    return {n: f"v({n})" if n in PORTS else f"v(xs.{n})" for n in nodes}


COLUMNS = columns()


def trip_deck(corner, seed=None, vos_mv=None, span_mv=SPAN_MV, step_mv=STEP_MV, **over):
    """The deck of one trip search at `corner` (one mismatch sample with `seed`, none without):
    the stand-in at the point's sizes (any overridden by keyword, standin.sizes) in track mode
    (CK at ck_hi, CKB at ck_lo), VREF at the middle tap, VIN = VREF + V(vd), one DC sweep of V(vd)
    over +-span_mv in step_mv steps, written to sweep.dat. The deck also prints each crossing as
    `meas` finds it (linear interpolation), a second reading of the same sweep. With vos_mv (a
    test's known offset), an ideal source sits between the driven VIN and the preamp's base,
    V(base) = V(vin) - vos, so both trips move by +vos_mv."""
    for name, value in (("span_mv", span_mv), ("step_mv", step_mv)):
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
            raise ValueError(f"{name} must be a positive number, not {value!r}")
    if not 4 * step_mv <= span_mv:
        raise ValueError("the sweep needs at least eight steps")
    if vos_mv is not None and not math.isfinite(vos_mv):
        raise ValueError(f"vos_mv must be a finite number, not {vos_mv!r}")
    vdd = standin.corner_vdd(corner)
    sizes = standin.sizes(POINT, **over)
    base = "vin" if vos_mv is None else "vinb"
    offset = "" if vos_mv is None else (
        "* test only: a known input offset in series with VIN, V(vinb) = V(vin) - vos\n"
        f"vtestos vin vinb dc {vos_mv:.9g}m\n")
    vectors = " ".join(columns(sizes["n_stage"]).values())
    return f"""Peaklatch slice stand-in: track-mode trips of the preamp (OP = ON) and the latch (LP = LN), {corner}, seed {seed}
{kitsim.header(corner, seed=seed)}.include $ROOT/study/start_levels.inc
* gmin 1e-15, as benches/clockpair.sp: the off clock side carries pA at fast_cold and the default
* gmin would pull its collector (CB in track mode) down. reltol 1e-4: in a trial at tt, two sweeps
* of one sample agreed on the trip to 0.03 uV with it and to 0.4 uV with the default 1e-3.
.option gmin=1e-15 reltol=1e-4
{standin.standin(POINT, **over)}
{standin.nodesets(vdd, VREF, "xs", POINT, **over)}
vvdd vdd 0 dc {{vdd}}
xs {base} vref ck ckb qp qn vdd 0 slice_standin
* ---- stimulus: track mode, VREF at the middle tap, VIN = VREF + V(vd)
vck ck 0 dc {{ck_hi}}
vckb ckb 0 dc {{ck_lo}}
vvref vref 0 dc {{tap_mid}}
vd vin vref dc 0
{offset}
.control
set num_threads=1
* one sweep only: each point starts from the last, where a second sweep's fresh operating point
* did not always converge with gmin 1e-15 (trial runs)
dc vd -{span_mv:.9g}m {span_mv:.9g}m {step_mv:.9g}m
set wr_singlescale
set wr_vecnames
wrdata sweep.dat {vectors}
let dpre = v(xs.op) - v(xs.on)
let dlat = v(xs.lp) - v(xs.ln)
meas dc xpre when dpre=0
meas dc xlat when dlat=0
let meas_pre_mv = xpre * 1000
let meas_lat_mv = xlat * 1000
echo "meas_pre_mv = $&meas_pre_mv"
echo "meas_lat_mv = $&meas_lat_mv"
.endc
.end
"""


def crossing(x, y):
    """(x0, err): where y crosses zero, by linear interpolation between the two points that
    bracket it, and an estimate of that interpolation's error, |(x0 - xi)(xj - x0) y'' / (2 y')|
    with y'' the larger second difference of the two point triples around the bracket. x must
    rise in equal steps. Fails on fewer than four points, a non-finite value, no crossing, or more
    than one sign change."""
    x = numpy.asarray(x, dtype=float)
    y = numpy.asarray(y, dtype=float)
    if x.ndim != 1 or x.shape != y.shape or len(x) < 4:
        raise ValueError("crossing needs two equal 1-d sequences of at least four points")
    if not (all(map(math.isfinite, x)) and all(map(math.isfinite, y))):
        raise ValueError("a sweep value is not a finite number")
    h = x[1] - x[0]
    if not h > 0 or max(abs(d - h) for d in (x[1:] - x[:-1])) > 1e-6 * h:
        raise ValueError("the sweep must rise in equal steps")
    s = [0 if v == 0 else (1 if v > 0 else -1) for v in y]
    if 0 in s:
        raise ValueError("a sweep point lies exactly on the crossing; shift the sweep")
    changes = [i for i in range(len(s) - 1) if s[i] != s[i + 1]]
    if not changes:
        raise RuntimeError("no crossing in the sweep")
    if len(changes) > 1:
        raise RuntimeError(f"{len(changes)} crossings in the sweep, one expected")
    i = changes[0]
    slope = (y[i + 1] - y[i]) / h
    x0 = x[i] - y[i] / slope
    curv = [abs(y[k - 1] - 2 * y[k] + y[k + 1]) / h ** 2 for k in (i, i + 1)
            if 1 <= k <= len(y) - 2]
    err = abs((x0 - x[i]) * (x[i + 1] - x0) * max(curv) / (2 * slope))
    return float(x0), float(err)


def read_sweep(path, columns=COLUMNS):
    """{'x': [...], node: [...]} from an ngspice wrdata file written with wr_singlescale and
    wr_vecnames (a header line, then one row of numbers a point). Fails on a missing file, a
    missing column, a row of the wrong length or a value that is not a finite number."""
    lines = [ln.split() for ln in Path(path).read_text().splitlines() if ln.strip()]
    if len(lines) < 2:
        raise RuntimeError(f"{path} holds no sweep")
    head = lines[0]
    want = list(columns.values())
    missing = [w for w in want if w not in head]
    if missing:
        raise RuntimeError(f"{path} lacks the columns {missing}")
    rows = []
    for number, row in enumerate(lines[1:], start=2):
        if len(row) != len(head):
            raise RuntimeError(f"{path} line {number}: {len(row)} values, {len(head)} expected")
        try:
            values = [float(v) for v in row]
        except ValueError:
            raise RuntimeError(f"{path} line {number}: not a number: {row}") from None
        if not all(map(math.isfinite, values)):
            raise RuntimeError(f"{path} line {number}: a value is not finite")
        rows.append(values)
    cols = list(zip(*rows))
    out = {"x": list(cols[0])}
    for name, w in zip(columns, want):
        out[name] = list(cols[head.index(w)])
    return out


def trips_from_sweep(sweep, figures=None, interp_max_mv=INTERP_MAX_MV, devices=None):
    """{trip_pre_mv, trip_lat_mv, interp_mv, vce_max_v, vce_device} from one sweep (read_sweep).
    The trips are VIN - VREF (mV) where V(OP) = V(ON) and where V(LP) = V(LN); interp_mv is the
    larger estimated interpolation error; vce_max_v the largest V(C) - V(E) of `devices`
    ({name: (collector, emitter)}; standin.devices at the point's stage by default) at either
    trip. With `figures` (the run's printed meas_pre_mv, meas_lat_mv) each
    trip must agree with ngspice's own reading within 0.001 mV. Fails on an interpolation error
    above interp_max_mv, or as crossing and read_sweep fail."""
    if devices is None:
        devices = standin.devices(standin.sizes(POINT)["n_stage"])
    x = numpy.asarray(sweep["x"]) * 1000.0
    out, errs, vces = {}, [], {}
    for kind, p, n in (("pre", "op", "on"), ("lat", "lp", "ln")):
        trip, err = crossing(x, numpy.asarray(sweep[p]) - numpy.asarray(sweep[n]))
        if figures is not None:
            other = kitsim.figure(figures, f"meas_{kind}_mv")
            if not abs(other - trip) <= 1e-3:
                raise RuntimeError(f"trip_{kind}: {trip} mV from the sweep file, {other} mV "
                                   "from ngspice's meas")
        out[f"trip_{kind}_mv"] = trip
        errs.append(err)
        for d, (c, e) in devices.items():
            v = float(numpy.interp(trip, x, numpy.asarray(sweep[c]) - numpy.asarray(sweep[e])))
            vces[d] = max(v, vces.get(d, -math.inf))
    out["interp_mv"] = max(errs)
    if not out["interp_mv"] <= interp_max_mv:
        raise RuntimeError(f"interpolation error {out['interp_mv']:.3g} mV exceeds "
                           f"{interp_max_mv} mV: use a finer step")
    out["vce_device"], out["vce_max_v"] = worst(vces)
    return out


def worst(values):
    """(name, value) of the largest value in {name: value}; fails on an empty or non-finite one."""
    if not values:
        raise ValueError("no values to pick from")
    for name, value in values.items():
        if not (isinstance(value, (int, float)) and math.isfinite(value)):
            raise ValueError(f"{name} = {value!r} is not a finite number")
    name = max(values, key=lambda k: values[k])
    return name, values[name]


def trip_one(corner, seed, folder, vos_mv=None, span_mv=SPAN_MV, step_mv=STEP_MV, **over):
    """Trips of one sample (seed None: no mismatch) in its own run folder under `folder`, the
    stand-in at the point's sizes with `over` (standin.sizes)."""
    sub = Path(folder) / f"{corner}_{'nominal' if seed is None else f'seed{int(seed)}'}"
    (sub / "sweep.dat").unlink(missing_ok=True)
    n_stage = standin.sizes(POINT, **over)["n_stage"]
    try:
        figures, _ = kitsim.run(trip_deck(corner, seed, vos_mv=vos_mv, span_mv=span_mv,
                                          step_mv=step_mv, **over), sub)
    except RuntimeError as err:
        if "out of interval" in str(err):
            raise RuntimeError(f"no trip crossing within +-{span_mv} mV at {corner}, seed "
                               f"{seed} (run in {sub})") from None
        raise
    sweep = read_sweep(sub / "sweep.dat", columns(n_stage))
    return dict(corner=corner, seed=seed,
                **trips_from_sweep(sweep, figures, devices=standin.devices(n_stage)))


def cores():
    """The cores this process may run on (its affinity), e.g. '6,7'."""
    return ",".join(str(c) for c in sorted(os.sched_getaffinity(0)))


def track_trips(corner, seeds, jobs=2, folder=RUNS, vos_mv=None, span_mv=SPAN_MV,
                step_mv=STEP_MV, **over):
    """Track-mode trips at `corner` for each seed (None = no mismatch), one ngspice run per seed,
    `jobs` runs side by side (at most as many as this process has cores), each in its own folder
    under `folder`. Returns a list of dicts (corner, seed, trip_pre_mv, trip_lat_mv, interp_mv,
    vce_max_v, vce_device) in the order of `seeds`; fails if any run fails."""
    seeds = list(seeds)
    if not seeds:
        raise ValueError("no seeds to run")
    most = len(os.sched_getaffinity(0))
    if not (isinstance(jobs, int) and 1 <= jobs <= most):
        raise ValueError(f"jobs must be a whole number from 1 to {most} (this process's cores)")
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        runs = [pool.submit(trip_one, corner, s, folder, vos_mv, span_mv, step_mv, **over)
                for s in seeds]
        return [r.result() for r in runs]


CSV = DATA / "trips.csv"
COMMAND = "python3 study/slice_track.py --record"
FIELDS = ("corner", "seed", "trip_pre_mv", "trip_lat_mv", "interp_mv", "vce_max_v", "vce_device")
SEEDS = tuple(range(1, 41))


def check_samples(rows):
    """Fails if two different seeds at one corner gave the same preamp trip (to 1e-9 mV): the
    mismatch sections would not be drawing a new sample per seed."""
    seen = {}
    for r in rows:
        if r["seed"] is None:
            continue
        key = (r["corner"], round(r["trip_pre_mv"], 9))
        if key in seen and seen[key] != r["seed"]:
            raise RuntimeError(f"seeds {seen[key]} and {r['seed']} at {r['corner']} gave the "
                               "same trip")
        seen[key] = r["seed"]


def record(path=CSV, corners=None, seeds=SEEDS, jobs=2, folder=RUNS):
    """The recorded run: no mismatch at each corner, then each seed at each corner; writes
    `path` (first line: the command; second: runs and wall time) and returns the rows."""
    corners = list(kitsim.corners()) if corners is None else list(corners)
    start = time.time()
    rows = track_trips(corners[0], [None], jobs, folder)
    for c in corners[1:]:
        rows += track_trips(c, [None], jobs, folder)
    for c in corners:
        rows += track_trips(c, seeds, jobs, folder)
    check_samples(rows)
    wall = time.time() - start
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    lines = [f"# made by: {COMMAND} (under taskset -c {cores()}, {jobs} ngspice runs side "
             "by side)",
             f"# {len(rows)} ngspice runs, {wall:.0f} s wall; corners {', '.join(corners)}; "
             f"seeds {min(seeds)}..{max(seeds)} and none (no mismatch)",
             ",".join(FIELDS)]
    for r in rows:
        lines.append(",".join("none" if r[k] is None else (
            r[k] if isinstance(r[k], str) else f"{r[k]:.6g}") for k in FIELDS))
    path.write_text("\n".join(lines) + "\n")
    return rows


def read_trips(path=CSV):
    """(rows, header comment lines) from a trips file written by record. Fails on a missing
    file, a missing column, a row of the wrong length or a figure that is not a finite number."""
    raw, notes = kitsim.read_records(path, FIELDS, "trips file")
    rows = []
    for rec in raw:
        r = {k: rec[k] for k in FIELDS}
        try:
            r["seed"] = None if r["seed"] == "none" else int(r["seed"])
            for k in ("trip_pre_mv", "trip_lat_mv", "interp_mv", "vce_max_v"):
                r[k] = float(r[k])
                if not math.isfinite(r[k]):
                    raise ValueError(k)
        except ValueError:
            raise RuntimeError(f"{path} row {rec['_row']}: garbled: {rec['_line']}") from None
        rows.append(r)
    return rows, notes


def mean_sigma(values):
    """(mean, sample standard deviation) of at least two finite numbers."""
    values = [float(v) for v in values]
    if len(values) < 2 or not all(map(math.isfinite, values)):
        raise ValueError("mean_sigma needs at least two finite numbers")
    m = sum(values) / len(values)
    return m, math.sqrt(sum((v - m) ** 2 for v in values) / (len(values) - 1))


def recorded_sigmas(corner, path=CSV):
    """{n, mean_pre_mv, sigma_pre_mv, mean_latch_mv, sigma_latch_mv, sigma_diff_mv, run}: the
    recorded run's mismatch samples at `corner` (sigma_diff: latch minus preamp trip; run: the
    command, seeds and file). Fails on fewer than two samples at that corner."""
    rows, notes = read_trips(path)
    mc = [r for r in rows if r["corner"] == corner and r["seed"] is not None]
    if len(mc) < 2:
        raise RuntimeError(f"{path}: {len(mc)} mismatch samples at {corner}, two at least needed")
    pm, ps = mean_sigma([r["trip_pre_mv"] for r in mc])
    lm, ls = mean_sigma([r["trip_lat_mv"] for r in mc])
    _, ds = mean_sigma([r["trip_lat_mv"] - r["trip_pre_mv"] for r in mc])
    seeds = sorted(r["seed"] for r in mc)
    run = (f"`{COMMAND}`, seeds {seeds[0]}..{seeds[-1]} at {corner} "
           f"(study/slice_track/trips.csv; {notes[1].lstrip('# ') if len(notes) > 1 else ''})")
    return dict(n=len(mc), mean_pre_mv=pm, sigma_pre_mv=ps, mean_latch_mv=lm, sigma_latch_mv=ls,
                sigma_diff_mv=ds, run=run)


def report_section(path=CSV):
    """The markdown fragment of the recorded run (for study/offset_budget.md)."""
    rows, notes = read_trips(path)
    corners = list(dict.fromkeys(r["corner"] for r in rows))
    z = standin.sizes(POINT)
    low, high = slice_point.full_scale(POINT)
    made = notes[0].split("(", 1)[1].rstrip(")") if "(" in notes[0] else "as noted in the file"
    out = ["### Track-mode trips of the slice stand-in (study/slice_track.py)", "",
           f"Run: `{COMMAND}` ({made}), data `study/slice_track/trips.csv` "
           f"({notes[1].lstrip('# ') if len(notes) > 1 else 'no run note'}). "
           "The stand-in is study/standin.py's at the starting point (design/start_sizes.json): the "
           "primitives' schematic forms wired as architecture 3.1 draws the slice, preamp "
           f"{z['n_pre']} units a side into a common-base stage of {z['n_stage']} units a side "
           f"(bases on VDD), R0 {z['r0']:g} ohm, track and cross pairs {z['n_trk']} and "
           f"{z['n_crs']} units a side with RL {z['rl']:g} ohm, clock pair {z['n_clk']} units a "
           f"side, followers {z['n_fol']} unit, tails {z['i_pre'] * 1e3:g} / "
           f"{z['i_latch'] * 1e3:g} mA and sinks {z['i_sink'] * 1e3:g} mA from the tail "
           f"mirror, its reference an ideal {z['i_ref'] * 1e3:g} mA; held in track mode (CK at "
           "ck_hi, CKB at ck_lo of study/start_levels.inc), VREF at the middle tap "
           f"({VREF:g} V of the {low:g}-{high:g} V range), "
           f"VIN - VREF swept over +-{SPAN_MV:g} mV in {STEP_MV:g} mV steps; each trip by linear "
           "interpolation (largest estimated interpolation error "
           f"{max(r['interp_mv'] for r in rows):.1g} mV). Preamp trip: V(OP) = V(ON); latch "
           "trip: V(LP) = V(LN) in track, the point the latch regenerates from; their difference "
           "is the track pair's and the RL loads' share, referred to the input. Largest VCE: "
           "every npn13G2 of the stand-in that carries current (standin.devices), at either "
           "trip.", "",
           "| corner | samples | preamp trip mean / sigma (mV) | latch trip mean / sigma (mV) "
           "| latch - preamp sigma (mV) | no mismatch: preamp / latch (mV) | largest VCE at the "
           "trips (V) |", "|---|---|---|---|---|---|---|"]
    for c in corners:
        mc = [r for r in rows if r["corner"] == c and r["seed"] is not None]
        nom = [r for r in rows if r["corner"] == c and r["seed"] is None]
        nom_txt = ("not run" if not nom else
                   f"{nom[0]['trip_pre_mv']:.4f} / {nom[0]['trip_lat_mv']:.4f}")
        allr = mc + nom
        top = max(allr, key=lambda r: r["vce_max_v"])
        if len(mc) >= 2:
            g = recorded_sigmas(c, path)
            seeds = sorted(r["seed"] for r in mc)
            cols = (f"{g['n']} (seeds {seeds[0]}..{seeds[-1]})",
                    f"{g['mean_pre_mv']:+.2f} / {g['sigma_pre_mv']:.2f}",
                    f"{g['mean_latch_mv']:+.2f} / {g['sigma_latch_mv']:.2f}",
                    f"{g['sigma_diff_mv']:.2f}")
        else:
            cols = ("none", "not run", "not run", "not run")
        out.append(f"| {c} | " + " | ".join(cols) +
                   f" | {nom_txt} | {top['vce_max_v']:.3f} ({top['vce_device']}) |")
    nominal = [max(abs(r["trip_pre_mv"]), abs(r["trip_lat_mv"])) for r in rows
               if r["seed"] is None]
    residue = (f"read at most {max(nominal):.1g} mV from zero, the solver's residue (reltol "
               "1e-4)" if nominal else "were not run")
    out += ["", f"Without mismatch the stand-in is symmetric and its trips {residue}. "
            "A 40-sample sigma scatters by about "
            "11 %. Not run here: clocked decisions (the offset bench's own method), the "
            "averaging chain (this is a lone slice), extraction, the latch's own offset in hold "
            "(the cross pair's), which a track-mode trip cannot see."]
    return "\n".join(out) + "\n"


if __name__ == "__main__":
    if sys.argv[1:] == ["--record"]:
        record()
    elif sys.argv[1:]:
        sys.exit(f"usage: python3 study/slice_track.py [--record]")
    print(report_section(), end="")
