#!/usr/bin/env python3
"""Noise bench measurement (benches/noise.sp): the .noise integral, the trnoise sizing, the
transient rms and their ratio, and the VCE meter over the run's real plots.

Usage: python3 measure/noise.py SIGNOFF_DIR

SIGNOFF_DIR holds what the bench wrote: run.sp (the deck signoff ran), noise.raw (its plots,
appended in order: op at the tap, the dc sweep of the trip search, op at the trip, the
integrated noise, the noise spectrum, the ac analysis, the transient) and noise_deck.txt (the
deck's own sizing, `name = value` lines: fm_hz, s_in, na_v, nt_s, t_skip_s, t_meas_s,
trip_ofs_v, vd_trip_v).

The script recomputes from the plots, with the functions below:
  - the latch's input bandwidth f_L: the -3 dB frequency of the track stage's transfer
    G = V(LP,LN)/V(OP,ON) from the .ac plot, referred to its value at fm;
  - the .noise integral of V(OP,ON) over [1/T, f_L], T the transient's measuring window (the
    same integral over the whole spectrum must agree with ngspice's onoise_total within
    TOTAL_TOL, and |V(OP,ON)| at the trip's op may be at most TRIP_TOL of the band's rms);
  - S_in at fm from the input-referred spectrum and NA = sqrt(S_in / (2 NT)); fails when the
    deck's NA differs from it by more than NA_TOL;
  - the transient's rms of V(OP,ON) over the same band (FFT of the window, mean removed), and
    its rms over the whole window (time-weighted, mean removed) beside it;
  - trnoise_ratio = the band's transient rms over the .noise integral, and ratio_stat_pct, the
    one-sigma spread of that rms from the window's length and the spectrum's shape;
  - vce_max_v over the op, dc and tran plots (measure/vce.py).
It prints `name = value` lines on stdout only when every input was read and every check held;
any missing or garbled input or failed check ends with exit code 1 and a one-line reason on
stderr, and no figure.

numpy is the only third-party import.
"""

from __future__ import annotations

import math
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from measure import vce  # noqa: E402

# The deck's NA against the one recomputed from its spectrum: relative tolerance.
NA_TOL = 0.01
# The operating point must sit at the trip: |V(OP,ON)| there at most this fraction of the
# .noise rms.
TRIP_TOL = 0.01
# This script's integral against ngspice's own onoise_total over the whole spectrum: relative
# tolerance (both integrate piecewise power laws; ngspice does it per noise source).
TOTAL_TOL = 0.02

DECK_KEYS = ("fm_hz", "s_in", "na_v", "nt_s", "t_skip_s", "t_meas_s", "trip_ofs_v", "vd_trip_v")
# Relative slack on band edges that sit on a grid point, against float rounding.
EDGE = 1e-9


class NoiseError(Exception):
    """The measurement cannot be made; the message says why, on one line."""


# ---------------------------------------------------------------- checks of inputs


def _vector(x, name: str) -> np.ndarray:
    a = np.asarray(x, dtype=float)
    if a.ndim != 1 or a.size < 2:
        raise NoiseError(f"{name} needs at least two points")
    if not np.all(np.isfinite(a)):
        raise NoiseError(f"{name} holds a value that is not finite")
    return a


def _scale(x, name: str) -> np.ndarray:
    a = _vector(x, name)
    if np.any(np.diff(a) <= 0):
        raise NoiseError(f"{name} is not strictly increasing")
    return a


def _spectrum(f, s, name: str) -> tuple[np.ndarray, np.ndarray]:
    f = _scale(f, "frequency")
    s = _vector(s, name)
    if f.size != s.size:
        raise NoiseError(f"frequency has {f.size} points, {name} {s.size}")
    if f[0] <= 0:
        raise NoiseError("frequency must be positive")
    if np.any(s < 0):
        raise NoiseError(f"{name} is negative somewhere; a power density is not")
    return f, s


def _number(x, name: str) -> float:
    if isinstance(x, bool):
        raise NoiseError(f"{name} is not a number: {x!r}")
    try:
        v = float(x)
    except (TypeError, ValueError):
        raise NoiseError(f"{name} is not a number: {x!r}") from None
    if not math.isfinite(v):
        raise NoiseError(f"{name} is not finite")
    return v


