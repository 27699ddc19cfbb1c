"""The averaging study: a linear network model of a row of npn13G2 preamps joined by the
resistive averaging chain, its offset reduction and gain loss, the edge effect with dummies and
the thesis's termination, and the open link of design review F2.

Model. M preamps in a row; slice j has two output nodes, P_j and N_j, each with R0 to VDD (an AC
ground here: node voltages are deviations from VDD). The collector currents drawn from P_j and
N_j are I/2 (1 + t_j) and I/2 (1 - t_j), with t_j = f(VIN - tap_j - vos_j): OP is the collector
of the VIN-side device, so V(ON_j) - V(OP_j) rises with VIN. f is the pair's transfer,
tanh(x / (2 n VT)), or with an emitter resistance RE a side the root t of
x = 2 n VT atanh(t) + I RE t (`i_re` = I RE). Links of R1 per polarity join neighbours (two half
segments R1/2, one in each slice); any link on either polarity can be opened. The ends are open,
or cross-connected as in Pan's spatial filter (the P line's first node to the N line's last, the
N line's first to the P line's last), each cross link through R_comp at each end (2 R_comp in
all), or shunted (a resistor between an end's P and N nodes). The network is linear, so
V(ON) - V(OP) = c + B t with c and B from one conductance-matrix solve; a slice's trip is the
VIN where its V(ON) - V(OP) crosses zero (brentq).

Every function takes its numbers as arguments; the module's constants are the plan's starting
point and the report's inputs. `python3 study/averaging.py` writes study/averaging.md.
"""
import math
import sys
from collections import namedtuple
from pathlib import Path

import numpy as np
from scipy.optimize import brentq

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from measure import slice_point  # noqa: E402
from study import kitsim  # noqa: E402

# The npn13G2 card (sg13g2_hbt_mod.lib): emission coefficient nf at tnom = 27 C and its
# temperature coefficient tnf (VBIC: NF(T) = nf (1 + tnf (T - tnom))); emitter resistance of one
# Nx = 1 device, re = 7.13 ohm * 4 / Nx, times the corner's vbic_re (cornerHBT.lib) and
# (T / tnom) ** xre.
NF = 1.018
TNF = 0.00015
TNOM_C = 27.0
RE_UNIT_OHM = 7.13 * 4
XRE = -0.42
VBIC_RE = {"hbt_typ": 1.0, "hbt_wcs": 1.27, "hbt_bcs": 0.73}

# The slice's point (design/start_sizes.json, measure/slice_point.py): preamp tail, R0, the
# LSB, the input range's low end, the bank's real slices (one a tap) and the middle tap.
POINT = slice_point.load(slice_point.START)
I_TAIL = POINT["currents_a"]["preamp_tail"]
R0_OHM = POINT["loads_ohm"]["r0"]
LSB = POINT["input"]["lsb_v"]
LOW_END = slice_point.full_scale(POINT)[0]
N_REAL = len(slice_point.taps(POINT))
MIDDLE_TAP = slice_point.tap(POINT, "mid")
ROW5 = 5                                # slice_row5: five slices, middle index 2
PREAMP_UNITS = POINT["units"]["preamp"]   # units a side of the study's pair

RATIOS = (0.5, 1.0, 2.0, 3.0, 5.0, 7.0, 10.0)     # R0/R1 swept
STEER = 0.9                             # linear range: the input that steers 90 % of the tail
SYSTEMATIC_MV = 1.0                     # offset_systematic, applied to every slice of the bank
MIN_DUMMIES = 2                         # architecture 3.2: at least two a side
TIE = 1e-9                              # R0/R1 choice: equal totals (to rounding) tie
SEED = 2024                             # numpy seed of every Monte Carlo here
DRAWS = 2000                            # draws per Monte Carlo

# Input-referred sigmas at slow_hot for 4 units a side in each pair, from study/offset_budget.md
# (its part 2, the plan's currents, a lone slice): SIGMA_PRE_MV is the preamp's own offset (pair
# and loads, 2.65 and 0.19 mV), SIGMA_LATCH_IN_MV the latch's (track pair, latch loads and cross
# pair: 1.15, 0.08 and 0.27 mV) referred to the input before the chain's gain loss.
# tests/test_offset_budget.py recomputes both and holds these to them. sigma_pre scales as
# 1/sqrt(units).
SIGMA_PRE_MV = 2.66
SIGMA_LATCH_IN_MV = 1.18

CHECK_DECK = Path(__file__).resolve().parent / "averaging" / "row5_check.sp"
# the check deck's cells, named in the deck: the point's preamp pair (4 units a side) and the
# committed R0 cell for its 400 ohm (394 ohm by the card); tests/test_averaging.py holds them to
# the point
CHECK_CELLS = ("pl_diffpair_n4_nx1", "pl_rload_w1p00_l5p86_u4", "pl_rseg_w2p00_l0p50")
CHECK_OFFSET = 5e-3                     # the check's planted offset at the right neighbour

Network = namedtuple("Network", "taps c b nvt i_re")


# ---- inputs ----------------------------------------------------------------------------------

def _positive(name, value):
    """value as a float, or ValueError when it is missing, not a finite number, or <= 0."""
    try:
        v = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{name} must be a number, got {value!r}") from None
    if not math.isfinite(v) or v <= 0:
        raise ValueError(f"{name} must be a finite number > 0, got {value!r}")
    return v


def _not_negative(name, value):
    try:
        v = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{name} must be a number, got {value!r}") from None
    if not math.isfinite(v) or v < 0:
        raise ValueError(f"{name} must be a finite number >= 0, got {value!r}")
    return v


def _count(name, value, least=1):
    if isinstance(value, bool) or not isinstance(value, (int, np.integer)) or value < least:
        raise ValueError(f"{name} must be an integer >= {least}, got {value!r}")
    return int(value)


# ---- device ----------------------------------------------------------------------------------

def nvt(temp_c, nf=NF, tnf=TNF):
    """n VT in volts at temp_c: the card's nf with its temperature coefficient, times kT/q."""
    temp_c = float(temp_c)
    if not math.isfinite(temp_c):
        raise ValueError(f"temperature must be a finite number, got {temp_c}")
    return nf * (1 + tnf * (temp_c - TNOM_C)) * kitsim.vt(temp_c)


def re_side(units, temp_c, hbt="hbt_typ"):
    """Emitter resistance of one side of a pair of `units` Nx = 1 devices at temp_c, corner hbt:
    the card's re with vbic_re and (T/tnom)**xre."""
    units = _count("units", units)
    if hbt not in VBIC_RE:
        raise ValueError(f"unknown HBT corner {hbt!r}")
    ratio = (temp_c + 273.15) / (TNOM_C + 273.15)
    return RE_UNIT_OHM * VBIC_RE[hbt] * ratio ** XRE / units


def _atanh_t(x, nvt_v, i_re):
    """u = atanh(t) for input x: the root of 2 nVT u + I RE tanh(u) = x (Newton; the slope
    lies between 2 nVT and 2 nVT + I RE, so it converges from u = x / (2 nVT + I RE))."""
    u = x / (2 * nvt_v + i_re)
    for _ in range(60):
        step = (2 * nvt_v * u + i_re * np.tanh(u) - x) / (2 * nvt_v + i_re / np.cosh(u) ** 2)
        u = u - step
        if np.max(np.abs(step)) < 1e-13:
            break
    return u


