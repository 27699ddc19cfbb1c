#!/usr/bin/env python3
"""Decision reader of the decide bench (benches/decide.sp): decide.errors, the least level per
tap, decide.power_mw and decide.vce_max_v from one run.

Usage: python3 measure/decide.py SIGNOFF_DIR     (reads SIGNOFF_DIR/run.sp and decide.raw)

The command (signoff's post script) reads all three taps' rows and the lone slice. read() takes
the copies to read (`copies`, all three unless given), for a run of the deck with fewer rows (the
project's tests run one with the middle row and the lone slice alone): the schedule check, the
noise check, errors and worst_<tap>_mv then cover those rows and the lone slice only; power_mw is
the lone slice's and vce_max_v covers every npn13G2 of the run's netlist, as in the command.

The schedule (one source): this module holds the pattern the deck applies (PERIOD_PS, EDGE_PS,
DELAY_PS, CYCLE, CYCLES, D_V, NT_PS); the deck's input sources are the text pwl_text() writes
and its tran stop is stop_ps() (tests/test_decide.py holds the deck to both), and every run is
checked against schedule() before a decision is read (check_run): each sample's level on the
clean input line through its sampling edge, the middle tap on the middle slice's VREF, the clock
on the right side of zero either side of every sampling edge and strobe instant.

The pattern: the operating point at the tap, then CYCLES times the eight samples of CYCLE and
one more full-scale high sample. CYCLE = full scale high, tap - D, full scale high, tap - D,
full scale low, tap + D, full scale low, tap + D: every 2 mV test comes right after a
full-scale sample of the other sign (the specification's wording), and the sample after it is,
in turn, full scale of the other sign and full scale of the test's own sign (the memory study's
'junction', where the next sample's swing pushes against the test), after full scale high and
after full scale low: four kinds of test, CYCLES of each.

Timing: CK high is track; sampling edge k (k = 0 for the one that samples the operating
point's level) is CK's fall, its middle at sample_ps(k). Sample k's level starts its EDGE_PS
ramp at the end of sampling edge k - 1 and is held through edge k (one period). The decision of
sample k is QP - QN of the measured slice at strobe_ps(k), the middle of the clock edge that
ends its latch phase (CK's rise, half a period after the sampling edge's middle; the strobe of
doc/design_review.rst case 1), interpolated linearly between the run's points. It is correct
when its sign is the sample's and abs(QP - QN) reaches the receiving stage's valid level
(design/slice_sizes.json receiver.valid_v). The level of a decision is QP - QN times the
expected sign: negative for a wrong sign.

Figures (stdout, `name = value`):
  errors          wrong decisions over the three taps, full-scale and test decisions alike
  worst_low_mv, worst_mid_mv, worst_top_mv
                  the least level of each tap's decisions (mV)
  power_mw        the lone slice's supply (IBIAS included): v(vdd1) * -i(vvdd1), averaged over
                  the pattern's whole cycles (from the end of sampling edge 0)
  vce_max_v       the VCE meter (measure/vce.py) over every npn13G2 of run.sp and every point of
                  the tran, its first point (the operating point) included
The raw file holds the .noise's spectrum (one point at NOISE_HZ) and the tran. The noise check
(noise_check): each trnoise source's samples (its node less its clean line, at the multiples of
NT_PS) have the rms that trnoise_amplitude() gives for the .noise's density, within
NOISE_RMS_RANGE, and no two of them correlate past NOISE_CORR_MAX. The decisions per tap and
kind, each wrong one, the noise check and the VCE meter's device go to stderr. Any condition
that stops the reading (a missing or garbled raw file or netlist, a missing plot or node, a run
that does not match the schedule, trnoise sources that are not the sized ones) ends with exit
code 1, a one-line reason on stderr and nothing on stdout.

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
from measure.noise import NoiseError, trnoise_amplitude  # noqa: E402

RAW = "decide.raw"
NETLIST = "run.sp"

PERIOD_PS = 250.0          # 4 GS/s
EDGE_PS = 25.0             # clock and input edges
# CK's first fall begins here. Every clock and input breakpoint then lies 2.5 ps off the trnoise
# sources' NT_PS grid: in trial runs a trnoise sample instant that fell on a clock or input
# breakpoint stopped ngspice with 'timestep too small' (NT 5 ps with the fall at 125 ps, 10 ps
# with the input's corner at 150 ps).
DELAY_PS = 127.5
D_V = 2e-3                 # the specification's overdrive
CYCLE = ("hi", "test", "hi", "test", "lo", "test", "lo", "test")
CYCLES = 4
NT_PS = 10.0               # trnoise sample interval (the deck's .control sets the same)
NOISE_HZ = 1e9             # where the deck reads the input-referred density (mid-band)
# deck copy -> the slice's tap (measure/slice_point.py, tap); the deck's nodes carry the copy's name
COPIES = {"lo": "low", "mid": "mid", "top": "top"}
LONE = "one"               # the lone slice: power
NOISE_LINES = {"lo": ("vinn_lo", "vin_lo"), "mid": ("vinn_mid", "vin_mid"),
               "top": ("vinn_top", "vin_top"), LONE: ("vin1", "vin_mid")}
# the trnoise check: the rms of each source's samples against the sized amplitude, and the
# largest correlation between two sources (independent sources: about 1 / sqrt(samples))
NOISE_RMS_RANGE = (0.85, 1.15)
NOISE_CORR_MAX = 0.25
LEVEL_TOL_V = 10e-6        # an input level on the clean line, against the schedule
CLOCK_MID_TOL = 0.02       # CK - CKB at an edge's middle, as a fraction of the swing


class DecideError(Exception):
    """The reading cannot be made; the message says why, on one line."""


@dataclass(frozen=True)
class Sample:
    k: int            # sample number, from 1
    kind: str         # 'fs' or 'test'
    expected: int     # +1 (VIN above the tap) or -1
    after: str        # the full scale the test comes after ('hi' / 'lo'); the sign for 'fs'
    nxt: str          # a test's next sample: 'other' (full scale of the other sign) or 'own'
    level_v: float    # the input level (V)


# ---- timing

def sample_ps(k):
    """The middle of sampling edge k (CK's fall; k = 0 samples the operating point's level)."""
    return DELAY_PS + EDGE_PS / 2 + k * PERIOD_PS


def strobe_ps(k):
    """Sample k's strobe instant: the middle of the clock edge that ends its latch phase."""
    return sample_ps(k) + PERIOD_PS / 2