def _inside(x: float, lo: float, hi: float) -> bool:
    return lo * (1 - EDGE) <= x <= hi * (1 + EDGE)


# ---------------------------------------------------------------- functions


def density_at(f, s, fq) -> float:
    """A power density (V^2/Hz) at frequency fq, interpolated on log-log axes between the two
    grid points around it (linearly where either is zero). fq must lie on the grid's span."""
    f, s = _spectrum(f, s, "density")
    fq = _number(fq, "frequency")
    if not _inside(fq, f[0], f[-1]):
        raise NoiseError(f"{fq:g} Hz is outside the spectrum ({f[0]:g} to {f[-1]:g} Hz)")
    fq = min(max(fq, f[0]), f[-1])
    i = int(np.searchsorted(f, fq))
    if i < f.size and f[i] == fq:
        return float(s[i])
    a, b = i - 1, i
    if s[a] > 0 and s[b] > 0:
        w = math.log(fq / f[a]) / math.log(f[b] / f[a])
        return float(math.exp(math.log(s[a]) + w * math.log(s[b] / s[a])))
    w = (fq - f[a]) / (f[b] - f[a])
    return float(s[a] + w * (s[b] - s[a]))


def _segment(fa: float, fb: float, sa: float, sb: float) -> float:
    """Integral of a power law through (fa, sa) and (fb, sb), or of a straight line where
    either value is zero."""
    if sa > 0 and sb > 0:
        r = fb / fa
        a = math.log(sb / sa) / math.log(r)
        if abs(a + 1) < 1e-9:
            return sa * fa * math.log(r)
        return sa * fa / (a + 1) * (r ** (a + 1) - 1)
    return 0.5 * (sa + sb) * (fb - fa)


def integrate_psd(f, s, f1, f2) -> float:
    """Integral of a one-sided power density s (V^2/Hz, not V/rtHz) over [f1, f2] (Hz),
    in V^2. Between grid points the density is taken as a power law (a straight line on log-log
    axes, exact for white, 1/f and 1/f^2 stretches); band edges between grid points are
    interpolated the same way. [f1, f2] must lie on the grid's span, f1 < f2."""
    f, s = _spectrum(f, s, "density")
    f1, f2 = _number(f1, "f1"), _number(f2, "f2")
    if not f1 < f2:
        raise NoiseError(f"band [{f1:g}, {f2:g}] Hz is empty")
    for edge in (f1, f2):
        if not _inside(edge, f[0], f[-1]):
            raise NoiseError(f"band edge {edge:g} Hz is outside the spectrum "
                             f"({f[0]:g} to {f[-1]:g} Hz)")
    f1, f2 = max(f1, f[0]), min(f2, f[-1])
    inner = (f > f1) & (f < f2)
    ff = np.concatenate(([f1], f[inner], [f2]))
    ss = np.concatenate(([density_at(f, s, f1)], s[inner], [density_at(f, s, f2)]))
    return float(sum(_segment(ff[k], ff[k + 1], ss[k], ss[k + 1]) for k in range(ff.size - 1)))


def trnoise_amplitude(s_in, nt) -> float:
    """NA (V) of an ngspice trnoise source whose one-sided density at low frequency is s_in
    (V^2/Hz) for a step NT (s): trnoise draws a Gaussian of rms NA every NT and joins the draws
    by straight lines, which gives 2 NA^2 NT sinc^4(f NT) one-sided; so NA = sqrt(s_in/(2 NT))."""
    s_in, nt = _number(s_in, "s_in"), _number(nt, "NT")
    if s_in <= 0:
        raise NoiseError(f"input density {s_in:g} V^2/Hz is not positive")
    if nt <= 0:
        raise NoiseError(f"trnoise step {nt:g} s is not positive")
    return math.sqrt(s_in / (2 * nt))