def _checked(x, nvt_v, i_re):
    nvt_v, i_re = _positive("nvt", nvt_v), _not_negative("i_re", i_re)
    x = np.asarray(x, dtype=float)
    if not np.all(np.isfinite(x)):
        raise ValueError("the input holds a non-finite value")
    return x, nvt_v, i_re


def transfer(x, nvt_v, i_re=0.0):
    """t = (I_P - I_N) / I for a differential input x: tanh(x / 2nVT), or with i_re = I RE > 0
    the root of x = 2 nVT atanh(t) + I RE t."""
    x, nvt_v, i_re = _checked(x, nvt_v, i_re)
    if i_re == 0:
        return np.tanh(x / (2 * nvt_v))
    return np.tanh(_atanh_t(x, nvt_v, i_re))


def transfer_slope(x, nvt_v, i_re=0.0):
    """dt/dx of `transfer`: (1 - t^2) / (2 nVT + I RE (1 - t^2))."""
    x, nvt_v, i_re = _checked(x, nvt_v, i_re)
    u = x / (2 * nvt_v) if i_re == 0 else _atanh_t(x, nvt_v, i_re)
    s = 1 - np.tanh(u) ** 2
    return s / (2 * nvt_v + i_re * s)


def linear_range(nvt_v, i_re=0.0, steer=STEER):
    """The pair's linear range: the differential input span, -x..+x, over which |t| <= steer,
    x = 2 nVT atanh(steer) + I RE steer each way."""
    nvt_v, i_re = _positive("nvt", nvt_v), _not_negative("i_re", i_re)
    steer = _positive("steer", steer)
    if steer >= 1:
        raise ValueError("steer must be below 1")
    return 2 * (2 * nvt_v * math.atanh(steer) + i_re * steer)


def coupled_count(lin_range, lsb):
    """P_C: the number of coupled preamps, linear range over the LSB."""
    return _positive("linear range", lin_range) / _positive("lsb", lsb)


# ---- network ---------------------------------------------------------------------------------

def conductance(m, r0, r1, open_p=(), open_n=(), r_comp=None, r_shunt=None):
    """The 2m x 2m conductance matrix, nodes P_0..P_m-1 then N_0..N_m-1: R0 from each node to
    AC ground, R1 per polarity between neighbours (link i joins slices i and i+1; those in
    open_p / open_n are open), with r_comp the two cross links P_0-N_m-1 and N_0-P_m-1 through
    2 r_comp each, with r_shunt a resistor between P and N at each end."""
    m = _count("slices", m)
    g0 = 1 / _positive("R0", r0)
    g1 = 1 / _positive("R1", r1)
    g = np.zeros((2 * m, 2 * m))
    g[np.arange(2 * m), np.arange(2 * m)] = g0

    def join(a, b, gab):
        g[a, a] += gab
        g[b, b] += gab
        g[a, b] -= gab
        g[b, a] -= gab

    for name, opened in (("open_p", open_p), ("open_n", open_n)):
        for i in opened:
            if isinstance(i, bool) or not isinstance(i, (int, np.integer)) or not 0 <= i < m - 1:
                raise ValueError(f"{name}: no link {i!r} in a row of {m}")
    for i in range(m - 1):
        if i not in open_p:
            join(i, i + 1, g1)
        if i not in open_n:
            join(m + i, m + i + 1, g1)
    if r_comp is not None:
        if m < 2:
            raise ValueError("a cross-connected termination needs two slices at least")
        gc = 1 / (2 * _positive("R_comp", r_comp))
        join(0, 2 * m - 1, gc)          # P line's first node to the N line's last
        join(m, m - 1, gc)              # N line's first node to the P line's last
    if r_shunt is not None:
        gs = 1 / _positive("R_shunt", r_shunt)
        join(0, m, gs)
        if m > 1:
            join(m - 1, 2 * m - 1, gs)
    return g


def response(m, i_tail, r0, r1, **topology):
    """(c, B) with V(ON) - V(OP) = c + B t for the row (topology: see `conductance`)."""
    i_tail = _positive("I", i_tail)
    z = np.linalg.inv(conductance(m, r0, r1, **topology))
    zpp, zpn = z[:m, :m], z[:m, m:]
    znp, znn = z[m:, :m], z[m:, m:]
    # currents drawn: I/2 (1 + t) from P, I/2 (1 - t) from N; node voltage = -Z @ drawn
    b = (i_tail / 2) * (zpp - znp + znn - zpn)
    c = -(i_tail / 2) * (znp - zpp + znn - zpn).sum(axis=1)
    return c, b


def row_taps(m, lsb, centre=MIDDLE_TAP):
    """Taps of m slices at lsb spacing, centred on `centre`."""
    m, lsb = _count("slices", m), _positive("lsb", lsb)
    return centre + (np.arange(m) - (m - 1) / 2) * lsb


def network(m, lsb, i_tail, r0, r1, nvt_v, i_re=0.0, centre=MIDDLE_TAP, **topology):
    """A row of m preamps with taps at lsb spacing around `centre`, ready for `trip`."""
    c, b = response(m, i_tail, r0, r1, **topology)
    return Network(row_taps(m, lsb, centre), c, b, _positive("nvt", nvt_v),
                   _not_negative("i_re", i_re))


def _vos(net, vos):
    m = len(net.taps)
    if vos is None:
        return np.zeros(m)
    vos = np.asarray(vos, dtype=float)
    if vos.shape != (m,) or not np.all(np.isfinite(vos)):
        raise ValueError(f"vos must be {m} finite numbers")
    return vos


def _spacing(net):
    return abs(net.taps[1] - net.taps[0]) if len(net.taps) > 1 else 0.0


def diff_out(net, k, vin, vos=None):
    """V(ON_k) - V(OP_k) at input vin."""
    t = transfer(vin - net.taps - _vos(net, vos), net.nvt, net.i_re)
    return net.c[k] + net.b[k] @ t


def trip(net, k, vos=None, span=None):
    """The VIN where slice k's V(ON) = V(OP): brentq in tap_k +- span (default four LSB plus the
    linear range), the span doubled up to four times until the ends differ in sign."""
    m = len(net.taps)
    if isinstance(k, bool) or not isinstance(k, (int, np.integer)) or not 0 <= k < m:
        raise ValueError(f"no slice {k!r} in a row of {m}")
    vos = _vos(net, vos)
    if span is None:
        span = 4 * _spacing(net) + linear_range(net.nvt, net.i_re)
    span = _positive("span", span)
    for _ in range(5):
        lo, hi = net.taps[k] - span, net.taps[k] + span
        flo, fhi = diff_out(net, k, lo, vos), diff_out(net, k, hi, vos)
        if flo < 0 < fhi or fhi < 0 < flo:
            return brentq(lambda v: diff_out(net, k, v, vos), lo, hi, xtol=1e-12, rtol=1e-12)
        span *= 2
    raise RuntimeError(f"slice {k}: V(ON) - V(OP) does not cross zero within {span / 2:g} V")