def ramp_ps(k):
    """When sample k's level starts its ramp: the end of sampling edge k - 1."""
    return sample_ps(k - 1) + EDGE_PS / 2


def count():
    """The number of samples: CYCLES cycles and one more full-scale high sample."""
    return CYCLES * len(CYCLE) + 1


def stop_ps():
    """The deck's tran stop: 5 ps after the end of the last strobe's clock edge (so that the
    clock is read on both sides of it; 2.5 ps off the trnoise grid, as DELAY_PS)."""
    return strobe_ps(count()) + EDGE_PS / 2 + 5.0


def power_window_ps():
    """(start, end) of the power average: the pattern's whole cycles from the end of sampling
    edge 0 (whole clock periods too)."""
    start = ramp_ps(1)
    return start, start + CYCLES * len(CYCLE) * PERIOD_PS


# ---- the schedule

def _kinds():
    """[(kind, sign)] of samples 1 .. count(): kind 'hi', 'lo' (full scale) or 'test'."""
    seq = list(CYCLE) * CYCLES + ["hi"]
    out, last = [], None
    for s in seq:
        if s == "test":
            if last is None:
                raise ValueError("CYCLE must start with a full-scale sample")
            out.append(("test", -1 if last == "hi" else 1))
        elif s in ("hi", "lo"):
            last = s
            out.append((s, 1 if s == "hi" else -1))
        else:
            raise ValueError(f"unknown sample kind {s!r} in CYCLE")
    return out


