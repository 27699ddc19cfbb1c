#!/usr/bin/env python3
"""Reader of the clocked trip searches: the post script of the offset and hyst benches
(benches/offset.sp, benches/hyst.sp, their search benches/lib/trip_search.inc).

Usage: python3 measure/trip.py offset SIGNOFF_DIR
       python3 measure/trip.py hyst SIGNOFF_DIR
(reads SIGNOFF_DIR/run.sp, the records BENCH_steps.txt and the raw file BENCH.raw)

One source for the search: this module holds its timing (the step's and the pattern's, the
strobe), its starts, steps, stop and span; tests/test_trip.py holds the decks' lines to them.
Every run is read in three parts, and any of them that does not hold stops the reading:
  1. the records: the search replayed here from the recorded decisions must give the tests the
     deck made, in order, and the results it wrote (the first test, the steps outward, the
     bisection, the stop, the span, the count limit); every trip must end with a bracket no
     wider than its stop (the search tests only inside its bracket, so a trip's decisions are
     monotonic in the offset by construction);
  2. the raw file against the records: each test's VIN on its sampling edge is the tap plus its
     offset (the full-scale sample before it at its level, and in step mode the operating point
     at its level), the clock is where the schedule puts it either side of each sampling edge
     and strobe, and QP3 - QN3 at the strobe is the recorded decision;
  3. the VCE meter (measure/vce.py) over every npn13G2 of the run and every plot (the DC sweep,
     the transients, their operating points).
A decision is the sign of QP3 - QN3 at the strobe, the middle of CK's rise that ends the test's
latch phase (doc/design_review.rst case 1); offsets are VIN's distance from the tap. A trip's
figure is its bracket's middle.

Figures (stdout, `name = value`, mV and V):
  offset: vos_mv (the mean of trip 0's and trip 1's middles: after full scale high and after
          full scale low, so the trip approached from both sides and averaged), trip_hi_mv,
          trip_lo_mv, dc_trip_mv (the track-mode trip, from two DC points, the search started
          from), vce_max_v
  hyst:   hyst_mv (|trip 0 - trip 1|), thermal_tail_mv (the larger of |trip 2 - trip 0| and
          |trip 3 - trip 1|: what an operating point at full scale, the long dwell, adds to one
          full-scale sample), trip_hi_mv, trip_lo_mv, trip_hi_dwell_mv, trip_lo_dwell_mv,
          vce_max_v
The search's details (each trip's tests, brackets, the least |QP3 - QN3| at a strobe, the VCE
meter's device) go to stderr. A reading that cannot be made ends with exit code 1, a one-line
reason on stderr and nothing on stdout.

numpy is the only third-party import.
"""
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

if __name__ == "__main__":
    sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure import slice_point  # noqa: E402
from measure import vce  # noqa: E402

NETLIST = "run.sp"

# ---- timing (benches/lib/trip_search.inc, benches/offset.sp, benches/hyst.sp)
PERIOD_PS = 250.0          # 4 GS/s
EDGE_PS = 25.0             # clock and input edges
FIRST_FALL_PS = 252.5      # CK's first fall begins: sampling edge 0
FS_RAMP_PS = 2.5           # the full-scale sample's ramp begins (from the operating point)
STEP_STOP_PS = 657.5       # a step's transient ends 5 ps after the strobe's clock edge ends
CYCLE_PS = 1000.0          # the pattern: full scale high, trip 0's test, full scale low, trip 1's
PATTERN_REPEAT_PS = 52.5   # the pattern's PWL repeats its cycle from here (r=)

# ---- the search (benches/offset.sp, benches/hyst.sp set these in their .control blocks)
SPAN_V = 32e-3             # no test beyond the tap +- SPAN_V
NMAX = 24                  # the most tests one trip may run
STOP_MISMATCH_V = 0.5e-3   # the bracket of a mismatch sample (doc/design_review.rst case 3)
STOP_NOMINAL_V = 0.05e-3   # the bracket of a run without mismatch
FIRST_STEP_V = {STOP_MISMATCH_V: 0.5e-3, STOP_NOMINAL_V: 0.1e-3}   # offset bench, by bracket
HYST_FIRST_STEP_V = (0.1e-3, 0.1e-3, 0.4e-3, 0.4e-3)               # hyst bench, by trip
PROBE_V = 1e-7             # the mismatch probe's |dVBE| above which the run is a mismatch sample
DC_STEP_V = 1e-3           # the DC trip's second point, above the tap
DC_FAR_V = 4e-3            # a line's zero past this, or a line that does not rise: a sweep
DC_SWEEP = (32e-3, 1e-3)   # that sweep, from the tap on the trip's side: (span, step)
# the hyst bench's trips: (full-scale sign before its tests, operating point at full scale)
HYST_TRIPS = ((1, False), (-1, False), (1, True), (-1, True))