def gain(net, k, vin, vos=None):
    """d(V(ON_k) - V(OP_k))/dVIN at vin."""
    s = transfer_slope(vin - net.taps - _vos(net, vos), net.nvt, net.i_re)
    return float(net.b[k] @ s)


def weights(net, k):
    """Each preamp's weight in slice k's trip (d trip_k / d vos_j) at the mismatch-free trip;
    they sum to 1."""
    v = trip(net, k)
    s = net.b[k] * transfer_slope(v - net.taps, net.nvt, net.i_re)
    return s / s.sum()


def reduction_linear(net, k):
    """Offset reduction, linearised: sigma(trip_k) / sigma(vos) = sqrt(sum of squared weights)."""
    return float(np.sqrt(np.sum(weights(net, k) ** 2)))


def trips(net, k, vos, span, steps=56):
    """Slice k's trip for each row of vos (draws x m), all at once: bisection in
    tap_k +- span, `steps` halvings (span / 2**56 is far below a microvolt). Fails when any row's
    V(ON) - V(OP) has one sign at both ends; it assumes one crossing in the bracket, as `trip`
    does."""
    vos = np.asarray(vos, dtype=float)
    if vos.ndim != 2 or vos.shape[1] != len(net.taps) or not np.all(np.isfinite(vos)):
        raise ValueError(f"vos must be draws x {len(net.taps)} finite numbers")
    span = _positive("span", span)

    def out(v):
        t = transfer(v[:, None] - net.taps[None, :] - vos, net.nvt, net.i_re)
        return net.c[k] + t @ net.b[k]

    lo = np.full(len(vos), net.taps[k] - span)
    hi = np.full(len(vos), net.taps[k] + span)
    flo, fhi = out(lo), out(hi)
    if np.any(np.sign(flo) == np.sign(fhi)):
        raise RuntimeError(f"slice {k}: some draws do not cross zero within {span:g} V")
    rising = fhi > flo
    for _ in range(steps):
        mid = (lo + hi) / 2
        above = (out(mid) > 0) == rising
        hi = np.where(above, mid, hi)
        lo = np.where(above, lo, mid)
    return (lo + hi) / 2


def reduction_mc(net, k, sigma, draws=DRAWS, seed=SEED):
    """Offset reduction from Monte Carlo: the sigma of slice k's trip (less its mismatch-free
    trip) over `sigma`, with every preamp's vos drawn iid N(0, sigma), `draws` draws, numpy
    seed `seed`."""
    sigma = _positive("sigma", sigma)
    draws = _count("draws", draws, 2)
    rng = np.random.default_rng(seed)
    vos = rng.normal(0.0, sigma, size=(draws, len(net.taps)))
    base = trip(net, k)
    span = 8 * sigma + 4 * _spacing(net) + linear_range(net.nvt, net.i_re)
    return float(np.std(trips(net, k, vos, span) - base, ddof=1) / sigma)


def gain_ratio(net, k, i_tail, r0):
    """L: slice k's gain at its trip with the chain over a lone preamp's gain at its trip."""
    lone = _positive("I", i_tail) * _positive("R0", r0) * float(
        transfer_slope(0.0, net.nvt, net.i_re))
    return gain(net, k, trip(net, k)) / lone


# ---- rows of the study -----------------------------------------------------------------------

def row5(lsb, i_tail, r0, r1, nvt_v, i_re=0.0, **topology):
    """slice_row5: five slices around the middle tap, the row's outer ends open."""
    return network(ROW5, lsb, i_tail, r0, r1, nvt_v, i_re, **topology)


def bank(dummies, lsb, i_tail, r0, r1, nvt_v, i_re=0.0, n_real=N_REAL, **topology):
    """The bank: n_real slices plus `dummies` at each end (taps continuing at the LSB), the
    middle real slice on the middle tap. Real slices are indices dummies..dummies+n_real-1."""
    dummies = _count("dummies", dummies, 0)
    n_real = _count("real slices", n_real)
    return network(n_real + 2 * dummies, lsb, i_tail, r0, r1, nvt_v, i_re, **topology)


def edge_errors(net, dummies, n_real=N_REAL):
    """trip - tap of each real slice, no mismatch, in volts."""
    real = range(dummies, dummies + n_real)
    return np.array([trip(net, k) - net.taps[k] for k in real])


def r_comp_appendix_d(dummies, lsb, i_tail, r0, r1, nvt_v, i_re=0.0, n_real=N_REAL,
                      lo=None, hi=None):
    """R_comp by the method of the thesis's appendix D: the cross-connected termination's
    resistor moved until the outermost real slice's trip sits at its tap (brentq in log R_comp
    between lo and hi, default R1/100 and 100 R0; the first sign change on a 25-point log grid
    from lo is the one refined). Fails when the edge error keeps one sign."""
    r1 = _positive("R1", r1)
    lo = r1 / 100 if lo is None else _positive("lo", lo)
    hi = 100 * _positive("R0", r0) if hi is None else _positive("hi", hi)

    def edge(log_r):
        net = bank(dummies, lsb, i_tail, r0, r1, nvt_v, i_re, n_real, r_comp=math.exp(log_r))
        return trip(net, dummies) - net.taps[dummies]

    a, b = math.log(lo), math.log(hi)
    grid = np.linspace(a, b, 25)
    values = [edge(x) for x in grid]
    for x0, x1, f0, f1 in zip(grid, grid[1:], values, values[1:]):
        if f0 == 0:
            return math.exp(x0)
        if f0 * f1 < 0:
            return math.exp(brentq(edge, x0, x1, xtol=1e-12))
    raise RuntimeError(f"the edge error keeps one sign for R_comp in {lo:g}..{hi:g} ohm")


def r_t_scholtens(r0, r1, p_c):
    """Scholtens and Vertregt's end resistor, thesis eq. 3.5: R1/2 (P_C + 1) - R0 / P_C, with
    the condition of eq. 3.6, R0/R1 < P_C/2 (P_C + 1). Returns (R_T, condition met)."""
    r0, r1, p_c = _positive("R0", r0), _positive("R1", r1), _positive("P_C", p_c)
    return r1 / 2 * (p_c + 1) - r0 / p_c, r0 / r1 < p_c / 2 * (p_c + 1)


# ---- decisions -------------------------------------------------------------------------------

def offset_total(sigma_pre, sigma_latch_in, reduction, gain_loss):
    """sqrt((F sigma_pre)^2 + (sigma_latch_in / L)^2)."""
    return math.hypot(_positive("F", reduction) * _positive("sigma_pre", sigma_pre),
                      _not_negative("sigma_latch_in", sigma_latch_in) / _positive("L", gain_loss))


def _least(ratios, totals, tie):
    """The ratio whose total is least; totals within `tie` (relative) of the least are ties,
    and a tie goes to the smaller ratio. Returns (ratio, total)."""
    tie = _not_negative("tie", tie)
    rows = sorted(zip((_positive("R0/R1", r) for r in ratios), totals))
    if len({r for r, _ in rows}) != len(rows):
        raise ValueError("a ratio is listed twice")
    least = min(total for _, total in rows)
    return next((r, total) for r, total in rows if total <= least * (1 + tie))