def schedule(point, copy):
    """[Sample] of deck copy `copy` ('lo', 'mid', 'top'; LONE reads as 'mid') at the slice's
    point: full scale at the input range's ends, tests D_V from the copy's tap."""
    where = COPIES.get("mid" if copy == LONE else copy)
    if where is None:
        raise ValueError(f"unknown copy {copy!r}; known: {', '.join(COPIES)}, {LONE}")
    tap = slice_point.tap(point, where)
    low, high = slice_point.full_scale(point)
    kinds = _kinds()
    out = []
    for k, (kind, sign) in enumerate(kinds, start=1):
        if kind == "test":
            level = tap + sign * D_V
            after = "hi" if sign < 0 else "lo"
            nxt_sign = kinds[k][1] if k < len(kinds) else None
            nxt = "own" if nxt_sign == sign else "other"
            out.append(Sample(k, "test", sign, after, nxt, level))
        else:
            out.append(Sample(k, "fs", sign, kind, "", high if kind == "hi" else low))
    return out


def _ps(t):
    return f"{t:g}p"


def pwl_text(copy):
    """The deck's PWL for copy `copy`'s clean input line, levels as the deck's parameters: the
    tap until sample 1's ramp, then one cycle from its first full-scale level, repeated (r=)."""
    if copy not in COPIES:
        raise ValueError(f"unknown copy {copy!r}")
    tap = "{tap_" + copy + "}"
    lvl = {"hi": "{vin_hi}", "lo": "{vin_lo}"}
    words = [f"0 {tap}", f"{_ps(ramp_ps(1))} {tap}"]
    last = None
    for j, s in enumerate(CYCLE + (CYCLE[0],), start=1):
        if s == "test":
            v = "{tap_%s%s%gm}" % (copy, "-" if last == "hi" else "+", D_V * 1e3)
        else:
            last, v = s, lvl[s]
        if j > 1:
            words.append(f"{_ps(ramp_ps(j))} {prev}")
        words.append(f"{_ps(ramp_ps(j) + EDGE_PS)} {v}")
        prev = v
    return "pwl(" + " ".join(words) + f" r={_ps(ramp_ps(1) + EDGE_PS)})"


# ---- noise sizing: measure/noise.py's trnoise_amplitude (the noise bench's), one formula for both

# ---- the run

def plots_of(plots):
    """(noise spectrum plot, tran plot) of the run: exactly one of each, and nothing but them."""
    noise = [p for p in plots if p.name.strip().lower() == "noise spectral density curves"]
    tran = [p for p in plots if p.name.strip().lower() == "transient analysis"]
    if len(noise) != 1 or len(tran) != 1 or len(plots) != 2:
        names = ", ".join(f"'{p.name}'" for p in plots) or "none"
        raise DecideError(f"the raw file must hold one noise spectrum and one transient plot "
                          f"(plots: {names})")
    return noise[0], tran[0]


class Wave:
    """A transient plot's vectors by node (v(x) -> 'x', i(x) -> 'i(x)'), with linear
    interpolation. Fails on a missing node, a time that does not rise or a value that is not
    finite."""

    def __init__(self, plot):
        self.t = np.asarray(plot.vectors.get("time"), dtype=float)
        if plot.scale != "time" or self.t.ndim != 1 or len(self.t) < 2:
            raise DecideError(f"plot '{plot.name}' has no time scale")
        if not np.all(np.diff(self.t) > 0):
            raise DecideError(f"plot '{plot.name}': time does not rise")
        self.v = {}
        for name, vec in plot.vectors.items():
            key = name[2:-1] if name.startswith("v(") and name.endswith(")") else name
            self.v[key] = np.asarray(vec, dtype=float)

    def __getitem__(self, node):
        if node not in self.v:
            raise DecideError(f"the run has no vector of node {node}")
        vec = self.v[node]
        if not np.all(np.isfinite(vec)):
            raise DecideError(f"node {node}: a value is not finite")
        return vec

    def at(self, node, t_ps):
        """node at t_ps, by linear interpolation; fails outside the run."""
        ts = t_ps * 1e-12
        if not self.t[0] <= ts <= self.t[-1]:
            raise DecideError(f"{t_ps:g} ps lies outside the run (0 .. {self.t[-1] * 1e12:.1f} ps)")
        return float(np.interp(ts, self.t, self[node]))