def rms(t, v) -> float:
    """Rms of a waveform about its mean, both weighted by time (the waveform is taken as
    straight lines between its samples, so uneven steps count by their length)."""
    t = _scale(t, "time")
    v = _vector(v, "waveform")
    if t.size != v.size:
        raise NoiseError(f"time has {t.size} points, the waveform {v.size}")
    h = np.diff(t)
    span = t[-1] - t[0]
    a, b = v[:-1], v[1:]
    mean = float(np.sum(h * (a + b)) / 2 / span)
    a, b = a - mean, b - mean
    ms = float(np.sum(h * (a * a + a * b + b * b)) / 3 / span)
    return math.sqrt(max(ms, 0.0))


def band_rms(t, v, f1, f2) -> float:
    """Rms of a waveform over the frequency band [f1, f2] (Hz): the window [t0, t_end) resampled
    on as many even steps as it has samples (straight lines between samples), its mean removed,
    and the power of the Fourier bins k/T that lie in the band summed (one-sided, Parseval).
    f1 may not be under 1/T (the window's lowest bin) and f2 not over the Nyquist frequency."""
    t = _scale(t, "time")
    v = _vector(v, "waveform")
    if t.size != v.size:
        raise NoiseError(f"time has {t.size} points, the waveform {v.size}")
    f1, f2 = _number(f1, "f1"), _number(f2, "f2")
    if not f1 < f2:
        raise NoiseError(f"band [{f1:g}, {f2:g}] Hz is empty")
    n = t.size - 1
    span = t[-1] - t[0]
    if f1 < (1 - EDGE) / span:
        raise NoiseError(f"band edge {f1:g} Hz is under the window's lowest bin {1 / span:g} Hz")
    nyquist = n / (2 * span)
    if f2 > nyquist * (1 + EDGE):
        raise NoiseError(f"band edge {f2:g} Hz is over the Nyquist frequency {nyquist:g} Hz")
    grid = t[0] + np.arange(n) * (span / n)
    x = np.interp(grid, t, v)
    x = x - x.mean()
    power = np.abs(np.fft.rfft(x)) ** 2 / n ** 2
    power[1:] *= 2
    if n % 2 == 0:
        power[-1] /= 2  # the Nyquist bin has no twin
    k = np.arange(power.size)
    fk = k / span
    sel = (k >= 1) & (fk >= f1 * (1 - EDGE)) & (fk <= f2 * (1 + EDGE))
    if not np.any(sel):
        raise NoiseError(f"no Fourier bin of the window lies in [{f1:g}, {f2:g}] Hz")
    return math.sqrt(float(np.sum(power[sel])))


def corner_frequency(f, g, f_ref) -> float:
    """The -3 dB frequency (Hz) of a transfer magnitude |g(f)|: the first frequency above
    f_ref where |g|^2 falls to half its value at f_ref, interpolated on log-log axes between
    the two grid points around it. Fails if it never falls that far on the grid."""
    f, g2 = _spectrum(f, np.square(_vector(g, "gain")), "gain squared")
    ref = density_at(f, g2, f_ref)
    if ref <= 0:
        raise NoiseError(f"gain at {f_ref:g} Hz is zero")
    half = ref / 2
    above = np.nonzero((f > f_ref) & (g2 <= half))[0]
    if above.size == 0:
        raise NoiseError(f"the gain does not fall 3 dB under its value at {f_ref:g} Hz "
                         f"by {f[-1]:g} Hz")
    b = int(above[0])
    a = b - 1
    if f[a] < f_ref:  # the crossing lies between f_ref and the first grid point above it
        fa, ga = float(f_ref), ref
    else:
        fa, ga = float(f[a]), float(g2[a])
    if ga == half:
        return fa
    if g2[b] <= 0:
        w = (ga - half) / (ga - g2[b])
        return float(fa + w * (f[b] - fa))
    w = math.log(ga / half) / math.log(ga / g2[b])
    return float(math.exp(math.log(fa) + w * math.log(f[b] / fa)))


def ratio(a, b) -> float:
    """a / b for two positive rms values."""
    a, b = _number(a, "numerator"), _number(b, "denominator")
    if a <= 0 or b <= 0:
        raise NoiseError(f"ratio of {a:g} over {b:g}: both must be positive")
    return a / b