def choose_ratio(ratios, reductions, gain_losses, sigma_pre, sigma_latch_in, tie=TIE):
    """The R0/R1 of `ratios` whose offset_total (F = reductions, L = gain_losses, one of each
    per ratio) is least, ties to the smaller R0/R1. Returns (ratio, its total)."""
    if not (len(ratios) == len(reductions) == len(gain_losses)) or len(ratios) == 0:
        raise ValueError("ratios, reductions and gain losses must be equal, non-empty lists")
    totals = [offset_total(sigma_pre, sigma_latch_in, f, g)
              for f, g in zip(reductions, gain_losses)]
    return _least(ratios, totals, tie)


def choose_ratio_worst(ratios, rows, sigma_pre, sigma_latch_in, tie=TIE):
    """As choose_ratio over several slices at once, rows = [(reductions, gain_losses), ...]:
    the R0/R1 whose larger offset_total over the rows is least. Returns (ratio, that total)."""
    if not rows:
        raise ValueError("no rows given")
    worst = None
    for reductions, gain_losses in rows:
        if not (len(ratios) == len(reductions) == len(gain_losses)) or len(ratios) == 0:
            raise ValueError("ratios, reductions and gain losses must be equal, non-empty lists")
        totals = [offset_total(sigma_pre, sigma_latch_in, f, g)
                  for f, g in zip(reductions, gain_losses)]
        worst = totals if worst is None else [max(a, b) for a, b in zip(worst, totals)]
    return _least(ratios, worst, tie)


def within(errors_v, limit_mv=SYSTEMATIC_MV):
    """True when every error (volts) is at most limit_mv in magnitude; fails on nan or none."""
    e = np.asarray(errors_v, dtype=float)
    if e.size == 0 or not np.all(np.isfinite(e)):
        raise ValueError("errors must be finite numbers, at least one")
    return bool(np.max(np.abs(e)) * 1e3 <= _positive("limit", limit_mv))


def dummy_count(worst_by_d, limit_mv=SYSTEMATIC_MV, least=MIN_DUMMIES):
    """The least D >= least for which every listed worst error (volts, one per corner) is within
    limit_mv; worst_by_d maps D to those errors. None when no listed D qualifies."""
    if not worst_by_d:
        raise ValueError("no dummy counts given")
    for d in sorted(worst_by_d):
        if d >= least and within(worst_by_d[d], limit_mv):
            return d
    return None


def open_link_moves(shift_v, limit_mv=SYSTEMATIC_MV):
    """True when the open link's trip shift takes offset_systematic past limit_mv."""
    s = float(shift_v)
    if not math.isfinite(s):
        raise ValueError("the shift must be a finite number")
    return abs(s) * 1e3 > _positive("limit", limit_mv)


# ---- the ngspice check -----------------------------------------------------------------------

def check_deck(corner="tt"):
    """The check's deck text: title, the kit's sections for `corner`, the cells, the deck body."""
    lines = CHECK_DECK.read_text().splitlines(keepends=True)
    return lines[0] + kitsim.header(corner) + kitsim.cells(*CHECK_CELLS) + "".join(lines[1:])


def run_check(folder, corner="tt"):
    """Run the check deck in `folder`; returns its figures (trip_a..e, gain_a, gain_b, r0_ohm,
    r1_ohm), each one present and finite."""
    figures, _ = kitsim.run(check_deck(corner), folder)
    names = ("trip_a", "trip_b", "trip_c", "trip_d", "trip_e", "gain_a", "gain_b",
             "r0_ohm", "r1_ohm")
    return {n: kitsim.figure(figures, n) for n in names}


def check_model(r0, r1, temp_c, i_tail=I_TAIL, lsb=LSB, i_re=0.0, offset=CHECK_OFFSET):
    """The network model's figures for the check deck's five arrays: gain with the chain and
    alone, the right neighbour's weight (trip shift over the planted offset), and the trip
    shifts with link 2-3 open on P and on both polarities."""
    n = nvt(temp_c)
    intact = row5(lsb, i_tail, r0, r1, n, i_re)
    base = trip(intact, 2)
    vos = np.zeros(ROW5)
    vos[3] = offset
    lone = i_tail * r0 * float(transfer_slope(0.0, n, i_re))
    return {
        "gain_chain": gain(intact, 2, base),
        "gain_alone": lone,
        "weight_right": (trip(intact, 2, vos) - base) / offset,
        "open_p_shift": trip(row5(lsb, i_tail, r0, r1, n, i_re, open_p=(2,)), 2) - base,
        "open_both_shift": trip(row5(lsb, i_tail, r0, r1, n, i_re, open_p=(2,), open_n=(2,)),
                                2) - base,
    }


def check_figures(sim, offset=CHECK_OFFSET):
    """The same figures from the check run's numbers."""
    return {
        "gain_chain": sim["gain_a"],
        "gain_alone": sim["gain_b"],
        "weight_right": (sim["trip_c"] - sim["trip_a"]) / offset,
        "open_p_shift": sim["trip_d"] - sim["trip_a"],
        "open_both_shift": sim["trip_e"] - sim["trip_a"],
    }


# ---- the study's runs, for the report --------------------------------------------------------

CORNERS = ("tt", "slow_hot", "fast_cold")
UNIT_COUNTS = (2, 3, 4, 6, 8)
PC_SWEEP = (1, 2, 3, 4, 5, 6, 7, 8, 10)
LSB_LEVER = (16e-3, 24e-3, 32e-3, 48e-3)
MID_REAL = N_REAL // 2                  # index of the middle real slice among the real ones
REPORT = Path(__file__).resolve().parent / "averaging.md"
RUNS = kitsim.RUNS / "averaging"


def corner_point(corner, units=PREAMP_UNITS, table=None):
    """(temp C, n VT, I RE) of `corner` for a pair of `units` a side at the study's tail."""
    table = table or kitsim.corners()
    if corner not in table:
        raise ValueError(f"unknown corner {corner!r}")
    temp = table[corner]["temp"]
    return temp, nvt(temp), I_TAIL * re_side(units, temp, table[corner]["hbt"])


def sigma_pre_for(units, sigma_pre=SIGMA_PRE_MV, units_of_sigma=PREAMP_UNITS):
    """The preamp's own input-referred sigma (mV) for `units` a side, from sigma_pre at
    units_of_sigma, as 1/sqrt(units)."""
    return _positive("sigma_pre", sigma_pre) * math.sqrt(
        _count("units", units_of_sigma) / _count("units", units))


def _row5_mid(ratio, n, i_re, **top):
    return row5(LSB, I_TAIL, R0_OHM, R0_OHM / ratio, n, i_re, **top), ROW5 // 2


def _bank_mid(ratio, n, i_re, dummies=MIN_DUMMIES, lsb=LSB, **top):
    return bank(dummies, lsb, I_TAIL, R0_OHM, R0_OHM / ratio, n, i_re, **top), dummies + MID_REAL