LEVEL_TOL_V = 10e-6        # VIN against the schedule
DQ_TOL_V = 1e-5            # QP3 - QN3 at the strobe against the record (six digits)
CLOCK_MID_TOL = 0.02       # CK - CKB at an edge's middle, as a fraction of the swing


class TripError(Exception):
    """The reading cannot be made; the message says why, on one line."""


# ---- timing

def sample_edge_ps(k):
    """The middle of sampling edge k (CK's fall), k = 0 for the first full-scale sample."""
    return FIRST_FALL_PS + EDGE_PS / 2 + k * PERIOD_PS


def strobe_ps(k):
    """Sample k's strobe: the middle of the clock edge that ends its latch phase."""
    return sample_edge_ps(k) + PERIOD_PS / 2


def pattern_sample(trip, j):
    """The sample number of trip `trip`'s test j in the pattern (0: 4j + 1, 1: 4j + 3)."""
    if trip not in (0, 1) or j < 0:
        raise ValueError(f"no pattern sample for trip {trip!r}, test {j!r}")
    return 4 * j + 1 + 2 * trip


def pattern_stop_ps(k):
    """The search's k-th stop in the pattern: the strobe of trip k mod 2's test k // 2."""
    return strobe_ps(pattern_sample(k % 2, k // 2))


def _ps(t):
    return f"{t:g}p"


def pattern_pwl():
    """The offset deck's three PWL sources, as text: (vpat, vga, vgb)."""
    fs = {1: "{vin_hi}", -1: "{vin_lo}"}
    e = EDGE_PS
    # the cycle from the end of the first full-scale ramp: each sample's level from the end of
    # the previous sampling edge (a ramp of EDGE_PS) to the end of its own
    t0 = FS_RAMP_PS + e
    ends = [sample_edge_ps(k) + e / 2 for k in range(4)]       # 277.5 527.5 777.5 1027.5
    pat = [(0, "{tap}"), (FS_RAMP_PS, "{tap}"), (t0, fs[1]), (PATTERN_REPEAT_PS, fs[1]),
           (ends[0], fs[1]), (ends[0] + e, "{tap}"), (ends[1], "{tap}"), (ends[1] + e, fs[-1]),
           (ends[2], fs[-1]), (ends[2] + e, "{tap}"), (ends[3], "{tap}"), (ends[3] + e, fs[1])]
    if not math.isclose(ends[3] + e - PATTERN_REPEAT_PS, CYCLE_PS):
        raise ValueError("the pattern's cycle does not repeat in CYCLE_PS")

    def text(points):
        return "pwl(" + " ".join(f"{0 if t == 0 else _ps(t)} {v}" for t, v in points) \
            + f" r={_ps(PATTERN_REPEAT_PS)})"
    ga = [(0, 0), (PATTERN_REPEAT_PS, 0), (ends[0], 0), (ends[0] + e, 1), (ends[1], 1),
          (ends[1] + e, 0), (ends[3] + e, 0)]
    gb = [(0, 0), (PATTERN_REPEAT_PS, 0), (ends[2], 0), (ends[2] + e, 1), (ends[3], 1),
          (ends[3] + e, 0)]
    return text(pat), text(ga), text(gb)


def step_pwl():
    """The hyst deck's step: (vvin's PWL, vtst's PWL) as text, trip 0's first step."""
    end0 = sample_edge_ps(0) + EDGE_PS / 2
    vin = (f"pwl(0 {{tap}} {_ps(FS_RAMP_PS)} {{tap}} {_ps(FS_RAMP_PS + EDGE_PS)} {{vin_hi}} "
           f"{_ps(end0)} {{vin_hi}} {_ps(end0 + EDGE_PS)} {{tap}})")
    tst = f"pwl(0 0 {_ps(end0)} 0 {_ps(end0 + EDGE_PS)} 0)"
    return vin, tst


# ---- the search, replayed

@dataclass(frozen=True)
class Trip:
    """A trip's search: its start, first step, stop and what it found."""
    start: float
    step: float
    stop: float
    tests: tuple       # ((offset, dq), ...) in the order made
    ok: bool
    lo: float
    hi: float

    @property
    def middle(self):
        return (self.lo + self.hi) / 2


def replay(start, step, stop, decide, span=SPAN_V, nmax=NMAX):
    """The search of benches/lib/trip_search.inc for one trip: [(offset, dq)] of the tests it
    makes and (ok, lo, hi), with decide(offset) -> dq giving each decision (dq > 0: high). The
    deck's own arithmetic: a thousandth over the stop for rounding, the span's edge at
    0.999999."""
    if not (stop > 0 and step > 0 and span > 0 and nmax >= 1):
        raise ValueError("stop, step, span and nmax must be > 0")
    x, s = start, step
    lo = hi = 0.0
    has_lo = has_hi = False
    tests = []
    while True:
        dq = decide(x)
        tests.append((x, dq))
        if dq > 0:
            hi, has_hi = x, True
        else:
            lo, has_lo = x, True
        done = ok = False
        if has_lo and has_hi:
            if hi - lo <= stop * 1.001:
                done = ok = True
            else:
                x = (lo + hi) / 2
        else:
            if has_hi:
                done = hi <= -span * 0.999999
                x = max(hi - s, -span)
            else:
                done = lo >= span * 0.999999
                x = min(lo + s, span)
            s *= 2
        if len(tests) >= nmax:
            done = True
        if done:
            return tests, (ok, lo, hi)


# ---- the records

def _floats(words, n, line):
    if len(words) != n:
        raise TripError(f"garbled record {line!r}")
    try:
        out = [float(w) for w in words]
    except ValueError:
        raise TripError(f"garbled record {line!r}") from None
    if not all(math.isfinite(v) for v in out):
        raise TripError(f"a value that is not finite in record {line!r}")
    return out


def read_records(path, bench):
    """{'dc': [(step, d0, d1, trip, probe)], 'sweep': [(end, found, trip)], 'stop': W, 'mode':
    'pattern'|'step', 'tests': [(trip, offset, dq)], 'results': {trip: (ok, lo, hi)}} from a
    records file. Fails on a
    missing file, another bench's records, a garbled line, or a run that did not reach 'end'."""
    path = Path(path)
    if not path.is_file():
        raise TripError(f"the search's records {path.name} are missing: the run did not search")
    lines = [ln.strip() for ln in path.read_text(errors="replace").splitlines() if ln.strip()]
    if not lines or lines[0] != f"bench {bench}":
        raise TripError(f"{path.name} does not start with 'bench {bench}'")
    rec = {"dc": [], "sweep": [], "stop": None, "mode": None, "tests": [], "results": {}}
    ended = False
    for line in lines[1:]:
        words = line.split()
        head = words[0]
        if ended:
            raise TripError(f"a record after 'end': {line!r}")
        if head == "end":
            if len(words) > 1:
                raise TripError(f"garbled record {line!r}")
            ended = True
        elif head == "dc":
            rec["dc"].append(tuple(_floats(words[1:], 5, line)))
        elif head == "sweep":
            rec["sweep"].append(tuple(_floats(words[1:], 3, line)))
        elif head == "search":
            if len(words) != 3 or words[1] not in ("pattern", "step"):
                raise TripError(f"garbled record {line!r}")
            rec["mode"] = words[1]
            rec["stop"] = _floats(words[2:], 1, line)[0]
        elif head == "test":
            trip, x, dq = _floats(words[1:], 3, line)
            rec["tests"].append((int(trip), x, dq))
        elif head == "result":
            trip, ok, lo, hi = _floats(words[1:], 4, line)
            rec["results"][int(trip)] = (bool(ok), lo, hi)
        else:
            raise TripError(f"garbled record {line!r}")
    if not ended:
        raise TripError(f"{path.name} has no 'end': the run stopped before the search ended")
    return rec


def dc_trip(d0, d1, step=DC_STEP_V, span=SPAN_V):
    """The DC trip's offset from QP3 - QN3 at the tap (d0) and `step` above it (d1): the zero
    of the line through them, held within +-span; 0 (the tap) when the line does not rise."""
    if not d1 > d0:
        return 0.0
    return max(min(-d0 * step / (d1 - d0), span), -span)


def dc_far(d0, d1, step=DC_STEP_V):
    """True when the two points call for the sweep: the line does not rise, or its zero lies
    past DC_FAR_V."""
    return not d1 > d0 or abs(dc_trip(d0, d1, step)) > DC_FAR_V


def dc_start(rec):
    """(the DC trip's offset, the probe's |dVBE|) from an offset run's 'dc' record and, where
    the two points call for it, its 'sweep' record; the line's zero and the sweep's side are
    recomputed here and held to the deck's."""
    dc, sweeps = rec["dc"], rec["sweep"]
    if len(dc) != 1:
        raise TripError(f"{len(dc)} DC trip records, not one")
    step, d0, d1, trip, probe = dc[0]
    if not math.isclose(step, DC_STEP_V):
        raise TripError(f"the DC trip's second point is {step * 1e3:g} mV above the tap, not "
                        f"{DC_STEP_V * 1e3:g} mV")
    if abs(dc_trip(d0, d1) - trip) > 1e-8 + 1e-4 * abs(trip):
        raise TripError(f"the DC trip {trip * 1e3:g} mV is not the zero of its two points "
                        f"({dc_trip(d0, d1) * 1e3:g} mV)")
    if not probe >= 0:
        raise TripError(f"the mismatch probe reads {probe!r}")
    if not dc_far(d0, d1):
        if sweeps:
            raise TripError("a DC sweep where the two points gave the trip")
        return trip, probe
    if len(sweeps) != 1:
        raise TripError("the two DC points call for a sweep, and the run made none")
    end, found, swept = sweeps[0]
    want = -DC_SWEEP[0] if d0 > 0 else DC_SWEEP[0]
    if not math.isclose(end, want):
        raise TripError(f"the DC sweep went to {end * 1e3:g} mV, the trip's side is "
                        f"{want * 1e3:g} mV")
    if found < 0:
        if not math.isclose(swept, end):
            raise TripError("a sweep with no zero must start the search at the span's edge")
    elif not min(0.0, end) <= swept <= max(0.0, end):
        raise TripError(f"the swept DC trip {swept * 1e3:g} mV lies outside its sweep")
    return swept, probe


def _same(a, b):
    """Two offsets equal as the deck writes them (six significant digits, and the sums the
    search makes of such numbers): within 10 nV, or 1e-5 of the offset."""
    return abs(a - b) <= max(1e-8, 1e-5 * max(abs(a), abs(b)))


def trips(rec, starts, steps, stop):
    """[Trip] replayed from the records: each trip's tests must be the search's, in order, and
    its result the search's. Fails otherwise, and on a trip with no bracket."""
    by_trip = {i: [(x, dq) for t, x, dq in rec["tests"] if t == i] for i in range(len(starts))}
    extra = {t for t, _, _ in rec["tests"]} - set(by_trip)
    if extra:
        raise TripError(f"tests of unknown trips {sorted(extra)}")
    out = []
    for i, (start, step) in enumerate(zip(starts, steps)):
        made = by_trip[i]
        if not made:
            raise TripError(f"trip {i} made no test")
        queue = iter(made)

        def decide(x, i=i, queue=queue):
            try:
                got, dq = next(queue)
            except StopIteration:
                raise TripError(f"trip {i}: the search would test {x * 1e3:.5f} mV next, "
                                "the run did not") from None
            if not _same(got, x):
                raise TripError(f"trip {i}: tested {got * 1e3:.5f} mV where the search tests "
                                f"{x * 1e3:.5f} mV")
            return dq
        tests, (ok, lo, hi) = replay(start, step, stop, decide)
        if len(tests) != len(made):
            raise TripError(f"trip {i}: {len(made)} tests recorded, the search makes "
                            f"{len(tests)}")
        if i not in rec["results"]:
            raise TripError(f"trip {i} has no result record")
        rok, rlo, rhi = rec["results"][i]
        if rok != ok or (ok and not (_same(rlo, lo) and _same(rhi, hi))):
            raise TripError(f"trip {i}: the recorded result differs from the search's")
        if not ok:
            where = "the span" if len(made) < NMAX else f"{NMAX} tests"
            raise TripError(f"trip {i}: no trip bracketed within {where} (the search's span is "
                            f"the tap +-{SPAN_V * 1e3:g} mV)")
        if not hi - lo <= stop * 1.001:
            raise TripError(f"trip {i}: bracket {(hi - lo) * 1e3:.4f} mV, over its stop")
        out.append(Trip(start, step, stop, tuple(made), ok, lo, hi))
    if set(rec["results"]) - set(range(len(starts))):
        raise TripError("a result of an unknown trip")
    return out


# ---- the raw file

class Wave:
    """A transient plot's node voltages with linear interpolation; fails on a missing node, a
    time that does not rise, a value that is not finite or a time outside the plot."""

    def __init__(self, plot):
        if plot.scale != "time":
            raise TripError(f"plot '{plot.name}' has no time scale")
        self.t = np.asarray(plot.vectors["time"], dtype=float)
        if len(self.t) < 2 or not np.all(np.diff(self.t) > 0):
            raise TripError(f"plot '{plot.name}': time does not rise")
        self.v = vce.node_voltages(plot)

    def at(self, node, t_ps):
        if node not in self.v:
            raise TripError(f"the run has no vector of node {node}")
        ts = t_ps * 1e-12
        if not self.t[0] <= ts <= self.t[-1] + 1e-18:
            raise TripError(f"{t_ps:g} ps lies outside the run (to {self.t[-1] * 1e12:.1f} ps)")
        vec = np.asarray(self.v[node], dtype=float)
        if not np.all(np.isfinite(vec)):
            raise TripError(f"node {node}: a value is not finite")
        return float(np.interp(ts, self.t, vec))


def check_level(wave, k, level, what):
    """VIN at sampling edge k (its middle and either end) is `level`."""
    for dt in (-EDGE_PS / 2, 0.0, EDGE_PS / 2):
        got = wave.at("vin", sample_edge_ps(k) + dt)
        if abs(got - level) > LEVEL_TOL_V:
            raise TripError(f"VIN is {got:.6f} V at sampling edge {k} ({what}), the schedule's "
                            f"{level:.6f} V")


def check_clock(wave, samples):
    """CK - CKB positive at t = 0 (track); then for each sample k: positive just before its
    sampling edge and negative just after, negative just before its strobe and positive just
    after, within CLOCK_MID_TOL of the swing of zero at each edge's middle."""
    swing = wave.at("ck", 0.0) - wave.at("ckb", 0.0)
    if not swing > 0:
        raise TripError("CK does not start above CKB (track)")
    side = EDGE_PS / 2 + 1.0
    for k in samples:
        for t_mid, before in ((sample_edge_ps(k), 1), (strobe_ps(k), -1)):
            d = [wave.at("ck", t) - wave.at("ckb", t) for t in (t_mid - side, t_mid, t_mid + side)]
            if not (d[0] * before > 0.9 * swing and d[2] * before < -0.9 * swing
                    and abs(d[1]) < CLOCK_MID_TOL * swing):
                what = "sampling edge" if before > 0 else "strobe"
                raise TripError(f"the clock is not at its {what} at {t_mid:g} ps")


def check_dq(wave, k, dq):
    got = wave.at("qp3", strobe_ps(k)) - wave.at("qn3", strobe_ps(k))
    if abs(got - dq) > DQ_TOL_V + 1e-5 * abs(dq):
        raise TripError(f"QP3 - QN3 at the strobe of sample {k} is {got:.6f} V in the raw file, "
                        f"{dq:.6f} V in the records")


def _split(plots):
    dcs = [p for p in plots if p.name.strip().lower() == "dc transfer characteristic"]
    trans = [p for p in plots if p.name.strip().lower() == "transient analysis"]
    if len(dcs) + len(trans) != len(plots):
        raise TripError("the raw file holds a plot that is neither a DC sweep nor a transient")
    return dcs, trans


def check_pattern(plots, rec, tap, low, high):
    """The offset run's raw file: its DC sweeps (one a record) and one transient that holds
    every test of the pattern (the search's stops: trip k mod 2's test k // 2), read against the
    records."""
    dcs, trans = _split(plots)
    n_dc = len(rec["dc"]) + len(rec["sweep"])
    if len(dcs) != n_dc or len(trans) != 1:
        raise TripError(f"the raw file holds {len(dcs)} DC sweeps and {len(trans)} transients; "
                        f"the records name {n_dc} and 1")
    wave = Wave(trans[0])
    per = {0: [(x, dq) for t, x, dq in rec["tests"] if t == 0],
           1: [(x, dq) for t, x, dq in rec["tests"] if t == 1]}
    samples = []
    for trip, tests in per.items():
        for j, (x, dq) in enumerate(tests):
            k = pattern_sample(trip, j)
            check_level(wave, k - 1, high if trip == 0 else low, "the full-scale sample")
            check_level(wave, k, tap + x, f"trip {trip}'s test {j}")
            check_dq(wave, k, dq)
            samples += [k - 1, k]
    if wave.at("vin", 0.0) - tap > LEVEL_TOL_V or tap - wave.at("vin", 0.0) > LEVEL_TOL_V:
        raise TripError("the operating point's VIN is not the tap")
    check_clock(wave, sorted(set(samples)))


def check_steps(plots, rec, tap, low, high, trip_kinds):
    """The hyst run's raw file: one transient a test, in the records' order, each from its own
    operating point (VIN at t = 0 the tap, or the full scale of a dwell trip), its full-scale
    sample (sampling edge 0) and its test (sampling edge 1)."""
    dcs, trans = _split(plots)
    if dcs or len(trans) != len(rec["tests"]):
        raise TripError(f"the raw file holds {len(dcs)} DC sweeps and {len(trans)} transients; "
                        f"the records name 0 and {len(rec['tests'])}")
    for n, (plot, (trip, x, dq)) in enumerate(zip(trans, rec["tests"])):
        sign, dwell = trip_kinds[trip]
        fs = high if sign > 0 else low
        wave = Wave(plot)
        op = fs if dwell else tap
        if abs(wave.at("vin", 0.0) - op) > LEVEL_TOL_V:
            raise TripError(f"step {n + 1}: the operating point's VIN is not trip {trip}'s")
        check_level(wave, 0, fs, f"step {n + 1}'s full-scale sample")
        check_level(wave, 1, tap + x, f"step {n + 1}'s test")
        check_dq(wave, 1, dq)
        check_clock(wave, [0, 1])


# ---- the figures

def offset_mv(mid_hi, mid_lo):
    """vos_mv from the two trips' middles (V): their mean, in mV."""
    return (mid_hi + mid_lo) / 2 * 1e3


def hyst_figures(mids):
    """(hyst_mv, thermal_tail_mv) from the four trips' middles (V): |trip 0 - trip 1| and the
    larger of |trip 2 - trip 0| and |trip 3 - trip 1|, in mV."""
    m0, m1, m2, m3 = (x * 1e3 for x in mids)
    return abs(m0 - m1), max(abs(m2 - m0), abs(m3 - m1))

def _open(folder, bench, point):
    """(the middle tap, the input range's ends, the run's npn13G2, the records) of a run."""
    folder = Path(folder)
    point = point or slice_point.load()
    low, high = slice_point.full_scale(point)
    devices = vce.parse_netlist(folder / NETLIST)
    rec = read_records(folder / f"{bench}_steps.txt", bench)
    return slice_point.tap(point, "mid"), low, high, devices, rec


def read_offset(folder, point=None):
    """({vos_mv, trip_hi_mv, trip_lo_mv, dc_trip_mv, vce_max_v}, details) of an offset run."""
    tap, low, high, devices, rec = _open(folder, "offset", point)
    start, probe = dc_start(rec)
    if rec["mode"] != "pattern":
        raise TripError("the offset run's search is not in pattern mode")
    stop = STOP_MISMATCH_V if probe > PROBE_V else STOP_NOMINAL_V
    if not math.isclose(rec["stop"], stop, rel_tol=1e-6):
        raise TripError(f"the search stopped at {rec['stop'] * 1e3:g} mV; a "
                        f"{'mismatch sample' if probe > PROBE_V else 'nominal run'} stops at "
                        f"{stop * 1e3:g} mV")
    found = trips(rec, [start] * 2, [FIRST_STEP_V[stop]] * 2, stop)
    plots = vce.read_raw(Path(folder) / "offset.raw")
    check_pattern(plots, rec, tap, low, high)
    vmax, where = vce.vce_max(devices, plots)
    mids = [t.middle for t in found]
    figures = {"vos_mv": offset_mv(*mids), "trip_hi_mv": mids[0] * 1e3,
               "trip_lo_mv": mids[1] * 1e3, "dc_trip_mv": start * 1e3, "vce_max_v": vmax}
    return figures, dict(trips=found, probe=probe, stop=stop, vce_where=where,
                         devices=len(devices))


def read_hyst(folder, point=None):
    """({hyst_mv, thermal_tail_mv, trip_*_mv, vce_max_v}, details) of a hyst run."""
    tap, low, high, devices, rec = _open(folder, "hyst", point)
    if rec["dc"] or rec["sweep"] or rec["mode"] != "step":
        raise TripError("the hyst run's search is not in step mode from the tap")
    if not math.isclose(rec["stop"], STOP_NOMINAL_V, rel_tol=1e-6):
        raise TripError(f"the hyst search stopped at {rec['stop'] * 1e3:g} mV, not "
                        f"{STOP_NOMINAL_V * 1e3:g} mV")
    found = trips(rec, [0.0] * len(HYST_TRIPS), HYST_FIRST_STEP_V, STOP_NOMINAL_V)
    plots = vce.read_raw(Path(folder) / "hyst.raw")
    check_steps(plots, rec, tap, low, high, HYST_TRIPS)
    vmax, where = vce.vce_max(devices, plots)
    m = [t.middle * 1e3 for t in found]
    hyst, tail = hyst_figures([t.middle for t in found])
    figures = {"hyst_mv": hyst, "thermal_tail_mv": tail, "trip_hi_mv": m[0], "trip_lo_mv": m[1], "trip_hi_dwell_mv": m[2],
               "trip_lo_dwell_mv": m[3], "vce_max_v": vmax}
    return figures, dict(trips=found, probe=None, stop=STOP_NOMINAL_V, vce_where=where,
                         devices=len(devices))


READERS = {"offset": read_offset, "hyst": read_hyst}
NAMES = {"offset": ("after full scale high", "after full scale low"),
         "hyst": ("after full scale high", "after full scale low",
                  "after a dwell at full scale high", "after a dwell at full scale low")}


def report(bench, details):
    out = []
    for i, t in enumerate(details["trips"]):
        least = min(abs(dq) for _, dq in t.tests)
        out.append(f"{bench}: trip {i} ({NAMES[bench][i]}): {len(t.tests)} tests from "
                   f"{t.start * 1e3:+.4f} mV, bracket {t.lo * 1e3:+.4f} .. {t.hi * 1e3:+.4f} mV; "
                   f"least |QP3 - QN3| at a strobe {least * 1e3:.1f} mV")
    if details["probe"] is not None:
        kind = "mismatch sample" if details["probe"] > PROBE_V else "nominal run"
        out.append(f"{bench}: probe |dVBE| {details['probe'] * 1e3:.4f} mV: {kind}, bracket "
                   f"{details['stop'] * 1e3:g} mV")
    out.append(f"{bench}: vce: {details['devices']} npn13G2; max set by {details['vce_where']}")
    return out


def main(argv):
    if len(argv) != 2 or argv[0] not in READERS:
        print("usage: trip.py offset|hyst SIGNOFF_DIR", file=sys.stderr)
        return 2
    bench = argv[0]
    try:
        figures, details = READERS[bench](argv[1])
        lines = report(bench, details)
    except Exception as exc:  # a fault of the reader itself too: still one line, still a failure
        return vce.failed(f"trip {bench}", exc, (TripError, vce.VceError, ValueError, OSError))
    for line in lines:
        print(line, file=sys.stderr)
    for name, v in figures.items():
        print(f"{name} = {v:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