def stat_spread(f, s, span, f1, f2) -> float:
    """Relative 1-sigma of an rms read by band_rms from a window of length span (s) of Gaussian
    noise with one-sided density s(f): the bins k/span in [f1, f2] each hold an exponentially
    distributed power, so the summed power has a relative spread 1/sqrt(K) with
    K = (sum S_k)^2 / sum S_k^2, and the rms half of it."""
    f, s = _spectrum(f, s, "density")
    span = _number(span, "window")
    if span <= 0:
        raise NoiseError(f"window {span:g} s is not positive")
    k = np.arange(math.ceil(f1 * span * (1 - EDGE)), math.floor(f2 * span * (1 + EDGE)) + 1)
    k = k[k >= 1]
    if k.size == 0:
        raise NoiseError(f"no bin of a {span:g} s window lies in [{f1:g}, {f2:g}] Hz")
    sk = np.array([density_at(f, s, kk / span) for kk in k])
    if not np.any(sk > 0):
        raise NoiseError("the density is zero over the band")
    keff = float(np.sum(sk)) ** 2 / float(np.sum(sk * sk))
    return 0.5 / math.sqrt(keff)


# ---------------------------------------------------------------- reading a run


NUMBER = re.compile(r"^\s*(?:\w+\.)?(\w+)\s*=\s*(\S+)\s*$")


def read_deck_figures(path) -> dict[str, float]:
    """The deck's `name = value` lines (an ngspice `print ... > file`; a plot prefix such as
    `noise2.` is dropped). Fails on a missing file, a line it cannot read, or a missing key."""
    try:
        text = Path(path).read_text()
    except OSError as exc:
        raise NoiseError(f"cannot read {path}: {exc.strerror or exc}") from None
    out: dict[str, float] = {}
    for num, line in enumerate(text.splitlines(), start=1):
        if not line.strip():
            continue
        m = NUMBER.match(line)
        if not m:
            raise NoiseError(f"{path}:{num}: not a `name = value` line: {line[:60]!r}")
        out[m.group(1).lower()] = _number(m.group(2), f"{path}:{num} {m.group(1)}")
    missing = [k for k in DECK_KEYS if k not in out]
    if missing:
        raise NoiseError(f"{path} lacks {', '.join(missing)}")
    return out


def _one_plot(plots, name: str, source: str) -> vce.Plot:
    found = [p for p in plots if p.name.strip().lower() == name]
    if len(found) != 1:
        raise NoiseError(f"{source}: {len(found)} '{name}' plots, expected one")
    return found[0]


def _vec(plot: vce.Plot, *names: str) -> np.ndarray:
    for n in names:
        if n in plot.vectors:
            return plot.vectors[n]
    raise NoiseError(f"{plot.source}: plot {plot.index} '{plot.name}' has no {names[0]}")