def check_copies(copies):
    """The copies to read as a tuple: one or more of COPIES, each once; fails otherwise (the lone
    slice is always read, for the power and its noise source, and is not one of them)."""
    copies = tuple(copies)
    if not copies or len(set(copies)) != len(copies) or not set(copies) <= set(COPIES):
        raise ValueError(f"copies {copies!r}: one or more of {', '.join(COPIES)}, each once")
    return copies


def check_run(wave, point, copies=tuple(COPIES)):
    """Fails unless the run is the schedule: the tran reaches stop_ps(); for each copy of `copies`
    (check_copies; all three unless given), its middle slice's VREF sits on its tap and its clean
    input line holds each sample's level through its sampling edge (LEVEL_TOL_V); CK - CKB is
    positive just before each sampling edge and negative just after it, negative just before
    each strobe instant and positive just after, and within CLOCK_MID_TOL of the swing of zero at
    each edge's middle."""
    if wave.t[-1] * 1e12 < stop_ps() - 0.01:
        raise DecideError(f"the run ends at {wave.t[-1] * 1e12:.1f} ps, before the schedule's "
                          f"{stop_ps():g} ps")
    for copy in check_copies(copies):
        where = COPIES[copy]
        tap = slice_point.tap(point, where)
        got = wave.at(f"x{copy}.vref3", 0.0)
        if abs(got - tap) > LEVEL_TOL_V:
            raise DecideError(f"the {where} row's middle VREF is {got:.6f} V, its tap {tap:.6f} V")
        line = NOISE_LINES[copy][1]
        for s in schedule(point, copy):
            for dt in (-EDGE_PS / 2, 0.0, EDGE_PS / 2):
                got = wave.at(line, sample_ps(s.k) + dt)
                if abs(got - s.level_v) > LEVEL_TOL_V:
                    raise DecideError(
                        f"{line} is {got:.6f} V at sampling edge {s.k} "
                        f"({sample_ps(s.k) + dt:g} ps), the schedule's level {s.level_v:.6f} V")
    swing = wave.at("ck", 0.0) - wave.at("ckb", 0.0)
    if not swing > 0:
        raise DecideError("CK does not start above CKB (track)")
    side = EDGE_PS / 2 + 1.0
    for k in range(1, count() + 1):
        for t_mid, before in ((sample_ps(k), 1), (strobe_ps(k), -1)):
            d = [wave.at("ck", t) - wave.at("ckb", t) for t in (t_mid - side, t_mid, t_mid + side)]
            if not (d[0] * before > 0.9 * swing and d[2] * before < -0.9 * swing
                    and abs(d[1]) < CLOCK_MID_TOL * swing):
                what = "sampling edge" if before > 0 else "strobe"
                raise DecideError(f"the clock is not at its {what} at {t_mid:g} ps "
                                  f"(CK - CKB {d[0]:.3f}, {d[1]:.3f}, {d[2]:.3f} V)")


@dataclass(frozen=True)
class Decision:
    copy: str
    sample: Sample
    dq_v: float       # QP - QN at the strobe
    level_v: float    # dq_v times the expected sign
    correct: bool


def is_correct(dq_v, expected, valid_v):
    """A decision QP - QN = dq_v is correct when its sign is `expected` (+1 / -1) and its size
    reaches valid_v."""
    if expected not in (1, -1):
        raise ValueError("expected must be +1 or -1")
    if not (isinstance(valid_v, (int, float)) and valid_v > 0):
        raise ValueError(f"valid level {valid_v!r} must be a number > 0")
    return dq_v * expected >= valid_v