def _point(net, k, sigma_v):
    return (reduction_mc(net, k, sigma_v), reduction_linear(net, k),
            gain_ratio(net, k, I_TAIL, R0_OHM))


def run_study(table=None):
    """Every figure of the report, as numbers."""
    table = table or kitsim.corners()
    out = {"corners": {}}
    sig = SIGMA_PRE_MV * 1e-3
    for name in CORNERS:
        temp, n, i_re = corner_point(name, table=table)
        lr = linear_range(n, i_re)
        out["corners"][name] = {"temp": temp, "nvt": n, "i_re": i_re, "lin": lr,
                                "pc": coupled_count(lr, LSB),
                                "pc_tanh": coupled_count(linear_range(n), LSB)}
    # 2: reduction and gain loss against R0/R1, both rows, every corner
    sweep = {}
    for name in CORNERS:
        c = out["corners"][name]
        for ratio in RATIOS:
            sweep[("row5", name, ratio)] = _point(*_row5_mid(ratio, c["nvt"], c["i_re"]), sig)
            sweep[("bank", name, ratio)] = _point(*_bank_mid(ratio, c["nvt"], c["i_re"]), sig)
    out["sweep"] = sweep
    # the choice: slow_hot (the budget's corner), the row's middle slice (what offset_sigma
    # measures) and the bank's middle slice (the product), per unit count a side
    choice = {}
    temp = out["corners"]["slow_hot"]["temp"]
    n = out["corners"]["slow_hot"]["nvt"]
    for units in UNIT_COUNTS:
        i_re = I_TAIL * re_side(units, temp, table["slow_hot"]["hbt"])
        s = sigma_pre_for(units)
        rows = {}
        for geo, make in (("row5", _row5_mid), ("bank", _bank_mid)):
            pts = [_point(*make(r, n, i_re), s * 1e-3) for r in RATIOS]
            rows[geo] = ([p[0] for p in pts], [p[2] for p in pts])
            choice[(geo, units)] = {
                "best": choose_ratio(RATIOS, *rows[geo], s, SIGMA_LATCH_IN_MV),
                "totals": [offset_total(s, SIGMA_LATCH_IN_MV, p[0], p[2]) for p in pts]}
        choice[("worst", units)] = {"best": choose_ratio_worst(RATIOS, list(rows.values()), s,
                                                               SIGMA_LATCH_IN_MV)}
        choice[("sigma_pre", units)] = s
    out["choice"] = choice
    ratio = choice[("worst", PREAMP_UNITS)]["best"][0]
    out["ratio"] = ratio
    r1 = R0_OHM / ratio
    # 2: against P_C, swept by the LSB at tt
    c = out["corners"]["tt"]
    pcs = {}
    for pc in PC_SWEEP:
        lsb = c["lin"] / pc
        r5 = row5(lsb, I_TAIL, R0_OHM, r1, c["nvt"], c["i_re"])
        bk = bank(MIN_DUMMIES, lsb, I_TAIL, R0_OHM, r1, c["nvt"], c["i_re"])
        pcs[pc] = (lsb, _point(r5, 2, sig), _point(bk, MIN_DUMMIES + MID_REAL, sig))
    out["pc_sweep"] = pcs
    # the LSB as a lever: totals at slow_hot, 4 units, the chosen R0/R1
    sh = out["corners"]["slow_hot"]
    lever = {}
    for lsb in LSB_LEVER:
        r5 = _point(row5(lsb, I_TAIL, R0_OHM, r1, sh["nvt"], sh["i_re"]), 2, sig)
        bk = _point(bank(MIN_DUMMIES, lsb, I_TAIL, R0_OHM, r1, sh["nvt"], sh["i_re"]),
                    MIN_DUMMIES + MID_REAL, sig)
        lever[lsb] = {geo: offset_total(SIGMA_PRE_MV, SIGMA_LATCH_IN_MV, p[0], p[2])
                      for geo, p in (("row5", r5), ("bank", bk))}
    out["lsb_lever"] = lever
    # 3: edges, dummies, termination
    edges = {}
    for d in range(0, 6):
        ct = out["corners"]["tt"]
        rc = r_comp_appendix_d(d, LSB, I_TAIL, R0_OHM, r1, ct["nvt"], ct["i_re"])
        row = {"r_comp": rc, "open": {}, "term": {}, "r_comp_at": {}}
        for name in CORNERS:
            cc = out["corners"][name]
            for kind, top in (("open", {}), ("term", {"r_comp": rc})):
                net = bank(d, LSB, I_TAIL, R0_OHM, r1, cc["nvt"], cc["i_re"], **top)
                row[kind][name] = edge_errors(net, d)
            row["r_comp_at"][name] = r_comp_appendix_d(d, LSB, I_TAIL, R0_OHM, r1, cc["nvt"],
                                                       cc["i_re"])
        edges[d] = row
    out["edges"] = edges
    worst = {kind: {d: [float(np.max(np.abs(edges[d][kind][name]))) for name in CORNERS]
                    for d in edges} for kind in ("open", "term")}
    out["dummies"] = {kind: dummy_count(worst[kind]) for kind in worst}
    d_term = out["dummies"]["term"]
    if d_term is not None:
        rc = edges[d_term]["r_comp"]
        sens = {}
        for scale in (0.8, 1.2):
            net = bank(d_term, LSB, I_TAIL, R0_OHM, r1, c["nvt"], c["i_re"], r_comp=rc * scale)
            sens[scale] = float(np.max(np.abs(edge_errors(net, d_term))))
        out["r_comp_sensitivity"] = sens
    shunt = {}
    for rs in (0.25 * R0_OHM, R0_OHM, 4 * R0_OHM, 25 * R0_OHM):
        net = bank(MIN_DUMMIES, LSB, I_TAIL, R0_OHM, r1, c["nvt"], c["i_re"], r_shunt=rs)
        shunt[rs] = float(np.max(np.abs(edge_errors(net, MIN_DUMMIES))))
    out["shunt"] = shunt
    # edge averaging factor at slow_hot, both ends' kinds, at their dummy counts
    sh = out["corners"]["slow_hot"]
    factor = {}
    for kind, d in (("open", out["dummies"]["open"]), ("term", d_term)):
        if d is None:
            continue
        top = {"r_comp": edges[d]["r_comp"]} if kind == "term" else {}
        net = bank(d, LSB, I_TAIL, R0_OHM, r1, sh["nvt"], sh["i_re"], **top)
        lin = [reduction_linear(net, k) for k in range(d, d + N_REAL)]
        factor[kind] = {"d": d, "lin": lin, "mc_edge": reduction_mc(net, d, sig),
                        "mc_mid": reduction_mc(net, d + MID_REAL, sig)}
    out["edge_factor"] = factor
    # 4: the open link in slice_row5
    links = {}
    for name in CORNERS:
        cc = out["corners"][name]
        base_net, k = _row5_mid(ratio, cc["nvt"], cc["i_re"])
        base = trip(base_net, k)
        row = {}
        for label, top in (("P", {"open_p": (2,)}), ("N", {"open_n": (2,)}),
                           ("both", {"open_p": (2,), "open_n": (2,)})):
            row[label] = trip(_row5_mid(ratio, cc["nvt"], cc["i_re"], **top)[0], k) - base
        every = {"intact": {}, "every P": {"open_p": (0, 1, 2, 3)},
                 "every both": {"open_p": (0, 1, 2, 3), "open_n": (0, 1, 2, 3)}}
        sigmas, shifts = {}, {}
        for label, top in every.items():
            net = _row5_mid(ratio, cc["nvt"], cc["i_re"], **top)[0]
            sigmas[label] = reduction_mc(net, k, sig) * SIGMA_PRE_MV
            shifts[label] = trip(net, k) - base
        links[name] = {"one": row, "sigma": sigmas, "every_shift": shifts}
    out["links"] = links
    return out