def measure(folder) -> tuple[dict[str, float], str]:
    """Every figure of one run folder -> ({name: value}, the VCE meter's note)."""
    folder = Path(folder)
    if not folder.is_dir():
        raise NoiseError(f"{folder} is not a folder")
    deck = read_deck_figures(folder / "noise_deck.txt")
    raw = folder / "noise.raw"
    try:
        plots = vce.read_raw(raw)
    except vce.VceError as exc:
        raise NoiseError(str(exc)) from None
    spec = _one_plot(plots, "noise spectral density curves", str(raw))
    total = _one_plot(plots, "integrated noise", str(raw))
    ac = _one_plot(plots, "ac analysis", str(raw))
    tran = _one_plot(plots, "transient analysis", str(raw))

    # the sizing: S_in at fm from the input-referred spectrum, NA from it
    f = np.real(_vec(spec, "frequency"))
    s_out = np.real(_vec(spec, "onoise_spectrum")) ** 2
    s_inr = np.real(_vec(spec, "inoise_spectrum")) ** 2
    fm, nt = deck["fm_hz"], deck["nt_s"]
    s_in = density_at(f, s_inr, fm)
    na = trnoise_amplitude(s_in, nt)
    if abs(deck["na_v"] / na - 1) > NA_TOL:
        raise NoiseError(f"the deck's NA {deck['na_v']:.6g} V differs from "
                         f"trnoise_amplitude(S_in at {fm:g} Hz, NT) = {na:.6g} V by more than "
                         f"{100 * NA_TOL:g} %")

    # this integral against ngspice's over the whole spectrum
    ng_total = float(np.real(_vec(total, "onoise_total", "v(onoise_total)"))[0])
    own_total = math.sqrt(integrate_psd(f, s_out, f[0], f[-1]))
    if not ng_total > 0 or abs(own_total / ng_total - 1) > TOTAL_TOL:
        raise NoiseError(f"integral over the spectrum {own_total:.6g} V against ngspice's "
                         f"onoise_total {ng_total:.6g} V: more than {100 * TOTAL_TOL:g} % apart")

    # the latch's input bandwidth: the track stage's -3 dB frequency
    fa = np.real(_vec(ac, "frequency"))
    vd = _vec(ac, "v(xdut.op)") - _vec(ac, "v(xdut.on)")
    vl = _vec(ac, "v(xdut.lp)") - _vec(ac, "v(xdut.ln)")
    if np.any(np.abs(vd) == 0):
        raise NoiseError(f"{ac.source}: V(OP,ON) is zero somewhere in the ac plot")
    bw = corner_frequency(fa, np.abs(vl / vd), fm)

    # the band and the .noise integral over it
    span = deck["t_meas_s"]
    if span <= 0:
        raise NoiseError(f"measuring window {span:g} s is not positive")
    f1, f2 = 1 / span, bw
    noise_rms = math.sqrt(integrate_psd(f, s_out, f1, f2))
    if abs(deck["vd_trip_v"]) > TRIP_TOL * noise_rms:
        raise NoiseError(f"V(OP,ON) at the trip is {deck['vd_trip_v']:.3g} V, over "
                         f"{100 * TRIP_TOL:g} % of the noise rms {noise_rms:.3g} V")

    # the transient over the same band
    t = np.real(_vec(tran, "time"))
    vt = np.real(_vec(tran, "v(xdut.op)") - _vec(tran, "v(xdut.on)"))
    t0 = deck["t_skip_s"]
    if t.size < 2 or t[-1] < (t0 + span) * (1 - EDGE):
        raise NoiseError(f"{tran.source}: the transient ends at {t[-1]:g} s, before the "
                         f"window's end {t0 + span:g} s")
    keep = t >= t0 * (1 - EDGE)
    tw, vw = t[keep], vt[keep]
    if abs((tw[-1] - tw[0]) / span - 1) > 1e-6:
        raise NoiseError(f"{tran.source}: the window holds {tw[-1] - tw[0]:g} s, "
                         f"not t_meas_s = {span:g} s")
    tran_rms = band_rms(tw, vw, f1, f2)
    tran_wide = rms(tw, vw)
    spread = stat_spread(f, s_out, span, f1, f2)

    try:
        devices = vce.parse_netlist(folder / "run.sp")
        vmax, where = vce.vce_max(devices, plots)
    except vce.VceError as exc:
        raise NoiseError(f"vce: {exc}") from None

    figures = {
        "trnoise_ratio": ratio(tran_rms, noise_rms),
        "noise_rms_v": noise_rms,
        "tran_rms_v": tran_rms,
        "tran_rms_wide_v": tran_wide,
        "s_in_v2_hz": s_in,
        "na_v": na,
        "nt_s": nt,
        "fm_hz": fm,
        "band_lo_hz": f1,
        "band_hi_hz": f2,
        "ratio_stat_pct": 100 * spread,
        "trip_offset_mv": 1e3 * deck["trip_ofs_v"],
        "vce_max_v": vmax,
    }
    note = (f"vce: {len(devices)} npn13G2; max set by {where}; ngspice onoise_total "
            f"{ng_total:.6g} V, this integral {own_total:.6g} V over "
            f"[{f[0]:g}, {f[-1]:g}] Hz")
    return figures, note


def main(argv: list[str]) -> int:
    if len(argv) != 1:
        print("usage: noise.py SIGNOFF_DIR", file=sys.stderr)
        return 1
    try:
        figures, note = measure(argv[0])
    except Exception as exc:  # a fault of the script itself too: still one line, still a failure
        return vce.failed("noise", exc, (NoiseError,))
    print(note, file=sys.stderr)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