def decisions(wave, point, copies=tuple(COPIES)):
    """[Decision] of every sample of each copy: QP - QN of its measured slice (nodes qp_<copy>,
    qn_<copy>) at the sample's strobe instant."""
    valid = point["receiver"]["valid_v"]
    out = []
    for copy in copies:
        for s in schedule(point, copy):
            dq = wave.at(f"qp_{copy}", strobe_ps(s.k)) - wave.at(f"qn_{copy}", strobe_ps(s.k))
            out.append(Decision(copy, s, dq, dq * s.expected, is_correct(dq, s.expected, valid)))
    return out


def worst(decs, copy):
    """The least level (V) of copy's decisions and the decision that has it (the first of
    equals); fails when the copy has none."""
    mine = [d for d in decs if d.copy == copy]
    if not mine:
        raise DecideError(f"no decision of copy {copy}")
    least = min(mine, key=lambda d: d.level_v)
    return least.level_v, least


def power_w(wave, supply="vdd1", source="i(vvdd1)"):
    """The lone slice's mean power (W): v(supply) * -i(source) (a source's current flows from
    its + node through it, so a supply that delivers reads negative), its time average over
    power_window_ps() by the trapezoidal rule on the run's own points."""
    t0, t1 = (x * 1e-12 for x in power_window_ps())
    t = wave.t
    if not (t[0] <= t0 and t1 <= t[-1]):
        raise DecideError("the run does not cover the power window")
    p = wave[supply] * -wave[source]
    inside = (t > t0) & (t < t1)
    ts = np.concatenate(([t0], t[inside], [t1]))
    ps = np.concatenate(([np.interp(t0, t, p)], p[inside], [np.interp(t1, t, p)]))
    return float(np.sum((ps[1:] + ps[:-1]) / 2 * np.diff(ts)) / (t1 - t0))