def run_ngspice_check(folder=RUNS / "check"):
    """The schematic check at tt and the model's figures beside it (degenerated and tanh)."""
    sim = run_check(folder)
    temp = kitsim.corners()["tt"]["temp"]
    i_re = I_TAIL * re_side(PREAMP_UNITS, temp, "hbt_typ")
    return {"sim": sim, "ngspice": check_figures(sim),
            "model": check_model(sim["r0_ohm"], sim["r1_ohm"], temp, i_re=i_re),
            "tanh": check_model(sim["r0_ohm"], sim["r1_ohm"], temp)}


# ---- the report ------------------------------------------------------------------------------

def _table(head, rows):
    lines = ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
    lines += ["| " + " | ".join(str(c) for c in row) + " |" for row in rows]
    return "\n".join(lines)


def _mv(v, digits=2):
    return f"{v * 1e3:.{digits}f}"


def _worst_diff(ref, model):
    """The largest |model / ref - 1| over the check's figures, in per cent."""
    return max(abs(model[k] / ref[k] - 1) for k in ref) * 100


def write_report(out, check, path=REPORT):
    """study/averaging.md from run_study's and run_ngspice_check's figures."""
    ratio, r1 = out["ratio"], R0_OHM / out["ratio"]
    cs = out["corners"]
    run = (f"`python3 study/averaging.py`, numpy seed {SEED}, {DRAWS} draws a point")
    d_open, d_term = out["dummies"]["open"], out["dummies"]["term"]
    ng, mo, ta = check["ngspice"], check["model"], check["tanh"]
    w = []
    w.append("Generated by `python3 study/averaging.py` (a recorded run, about a minute); do "
             "not edit.\n")
    w.append("# Averaging study\n")
    w.append(
        "What was run: " + run + " (every preamp's vos iid normal, sigma "
        f"{SIGMA_PRE_MV} mV unless a table says otherwise; the same draws at every point). "
        "Linearised figures are the weights of each preamp's offset on the trip at the "
        "mismatch-free trip. Corners of the specification: tt 27 C, slow_hot 125 C, fast_cold "
        "-40 C. The ngspice check: tt, run folder `build/study/averaging/check`. The point: "
        f"design/start_sizes.json (input range {LOW_END:g} to "
        f"{slice_point.full_scale(POINT)[1]:g} V, LSB {LSB * 1e3:g} mV, {N_REAL} taps, the middle "
        f"one {MIDDLE_TAP:g} V). Not run: mismatch in R0 or R1, finite tail impedance, the "
        "common-base stage (its alpha, near 1, scales both the chain's and the lone preamp's "
        "currents alike), any transient or the latch; no layout.\n")
    w.append(
        "Model (study/averaging.py): the emitter-degenerated pair, x = 2 n VT atanh(t) + I RE t, "
        f"n = {NF} (1 + {TNF} (T - 27 C)) and RE the card's re of "
        f"{PREAMP_UNITS} Nx = 1 units a side with its corner factor and temperature exponent "
        f"(I RE = {cs['tt']['i_re'] * 1e3:.2f} / {cs['slow_hot']['i_re'] * 1e3:.2f} / "
        f"{cs['fast_cold']['i_re'] * 1e3:.2f} mV at tt / slow_hot / fast_cold); ideal "
        f"{I_TAIL * 1e3:g} mA tails, R0 = {R0_OHM:g} ohm. It is used rather than tanh because "
        f"the ngspice check below matches it within {_worst_diff(ng, mo):.1f} % in every figure, "
        f"and tanh only within {_worst_diff(ng, ta):.1f} %. Trips, F and L depend on R0/R1, not on R0 itself, so the "
        "rppd corner (which moves R0 and R1 together) is not modelled. OP is the collector of "
        "the VIN-side device; the gain is d(V(ON) - V(OP))/dVIN at the slice's trip.\n")
    # check
    w.append("## ngspice check (tt)\n")
    w.append(
        f"`study/averaging/row5_check.sp` (cells {CHECK_CELLS[0]}, {CHECK_CELLS[1]}, two "
        f"{CHECK_CELLS[2]} per link; ideal {I_TAIL * 1e3:g} mA tails and taps {LSB * 1e3:g} mV "
        f"apart around the middle tap, {MIDDLE_TAP:g} V; no common-base stage, as in the model; "
        f"one DC sweep of VIN, 0.1 mV steps) read R0 = {check['sim']['r0_ohm']:.1f} ohm and "
        f"R1 = {check['sim']['r1_ohm']:.1f} ohm (R0/R1 = "
        f"{check['sim']['r0_ohm'] / check['sim']['r1_ohm']:.3f}); the model at those values "
        f"and 27 C. tests/test_averaging.py holds each figure to 10 %.\n")
    rows = []
    for key, label, scale, unit in (
            ("gain_alone", "gain, lone preamp", 1, "V/V"),
            ("gain_chain", "gain, middle of the row", 1, "V/V"),
            ("weight_right", "right neighbour's weight (+5 mV planted)", 1, ""),
            ("open_p_shift", "middle trip shift, link 2-3 open on P", 1e3, "mV"),
            ("open_both_shift", "middle trip shift, link 2-3 open on both", 1e3, "mV")):
        rows.append((label, f"{ng[key] * scale:.4g} {unit}", f"{mo[key] * scale:.4g}",
                     f"{(mo[key] / ng[key] - 1) * 100:+.1f} %", f"{ta[key] * scale:.4g}",
                     f"{(ta[key] / ng[key] - 1) * 100:+.1f} %"))
    rows.append(("gain ratio L", f"{ng['gain_chain'] / ng['gain_alone']:.4f}",
                 f"{mo['gain_chain'] / mo['gain_alone']:.4f}",
                 f"{(mo['gain_chain'] / mo['gain_alone']) / (ng['gain_chain'] / ng['gain_alone']) * 100 - 100:+.1f} %",
                 f"{ta['gain_chain'] / ta['gain_alone']:.4f}",
                 f"{(ta['gain_chain'] / ta['gain_alone']) / (ng['gain_chain'] / ng['gain_alone']) * 100 - 100:+.1f} %"))
    w.append(_table(("figure", "ngspice", "model (degenerated)", "diff", "model (tanh)", "diff"),
                    rows) + "\n")
    # P_C and the LSB
    w.append("## Coupled preamps P_C and the LSB\n")
    w.append(f"Linear range: the differential input over which the pair steers at most "
             f"{STEER:.0%} of the tail, 2 (2 n VT atanh({STEER}) + I RE {STEER}); "
             "P_C = linear range / LSB.\n")
    w.append(_table(("corner", "n VT (mV)", "linear range (mV)", f"P_C at {LSB * 1e3:g} mV",
                     "P_C, tanh model"),
                    [(c, f"{cs[c]['nvt'] * 1e3:.2f}", f"{cs[c]['lin'] * 1e3:.1f}",
                      f"{cs[c]['pc']:.2f}", f"{cs[c]['pc_tanh']:.2f}") for c in CORNERS]) + "\n")
    pcs = out["pc_sweep"]
    w.append(f"F and L against P_C, swept by the LSB at tt, R0/R1 = {ratio:g} (run: {run}):\n")
    w.append(_table(("P_C", "LSB (mV)", "row5 F (MC)", "row5 F (lin.)", "row5 L",
                     "bank F (MC)", "bank F (lin.)", "bank L"),
                    [(pc, f"{lsb * 1e3:.1f}", *(f"{v:.3f}" for v in r5), *(f"{v:.3f}" for v in bk))
                     for pc, (lsb, r5, bk) in pcs.items()]) + "\n")
    lv = out["lsb_lever"]
    w.append(f"The LSB as a lever, slow_hot, {PREAMP_UNITS} units a side, R0/R1 = {ratio:g}, "
             f"the choice's sigmas (run: {run}):\n")
    w.append(_table(("LSB (mV)", "P_C", "row5 total (mV)", "bank total (mV)",
                     "bank total / LSB"),
                    [(f"{lsb * 1e3:g}", f"{coupled_count(cs['slow_hot']['lin'], lsb):.1f}",
                      f"{v['row5']:.3f}", f"{v['bank']:.3f}", f"{v['bank'] / (lsb * 1e3):.3f}")
                     for lsb, v in lv.items()]) + "\n")
    w.append(
        f"**The LSB stays {LSB * 1e3:g} mV.** At {LSB * 1e3:g} mV P_C is "
        f"{cs['fast_cold']['pc']:.1f} to "
        f"{cs['slow_hot']['pc']:.1f} over the corners; the thesis's footnote in section "
        f"3.3.4.1 puts P_C/2 dummies at each end, {cs['fast_cold']['pc'] / 2:.1f} to "
        f"{cs['slow_hot']['pc'] / 2:.1f} here, in line with what the edge table below needs. "
        "Averaging alone favours a smaller LSB: F falls and L rises with P_C, so the total in mV "
        f"falls (above). The reasons to keep {LSB * 1e3:g} mV lie outside this study's figures: "
        "the bank's error counted in LSB (last column) grows as the LSB shrinks, and the LSB sets "
        f"the full scale ({POINT['input']['lsb_count']} LSB, {LOW_END:g} to "
        f"{slice_point.full_scale(POINT)[1]:g} V) that the plan's VCE and headroom limits and the "
        "memory figures of "
        "architecture 3.1.1 were worked at. The lever is left to the sizing, which re-evaluates "
        "these functions at its own point.\n")
    # R0/R1
    w.append("## Offset reduction F and gain loss L against R0/R1\n")
    w.append("F = sigma(middle trip) / sigma(vos); L = gain at the trip with the chain over a lone "
             "preamp's. row5: the middle slice of slice_row5 (outer ends open); bank: the middle "
             f"real slice of 15 plus {MIN_DUMMIES} dummies a side, ends open. Run: {run}.\n")
    for geo, title in (("row5", "slice_row5, middle slice"), ("bank", "bank, middle slice")):
        rows = []
        for r in RATIOS:
            cells_ = []
            for c in CORNERS:
                fm, fl, l_ = out["sweep"][(geo, c, r)]
                cells_ += [f"{fm:.3f}", f"{fl:.3f}", f"{l_:.3f}"]
            rows.append((f"{r:g}", *cells_))
        head = ["R0/R1"] + [f"{c} {x}" for c in CORNERS for x in ("F MC", "F lin.", "L")]
        w.append(f"{title}:\n\n" + _table(head, rows) + "\n")
    # choice
    ch = out["choice"]
    w.append("## The choice of R0/R1\n")
    w.append(
        f"`choose_ratio` returns the R0/R1 of the sweep that minimises "
        f"sqrt((F sigma_pre)^2 + (sigma_latch_in / L)^2), equal totals to the smaller R0/R1; "
        f"`choose_ratio_worst` minimises the larger of that total over the row's and the bank's "
        f"middle slices. Inputs: slow_hot F (MC) and L, SIGMA_PRE_MV = {SIGMA_PRE_MV} and "
        f"SIGMA_LATCH_IN_MV = {SIGMA_LATCH_IN_MV} for {PREAMP_UNITS} units a side in each pair "
        "(study/offset_budget.md, part 2: the plan's currents, a lone slice), sigma_pre scaled as "
        "1/sqrt(units), I RE for that unit count. Run: " + run + ".\n")
    rows = []
    for u in UNIT_COUNTS:
        rows.append((u, f"{ch[('sigma_pre', u)]:.2f}",
                     "{:g} ({:.3f})".format(*ch[("row5", u)]["best"]),
                     "{:g} ({:.3f})".format(*ch[("bank", u)]["best"]),
                     "{:g} ({:.3f})".format(*ch[("worst", u)]["best"])))
    w.append(_table(("units a side", "sigma_pre (mV)", "row5: R0/R1 (total mV)",
                     "bank: R0/R1 (total mV)", "worse of the two: R0/R1 (total mV)"), rows) + "\n")
    t4r, t4b = ch[("row5", PREAMP_UNITS)]["totals"], ch[("bank", PREAMP_UNITS)]["totals"]
    w.append(_table(["total (mV), 4 units"] + [f"{r:g}" for r in RATIOS],
                    [["row5"] + [f"{t:.3f}" for t in t4r],
                     ["bank"] + [f"{t:.3f}" for t in t4b]]) + "\n")
    i = RATIOS.index(ratio)
    sh_r5, sh_bk = out["sweep"][("row5", "slow_hot", ratio)], out["sweep"][("bank", "slow_hot", ratio)]
    w.append(
        f"Chosen: **R0/R1 = {ratio:g}** (R1 = {r1:g} ohm at R0 = {R0_OHM:g} ohm; "
        + (f"the existing half segment pl_rseg_w2p00_l0p50, about 100 ohm, is R1/2). "
           if abs(r1 / 2 - 100) < 1 else
           f"a half segment R1/2 = {r1 / 2:g} ohm is not drawn yet: the existing "
           "pl_rseg_w2p00_l0p50 is 100 ohm, and pl::rseg draws any other by its w and l). ")
        + "The row's "
        "short chain puts a floor under its gain loss (as R1 falls, its five outputs are tied "
        "and the gain tends to the mean of the five pairs' slopes), so on the row alone a larger R0/R1 keeps looking better; the bank's middle "
        "slice loses gain without that floor, and its latch term grows. The chosen value "
        "minimises the worse of the two totals; the minimum is flat (4 units: "
        f"{t4r[i]:.3f} mV on the row, {t4b[i]:.3f} mV in the bank). At slow_hot it gives "
        f"F = {sh_r5[0]:.3f} and L = {sh_r5[2]:.3f} (row5 middle), F = {sh_bk[0]:.3f} and "
        f"L = {sh_bk[2]:.3f} (bank middle); at tt F = {out['sweep'][('row5', 'tt', ratio)][0]:.3f}"
        f" / {out['sweep'][('bank', 'tt', ratio)][0]:.3f} and L = "
        f"{out['sweep'][('row5', 'tt', ratio)][2]:.3f} / {out['sweep'][('bank', 'tt', ratio)][2]:.3f}"
        " (row5 / bank).\n")
    # edges
    ed = out["edges"]
    w.append("## Edge effect, dummies and termination (bank)\n")
    w.append(
        f"15 slices plus D dummies a side, R0/R1 = {ratio:g}, no mismatch; the worst "
        "|trip - tap| over the 15 real slices, mV. Open: the chain's ends open. Terminated: "
        "Pan's cross connection (thesis section 3.3.4.1) through R_comp at each end (2 R_comp in "
        "each cross link), R_comp set at tt by the method of appendix D (brentq until the "
        "outermost real slice trips at its tap) and kept at the other corners; the last column "
        "is the R_comp that the same method finds at each corner. Run: `python3 "
        "study/averaging.py` (no Monte Carlo).\n")
    rows = []
    for d, row in ed.items():
        rows.append((d, *(_mv(np.max(np.abs(row["open"][c]))) for c in CORNERS),
                     f"{row['r_comp']:.1f}",
                     *(_mv(np.max(np.abs(row["term"][c])), 3) for c in CORNERS),
                     " / ".join(f"{row['r_comp_at'][c]:.1f}" for c in CORNERS)))
    w.append(_table(("D", "open tt", "open slow_hot", "open fast_cold", "R_comp (ohm)",
                     "term. tt", "term. slow_hot", "term. fast_cold",
                     "R_comp at tt / slow_hot / fast_cold"), rows) + "\n")
    lim = f"{SYSTEMATIC_MV:g} mV"
    w.append(
        f"Dummy count (least D >= {MIN_DUMMIES} with every real slice within {lim} at all three "
        f"corners): open ends D = {d_open}, terminated D = {d_term}.")
    if d_term is not None:
        rc = ed[d_term]["r_comp"]
        sens = out["r_comp_sensitivity"]
        w[-1] += (
            f" **Recommended: the cross-connected termination with R_comp = {rc:.1f} ohm "
            f"({rc / r1:.3f} R1) and D = {d_term} dummies a side**: "
            + (f"{d_open - d_term} fewer dummy preamps a side than open ends" if d_open else
               "open ends need more than 5 a side")
            + " (each dummy costs a tail current, area and input range). The model scales R_comp "
            "with R0 and R1, as an rppd drawn like them would follow their corner. With R_comp 20 % low or high (tt) "
            f"the worst error is {sens[0.8] * 1e3:.2f} / {sens[1.2] * 1e3:.2f} mV. The "
            "appendix D value moves with temperature (last column) because P_C does; set at tt "
            "it leaves the errors of the table at the other corners.")
    w[-1] += "\n"
    pc_tt = cs["tt"]["pc"]
    rts = []
    for pc in (2, 3, 4, 5):
        rt, ok = r_t_scholtens(R0_OHM, r1, pc)
        rts.append(f"P_C = {pc}: {rt:.0f} ohm{'' if ok else ' (eq. 3.6 fails)'}")
    w.append(
        "Scholtens and Vertregt's R_T (thesis eq. 3.5, R1/2 (P_C + 1) - R0/P_C), for reference "
        "only; the thesis gives its formula, not its circuit, so it was not simulated: "
        + "; ".join(rts) + f" (P_C at tt is {pc_tt:.1f}).\n")
    sh = out["shunt"]
    w.append(
        f"A shunt between an end's P and N nodes (D = {MIN_DUMMIES}, tt) is not a termination: "
        f"the worst error is {_mv(np.max(np.abs(ed[MIN_DUMMIES]['open']['tt'])))} mV with the "
        "ends open and "
        + ", ".join(f"{v * 1e3:.2f} mV at {r:g} ohm" for r, v in sh.items())
        + " with the shunt: worse than open ends at every value tried.\n")
    ef = out["edge_factor"]
    parts = []
    for kind, label in (("open", "open ends"), ("term", "terminated")):
        if kind in ef:
            e = ef[kind]
            parts.append(
                f"{label}, D = {e['d']}: outermost real slice F = {e['lin'][0]:.3f} against "
                f"{e['lin'][MID_REAL]:.3f} in the middle (linearised; MC {e['mc_edge']:.3f} / "
                f"{e['mc_mid']:.3f}, ratio {e['mc_edge'] / e['mc_mid']:.3f})")
    w.append("Averaging at the edge, slow_hot (run: " + run + "): " + "; ".join(parts) + ".\n")
    # open link
    w.append("## The open link (design review F2)\n")
    w.append(
        f"slice_row5, R0/R1 = {ratio:g}, the link between the middle slice (index 2) and its "
        "right neighbour opened; the middle trip's shift against the intact row, no mismatch. "
        "Then every slice's right half segment open (so every link of that polarity): the "
        "middle trip's sigma (MC, run: " + run + f", vos sigma {SIGMA_PRE_MV} mV) and its "
        "shift.\n")
    rows = []
    for c in CORNERS:
        ln = out["links"][c]
        rows.append((c, _mv(ln["one"]["P"]), _mv(ln["one"]["N"]), _mv(ln["one"]["both"]),
                     "yes" if all(open_link_moves(ln["one"][x]) for x in ("P", "N", "both"))
                     else "no",
                     f"{ln['sigma']['intact']:.2f}", f"{ln['sigma']['every P']:.2f}",
                     f"{ln['sigma']['every both']:.2f}",
                     _mv(max(abs(ln["every_shift"]["every P"]),
                             abs(ln["every_shift"]["every both"])), 3)))
    w.append(_table(("corner", "shift, P open (mV)", "N open", "both open", f"past {lim}?",
                     "sigma intact (mV)", "sigma, every P open", "sigma, every link open",
                     "largest shift, every slice open (mV)"), rows) + "\n")
    w.append(
        "One open link moves offset_systematic far past 1 mV at every corner, on either "
        "polarity (the missing right neighbour is the one whose output pulls the middle slice's "
        "difference down, so P and N opens shift the same way, and both together about twice "
        "as far). The same open in every slice of the symmetric row leaves the middle trip "
        "where it was and raises only sigma, as design review F2 says.\n")
    # the ladder's section: study/ladder.py's recorded run (its table and checks, read here)
    from study import ladder
    w.append(ladder.report_section().rstrip("\n") + "\n")
    path.write_text("\n".join(w))


def main():
    check = run_ngspice_check()
    out = run_study()
    write_report(out, check)
    print(f"wrote {REPORT}")


if __name__ == "__main__":
    main()