def noise_check(wave, noise_plot, sources=tuple(NOISE_LINES)):
    """(NA sized from the raw's .noise, {source: rms of its samples / NA}, largest correlation
    between two sources): each trnoise source of `sources` (two or more keys of NOISE_LINES; all
    unless given), its waveform (its node less its clean line) read at the multiples of NT_PS
    over the run. Fails unless the .noise gives one finite density at NOISE_HZ, every ratio lies
    in NOISE_RMS_RANGE and no two sources correlate past NOISE_CORR_MAX (each is sized from the
    density and drawn on its own)."""
    if len(sources) < 2 or not set(sources) <= set(NOISE_LINES):
        raise ValueError(f"noise sources {tuple(sources)!r}: two or more of "
                         f"{', '.join(NOISE_LINES)}")
    f = np.asarray(noise_plot.vectors.get("frequency", []), dtype=float)
    s = np.asarray(noise_plot.vectors.get("inoise_spectrum", []), dtype=float)
    if len(f) != 1 or len(s) != 1 or not abs(f[0] / NOISE_HZ - 1) < 1e-6:
        raise DecideError(f"the .noise must give one input-referred density at {NOISE_HZ:g} Hz")
    if not (np.isfinite(s[0]) and s[0] > 0):
        raise DecideError(f"the input-referred density {s[0]!r} is not a positive number")
    na = trnoise_amplitude(float(s[0]) ** 2, NT_PS * 1e-12)
    n = int(wave.t[-1] * 1e12 // NT_PS)
    times = np.arange(1, n + 1) * NT_PS * 1e-12
    samples, ratios = {}, {}
    for src in sources:
        node, clean = NOISE_LINES[src]
        x = np.interp(times, wave.t, wave[node] - wave[clean])
        samples[src] = x
        ratios[src] = float(np.sqrt(np.mean(x ** 2)) / na)
        if not NOISE_RMS_RANGE[0] <= ratios[src] <= NOISE_RMS_RANGE[1]:
            raise DecideError(f"noise source of {src}: rms {ratios[src]:.3f} times the sized "
                              f"amplitude {na * 1e6:.1f} uV, outside {NOISE_RMS_RANGE}")
    names = list(samples)
    corr = 0.0
    for i, a in enumerate(names):
        for b in names[i + 1:]:
            c = abs(float(np.corrcoef(samples[a], samples[b])[0, 1]))
            if c > NOISE_CORR_MAX:
                raise DecideError(f"noise sources of {a} and {b} correlate {c:.2f}: "
                                  "not independent")
            corr = max(corr, c)
    return na, ratios, corr


def read(folder, point=None, copies=tuple(COPIES)):
    """All the figures of one run in `folder`: {errors, worst_<tap>_mv, power_mw, vce_max_v}
    and the details (decisions, noise, the VCE device) for stderr. `copies` (check_copies): the
    rows to read, all three unless given (the module's docstring says what they cover)."""
    folder = Path(folder)
    point = point or slice_point.load()
    copies = check_copies(copies)
    devices = vce.parse_netlist(folder / NETLIST)
    plots = vce.read_raw(folder / RAW)
    noise_plot, tran = plots_of(plots)
    wave = Wave(tran)
    check_run(wave, point, copies)
    na, ratios, corr = noise_check(wave, noise_plot, copies + (LONE,))
    decs = decisions(wave, point, copies)
    figures = {"errors": sum(not d.correct for d in decs)}
    for copy in copies:
        figures[f"worst_{COPIES[copy]}_mv"] = worst(decs, copy)[0] * 1e3
    figures["power_mw"] = power_w(wave) * 1e3
    vmax, where = vce.vce_max(devices, plots)
    figures["vce_max_v"] = vmax
    return figures, dict(decisions=decs, na=na, ratios=ratios, corr=corr, vce_where=where,
                         devices=len(devices), copies=copies)


def report(details):
    """Lines for stderr: per tap and kind of test, the count, least level and wrong count; each
    wrong decision; the noise check; the VCE meter's device."""
    decs = details["decisions"]
    out = []
    kinds = [("fs", "hi", ""), ("fs", "lo", "")] + [("test", a, n) for a in ("hi", "lo")
                                                    for n in ("other", "own")]
    for copy in details.get("copies", tuple(COPIES)):
        where = COPIES[copy]
        parts = []
        for kind, after, nxt in kinds:
            got = [d for d in decs if d.copy == copy and d.sample.kind == kind
                   and d.sample.after == after and d.sample.nxt == nxt]
            label = f"fs {after}" if kind == "fs" else f"after {after}, next {nxt}"
            parts.append(f"{label}: {len(got)}, least {min(d.level_v for d in got) * 1e3:.1f} mV"
                         f", {sum(not d.correct for d in got)} wrong")
        out.append(f"decide: {where} tap: " + "; ".join(parts))
    for d in decs:
        if not d.correct:
            s = d.sample
            out.append(f"decide: wrong: {COPIES[d.copy]} tap, sample {s.k} ({s.kind}, after "
                       f"{s.after}{', next ' + s.nxt if s.nxt else ''}), QP - QN "
                       f"{d.dq_v * 1e3:.1f} mV at {strobe_ps(s.k):g} ps")
    out.append(f"decide: trnoise NA {details['na'] * 1e6:.1f} uV (NT {NT_PS:g} ps); rms / NA "
               + ", ".join(f"{k} {v:.3f}" for k, v in details["ratios"].items())
               + f"; largest correlation {details['corr']:.3f}")
    out.append(f"decide: vce: {details['devices']} npn13G2; max set by {details['vce_where']}")
    return out


FIGURES = ("errors", "worst_low_mv", "worst_mid_mv", "worst_top_mv", "power_mw", "vce_max_v")


def main(argv):
    if len(argv) != 1:
        print("usage: decide.py SIGNOFF_DIR", file=sys.stderr)
        return 2
    try:
        point = slice_point.load()
        figures, details = read(argv[0], point)
        lines = report(details)
    except Exception as exc:  # a fault of the reader itself too: still one line, still a failure
        return vce.failed("decide", exc, (DecideError, NoiseError, vce.VceError, ValueError,
                                          OSError))
    for line in lines:
        print(line, file=sys.stderr)
    for name in FIGURES:
        v = figures[name]
        print(f"{name} = {v}" if name == "errors" else f"{name} = {v:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
