"""The comparator slice's offset budget for this kit, referred to the preamp's input.

The thesis *New design approach for a 1.25-GS/s parallel ADC using the MCML technique* writes the
total as the preamp's offset plus the comparator's divided by the preamp gain (section 4.3.5.2,
eq. 4.17), a linear sum. For independent contributors the sigmas add in quadrature; this module
gives both, with and without the averaging chain's factor, and the plan's budget (architecture 3.1,
design review F10): root-sum-square at most 1.6 mV at slow_hot.

Contributors (each a sigma in mV at the preamp's input):
  pre_pair   the preamp pair: sqrt(2/N) x area_sigma x S(Ic per unit), where S = dVBE/d ln(area)
             at the unit's collector current (npn13G2 card: each instance's area is agauss(1, 0.1));
  pre_load   the preamp's rppd loads: sigma(dR/R) x Ic x R0 / G;
  track      the latch's track pair: its own pair sigma / G;
  latch_load the latch's rppd loads: sigma(dR/R) x Ic x RL / A_t / G;
  cross      the cross-coupled pair: its pair sigma, seen on the latch nodes at the latching edge,
             referred to the latch input by the track gain A_t, then by G;
  followers  0 at the input: they buffer the latch nodes after the decision (architecture 3.1:
             the cross pair's bases take the latch nodes, not the followers), so their VBE
             difference moves only the output levels QP-QN (printed apart);
  mirror     0 at the input: each leg's current error scales both sides of the stage it feeds, so
             the preamp and latch tails move only the gains (G, A_t) and the follower sinks only
             the output levels; their sigmas are printed apart.
With the chain, the preamp's terms are multiplied by the averaging factor F and G by the gain
ratio L (study/averaging.py); the latch's terms are not averaged.

Inputs: the kit's cards (study/kitcard.py) and small ngspice runs at each corner (study/kitsim.py):
S at each unit current, the pairs' gains with rppd loads, the loads' values at the corner, and
the mirror device's gm/Id. Run: python3 study/offset_budget.py (writes study/offset_budget.md).
"""
import math
import os
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, replace
from pathlib import Path

if __package__ in (None, ""):          # run as a script: the project's root holds `study`
    import sys
    sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from measure import slice_point  # noqa: E402
from study import kitcard, kitsim  # noqa: E402

BUDGET_MV = 1.6          # architecture 3.1, design review F10: RSS at slow_hot
BUDGET_CORNER = "slow_hot"
CORNERS = ("slow_hot", "tt", "fast_cold")
UNITS = (2, 3, 4, 6, 8)
LOAD_W = 1.0             # um, the rppd load cells' width (pl::rload), 4 segments a side
LOAD_SEGMENTS = 4
SLICE = slice_point.load(slice_point.START)                # the slice's point, design/start_sizes.json
VCM_IN = slice_point.tap(SLICE, "mid")    # V, the middle tap
MOS_W, MOS_L, MOS_FINGERS_UNIT = 10.0, 1.5, 2   # the tail mirror's unit (pl::tailmirror)
RUNS = kitsim.RUNS / "offset_budget"


def input_vce(vdd, tap, units_pre, units_stage, temp_c, nf=None):
    """Estimate of the input devices' VCE (V) with the common-base stage in place, at balance on
    `tap`: the stage's bases sit on VDD, so the input pair's collector is VDD less the stage's
    VBE and its emitter the tap less the input device's VBE. Both carry half the tail, the stage
    on units_stage units and the pair on units_pre, so the two VBEs differ by n VT ln(units_pre
    / units_stage): VCE = VDD - tap - n VT ln(units_pre / units_stage). Base currents and the
    emitter resistances' drops (a mV or two) are left out. n is the card's NF."""
    _positive(vdd=vdd, tap=tap)
    for name, value in (("units_pre", units_pre), ("units_stage", units_stage)):
        if not (isinstance(value, int) and value >= 1):
            raise ValueError(f"{name} = {value!r} must be a whole count of at least 1 (the "
                             "estimate is for the common-base stage in place)")
    nf = kitcard.npn_nf() if nf is None else nf
    out = vdd - tap - nf * kitsim.vt(temp_c) * math.log(units_pre / units_stage)
    if not out > 0:
        raise ValueError(f"VCE estimate {out:.3g} V: the tap {tap} V leaves no headroom")
    return out


@dataclass(frozen=True)
class Point:
    """One slice sizing: currents in A, resistances in ohm (at tt), unit counts a side. The
    defaults are the slice's point (design/start_sizes.json)."""
    itail_pre: float = SLICE["currents_a"]["preamp_tail"]
    itail_latch: float = SLICE["currents_a"]["latch_tail"]
    r0: float = SLICE["loads_ohm"]["r0"]
    rl: float = SLICE["loads_ohm"]["rl"]
    units_pre: int = SLICE["units"]["preamp"]
    units_stage: int = SLICE["units"]["stage"]
    units_track: int = SLICE["units"]["track"]
    units_cross: int = SLICE["units"]["cross"]
    units_fol: int = SLICE["units"]["follower"]
    isink: float = SLICE["currents_a"]["follower_sink"]
    iref: float = SLICE["currents_a"]["ref"]
    # V, the preamp devices' VCE at the middle tap; None: input_vce at each corner
    vce_pre: float = None
    vce_latch: float = 0.9    # V, the latch devices' VCE (estimate; VBE + dV, design review F1)

    def check(self):
        for name in ("itail_pre", "itail_latch", "r0", "rl", "isink", "iref", "vce_latch"):
            value = getattr(self, name)
            if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
                raise ValueError(f"{name} = {value!r} must be a positive number")
        if self.vce_pre is not None and not (isinstance(self.vce_pre, (int, float))
                                             and math.isfinite(self.vce_pre)
                                             and self.vce_pre > 0):
            raise ValueError(f"vce_pre = {self.vce_pre!r} must be a positive number or None")
        for name in ("units_pre", "units_stage", "units_track", "units_cross", "units_fol"):
            value = getattr(self, name)
            if not (isinstance(value, int) and value >= 1):
                raise ValueError(f"{name} = {value!r} must be a whole count of at least 1")
        return self

    def vce_input(self, corner):
        """The input devices' VCE at `corner`: vce_pre, or input_vce at the corner's supply and
        temperature on the middle tap."""
        if self.vce_pre is not None:
            return self.vce_pre
        c = kitsim.corners()[corner]
        return input_vce(c["vdd"], VCM_IN, self.units_pre, self.units_stage, c["temp"])


# ---------------------------------------------------------------------------------------------
# Pure functions: numbers in, numbers out.

def _positive(**values):
    for name, value in values.items():
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
            raise ValueError(f"{name} = {value!r} must be a positive number")


def pair_sigma_mv(sens_mv, units, area_sigma):
    """sigma of a pair's dVBE (mV) with `units` separate unit devices a side, each instance's area
    drawn with relative sigma `area_sigma`: the sum of N areas has relative sigma area_sigma/sqrt(N)
    a side, and the two sides are independent."""
    _positive(sens_mv=sens_mv, area_sigma=area_sigma)
    if not (isinstance(units, int) and units >= 1):
        raise ValueError(f"units = {units!r} must be a whole count of at least 1")
    return math.sqrt(2.0 / units) * area_sigma * sens_mv


def load_sigma_mv(rel_sigma, i_side, r_ohm, gain):
    """A load pair's mismatch referred to the pair's input (mV): the output offset
    sigma(dR/R) x I x R over the pair's gain."""
    _positive(rel_sigma=rel_sigma, i_side=i_side, r_ohm=r_ohm, gain=gain)
    return rel_sigma * i_side * r_ohm / gain * 1e3


def rss(*terms):
    for t in terms:
        if not (math.isfinite(t) and t >= 0):
            raise ValueError(f"a sigma of {t!r} is not a number >= 0")
    return math.sqrt(sum(t * t for t in terms))


def mos_leg_sigma(gm_over_id, fingers, delvto_mm, factuo_mm, w=MOS_W, l=MOS_L):
    """Relative sigma of a mirror leg's current from the card: delvto and factuo each divided by
    sqrt(m w l) (um^2), the threshold's share weighted by gm/Id."""
    _positive(gm_over_id=gm_over_id, delvto_mm=delvto_mm, factuo_mm=factuo_mm, w=w, l=l)
    if not (isinstance(fingers, int) and fingers >= 1):
        raise ValueError(f"fingers = {fingers!r} must be a whole count of at least 1")
    area = fingers * w * l
    return math.hypot(gm_over_id * delvto_mm / math.sqrt(area), factuo_mm / math.sqrt(area))


def contributors(inp, area_sigma):
    """Each contributor's sigma at the preamp's input (mV), no averaging, from `inp`:
    s_pre, s_track, s_cross (mV per unit ln area), gain_pre, gain_track (V/V), r0_c, rl_c (ohm at
    the corner), sig_r0, sig_rl (relative sigma of dR/R), itail_pre, itail_latch (A), and the
    point's unit counts units_pre, units_track, units_cross."""
    g, at = inp["gain_pre"], inp["gain_track"]
    _positive(gain_pre=g, gain_track=at)
    track_own = pair_sigma_mv(inp["s_track"], inp["units_track"], area_sigma)
    rl_own = load_sigma_mv(inp["sig_rl"], inp["itail_latch"] / 2, inp["rl_c"], at)
    cross_own = pair_sigma_mv(inp["s_cross"], inp["units_cross"], area_sigma) / at
    return {
        "pre_pair": pair_sigma_mv(inp["s_pre"], inp["units_pre"], area_sigma),
        "pre_load": load_sigma_mv(inp["sig_r0"], inp["itail_pre"] / 2, inp["r0_c"], g),
        "track": track_own / g,
        "latch_load": rl_own / g,
        "cross": cross_own / g,
        "followers": 0.0,
        "mirror": 0.0,
    }


def sums(contrib, gain_pre, factor=1.0, gain_ratio=1.0):
    """The totals at the preamp input (mV): the preamp stage's sigma (pair and loads) times the
    averaging factor, the latch stage's own sigma over G x L; their root-sum-square and the
    thesis's linear sum (eq. 4.17). factor = 1 and gain_ratio = 1 is the lone slice."""
    _positive(gain_pre=gain_pre, factor=factor, gain_ratio=gain_ratio)
    pre = rss(contrib["pre_pair"], contrib["pre_load"]) * factor
    # the latch terms were divided by G; with the chain the preamp's gain is G x L
    latch = rss(contrib["track"], contrib["latch_load"], contrib["cross"]) / gain_ratio
    latch_track_mode = rss(contrib["track"], contrib["latch_load"]) / gain_ratio
    return {"pre": pre, "latch": latch, "rss": rss(pre, latch), "linear": pre + latch,
            "track_mode": rss(pre, latch_track_mode)}


def meets_budget(rss_mv, limit=BUDGET_MV):
    """True when the root-sum-square is within the budget (the limit itself passes)."""
    if not (isinstance(rss_mv, (int, float)) and math.isfinite(rss_mv) and rss_mv >= 0):
        raise ValueError(f"a root-sum-square of {rss_mv!r} is not a number >= 0")
    return rss_mv <= limit


def sigma_scatter(n):
    """Relative standard error of a sample sigma from n normal samples, 1/sqrt(2(n-1))."""
    if not (isinstance(n, int) and n >= 2):
        raise ValueError("a sigma needs at least 2 samples")
    return 1.0 / math.sqrt(2.0 * (n - 1))


def within_scatter(measured, predicted, n, k=2.0):
    """True when a measured n-sample sigma lies within k standard errors of the prediction."""
    _positive(measured=measured, predicted=predicted)
    return abs(measured / predicted - 1.0) <= k * sigma_scatter(n)


# ---------------------------------------------------------------------------------------------
# ngspice runs (one thread each, one folder each).

def _load_lines(name, a, top, r_ohm):
    """LOAD_SEGMENTS rppd segments of width LOAD_W in parallel from `top` to `a`, r_ohm at tt."""
    length = kitcard.segment_length(LOAD_W, r_ohm * LOAD_SEGMENTS)
    return "".join(f"X{name}{k} {top} {a} 0 rppd w={LOAD_W:g}u l={length:.4f}u m=1 b=0\n"
                   for k in range(LOAD_SEGMENTS))


def unit_sensitivity_mv(corner, ic_unit, vce, folder):
    """S = dVBE/d ln(area) (mV) of one npn13G2 at collector current ic_unit and VCE vce: two
    devices with Nx = 0.95 and 1.05 (the card scales IS, the resistances, capacitances and the
    thermal resistance with Nx as the instance area does), VBE at equal collector current."""
    _positive(ic_unit=ic_unit, vce=vce)
    deck = f"""npn13G2 unit: dVBE per ln(area) at a fixed collector current
{kitsim.header(corner)}
VC1 c1 0 {vce}
VC2 c2 0 {vce}
VB b 0 0.8
EB2 b2 0 b 0 1
XQ1 c1 b 0 0 npn13G2 Nx=0.95
XQ2 c2 b2 0 0 npn13G2 Nx=1.05
.control
set num_threads=1
dc VB 0.4 1.2 0.1m
let i1 = -i(VC1)
let i2 = -i(VC2)
meas dc v1 when i1={ic_unit:g}
meas dc v2 when i2={ic_unit:g}
let s = (v1 - v2)/ln(1.05/0.95)*1000
echo "sens_mv = $&s"
.endc
.end
"""
    figs, _ = kitsim.run(deck, folder)
    return kitsim.figure(figs, "sens_mv")


def pair_gain(corner, units, itail, r_ohm, vcm, folder):
    """Differential DC gain of an npn13G2 pair (units a side, ideal tail itail, rppd loads of
    r_ohm at tt from VDD) at balance, and the load's resistance at the corner:
    (gain, r_corner)."""
    _positive(itail=itail, r_ohm=r_ohm, vcm=vcm)
    devs = "".join(f"XA{k} c1 b1 e 0 npn13G2 Nx=1\nXB{k} c2 b2 e 0 npn13G2 Nx=1\n"
                   for k in range(units))
    deck = f"""npn13G2 pair: differential gain with rppd loads
{kitsim.header(corner)}
VDD vdd 0 {{vdd}}
VM1 vdd t1 0
VM2 vdd t2 0
{_load_lines('RA', 'c1', 't1', r_ohm)}{_load_lines('RB', 'c2', 't2', r_ohm)}VCM cm 0 {vcm}
VD d 0 0
EP b1 cm d 0 0.5
EN b2 cm d 0 -0.5
{devs}ITAIL e 0 {itail:g}
.control
set num_threads=1
dc VD -2m 2m 0.1m
let vo = v(c2) - v(c1)
meas dc vlo find vo at=-1m
meas dc vhi find vo at=1m
let ga = (vhi - vlo)/2m
let rc = (v(vdd) - v(c1))/i(VM1)
meas dc rload find rc at=0
echo "gain = $&ga"
echo "rload = $&rload"
.endc
.end
"""
    figs, _ = kitsim.run(deck, folder)
    return kitsim.figure(figs, "gain"), kitsim.figure(figs, "rload")


def mos_gm_over_id(corner, i_unit, folder):
    """gm/Id (1/V) of the tail mirror's unit (two fingers, w 10 um, l 1.5 um) at i_unit, its drain
    at its gate (the reference's bias): ln I(VGS + 1 mV) - ln I(VGS - 1 mV) over 2 mV."""
    _positive(i_unit=i_unit)
    deck = f"""sg13_hv_nmos mirror unit: gm/Id at its bias
{kitsim.header(corner)}
IREF 0 g {i_unit:g}
XMR g g 0 0 sg13_hv_nmos w={MOS_W:g}u l={MOS_L:g}u ng=1 m={MOS_FINGERS_UNIT}
VG gp 0 0
VD dd 0 0
XMP dd gp 0 0 sg13_hv_nmos w={MOS_W:g}u l={MOS_L:g}u ng=1 m={MOS_FINGERS_UNIT}
.control
set num_threads=1
op
let vgs = v(g)
set vgs = "$&vgs"
alter VD dc = $vgs
let vp = $vgs + 1m
alter VG dc = vp
op
let ip = -i(VD)
set ip = "$&ip"
let vm = $vgs - 1m
alter VG dc = vm
op
let im = -i(VD)
let gmid = ln($ip/im)/2m
echo "gm_over_id = $&gmid"
echo "vgs = $vgs"
.endc
.end
"""
    figs, _ = kitsim.run(deck, folder)
    return kitsim.figure(figs, "gm_over_id")


class Runs:
    """The ngspice inputs of one report, each run once (keyed by its arguments), side by side."""

    def __init__(self, folder=RUNS, jobs=None):
        self.folder = Path(folder)
        self.jobs = jobs or len(os.sched_getaffinity(0))   # the cores this process may use
        self.memo = {}

    def _key(self, fn, args):
        return (fn.__name__,) + tuple(round(a, 12) if isinstance(a, float) else a for a in args)

    def _folder(self, key):
        return self.folder / "_".join(str(k).replace(".", "p").replace("-", "m") for k in key)

    def need(self, wanted):
        """Run every (fn, args) of `wanted` not run yet, side by side."""
        todo = {self._key(fn, args): (fn, args) for fn, args in wanted}
        todo = {k: v for k, v in todo.items() if k not in self.memo}
        if not todo:
            return
        with ThreadPoolExecutor(max_workers=self.jobs) as pool:
            futures = {k: pool.submit(fn, *args, self._folder(k)) for k, (fn, args) in todo.items()}
            for k, fut in futures.items():
                self.memo[k] = fut.result()

    def get(self, fn, *args):
        key = self._key(fn, args)
        if key not in self.memo:
            self.need([(fn, args)])
        return self.memo[key]


def _tasks(corner, c):
    vdd = kitsim.corners()[corner]["vdd"]
    vcm_track = vdd - c.itail_pre / 2 * c.r0          # the preamp's output common mode at balance
    return {
        "s_pre": (unit_sensitivity_mv, (corner, c.itail_pre / 2 / c.units_pre,
                                        round(c.vce_input(corner), 4))),
        "s_track": (unit_sensitivity_mv, (corner, c.itail_latch / 2 / c.units_track, c.vce_latch)),
        "s_cross": (unit_sensitivity_mv, (corner, c.itail_latch / 2 / c.units_cross, c.vce_latch)),
        "s_follower": (unit_sensitivity_mv, (corner, c.isink / c.units_fol, c.vce_latch)),
        "pre": (pair_gain, (corner, c.units_pre, c.itail_pre, c.r0, VCM_IN)),
        "track": (pair_gain, (corner, c.units_track, c.itail_latch, c.rl, vcm_track)),
        "gm_over_id": (mos_gm_over_id, (corner, c.iref)),
    }


def corner_inputs(corner, point, runs=None):
    """The inputs of `contributors` at one corner and one point, from the kit's cards and the
    ngspice runs (made once per report through `runs`)."""
    point.check()
    runs = runs or Runs()
    tasks = _tasks(corner, point)
    runs.need(tasks.values())
    got = {k: runs.get(fn, *args) for k, (fn, args) in tasks.items()}
    c = point
    length_r0 = kitcard.segment_length(LOAD_W, c.r0 * LOAD_SEGMENTS)
    length_rl = kitcard.segment_length(LOAD_W, c.rl * LOAD_SEGMENTS)
    return {
        "s_pre": got["s_pre"], "s_track": got["s_track"], "s_cross": got["s_cross"],
        "s_follower": got["s_follower"],
        "gain_pre": got["pre"][0], "r0_c": got["pre"][1],
        "gain_track": got["track"][0], "rl_c": got["track"][1],
        "sig_r0": kitcard.pair_mismatch_sigma_pct(LOAD_W, length_r0, LOAD_SEGMENTS) / 100,
        "sig_rl": kitcard.pair_mismatch_sigma_pct(LOAD_W, length_rl, LOAD_SEGMENTS) / 100,
        "gm_over_id": got["gm_over_id"],
        "itail_pre": c.itail_pre, "itail_latch": c.itail_latch,
        "units_pre": c.units_pre, "units_track": c.units_track, "units_cross": c.units_cross,
    }


# ---------------------------------------------------------------------------------------------
# The report.

LSB = SLICE["input"]["lsb_v"]   # the slice's LSB
R0_OVER_R1 = 1.0         # the averaging study's choice (study/averaging.md; a test holds it)
DUMMIES = 2              # the averaging study's dummy count a side with its termination
BANK_MIDDLE = len(slice_point.taps(SLICE)) // 2   # the middle real slice (7 of 0..14)
PLAN_STAGE = Point(itail_pre=0.6e-3, itail_latch=0.5e-3, r0=300.0, rl=400.0)  # architecture 3.1.1


def averaging_factors(corner, point, r0_c, r0_over_r1=R0_OVER_R1, dummies=DUMMIES):
    """(F, L) of the middle slice of slice_row5 and of the bank's middle slice at `corner`:
    study/averaging.py's network with the pair's emitter resistance, R0 at the corner."""
    from study import averaging
    c = kitsim.corners()[corner]
    nvt_v = averaging.nvt(c["temp"])
    i_re = point.itail_pre * averaging.re_side(point.units_pre, c["temp"], c["hbt"])
    r1 = r0_c / r0_over_r1
    row = averaging.row5(LSB, point.itail_pre, r0_c, r1, nvt_v, i_re)
    bank = averaging.bank(dummies, LSB, point.itail_pre, r0_c, r1, nvt_v, i_re)
    k = dummies + BANK_MIDDLE
    return {"row5": (averaging.reduction_linear(row, 2),
                     averaging.gain_ratio(row, 2, point.itail_pre, r0_c)),
            "bank": (averaging.reduction_linear(bank, k),
                     averaging.gain_ratio(bank, k, point.itail_pre, r0_c))}


def evaluate(corner, point, runs):
    """Everything the report prints for one corner and point."""
    area_sigma = kitcard.npn_area_sigma()
    inp = corner_inputs(corner, point, runs)
    con = contributors(inp, area_sigma)
    avg = averaging_factors(corner, point, inp["r0_c"])
    g = inp["gain_pre"]
    return {"inp": inp, "con": con, "avg": avg,
            "lone": sums(con, g),
            "row5": sums(con, g, *avg["row5"]),
            "bank": sums(con, g, *avg["bank"])}


def _f(x, d=2):
    return f"{x:.{d}f}"


def _fingers(current, iref):
    """The mirror fingers of a leg carrying `current` (MOS_FINGERS_UNIT a unit of iref)."""
    k = current / iref
    if abs(k - round(k)) > 1e-6 or round(k) < 1:
        raise ValueError(f"{current:g} A is not a whole number of {iref:g} A mirror units")
    return MOS_FINGERS_UNIT * int(round(k))


def _point_text(p):
    """The point's sizes in words, for the report."""
    return (f"preamp tail {p.itail_pre * 1e3:g} mA, latch tail {p.itail_latch * 1e3:g} mA, "
            f"R0 {p.r0:g} ohm, RL {p.rl:g} ohm at tt; units a side: preamp {p.units_pre}, "
            f"common-base stage {p.units_stage}, track pair {p.units_track}, cross pair "
            f"{p.units_cross}")


def main(out=Path(__file__).with_suffix(".md"), jobs=None):
    import time
    start = time.time()
    runs = Runs(jobs=jobs)
    area_sigma, nf = kitcard.npn_area_sigma(), kitcard.npn_nf()
    delvto, factuo = kitcard.hvnmos_mismatch()
    base = Point().check()
    every = {n: replace(base, units_pre=n, units_track=n, units_cross=n) for n in UNITS}
    grid = {(n, t): replace(base, units_pre=n, units_track=t, units_cross=t)
            for n in UNITS for t in UNITS}
    plan = {n: replace(PLAN_STAGE, units_pre=n, units_track=n, units_cross=n) for n in UNITS}
    # every ngspice input, side by side
    wanted = []
    for corner in CORNERS:
        for p in list(every.values()):
            wanted += _tasks(corner, p).values()
    for p in list(grid.values()) + list(plan.values()):
        wanted += _tasks(BUDGET_CORNER, p).values()
    for corner in CORNERS:
        wanted += _tasks(corner, base).values()
    runs.need(wanted)
    res = {(corner, n): evaluate(corner, p, runs) for corner in CORNERS for n, p in every.items()}
    # the slice's point itself (its pairs need not have equal units)
    res.update({(corner, "point"): evaluate(corner, base, runs) for corner in CORNERS})
    res_grid = {k: evaluate(BUDGET_CORNER, p, runs) for k, p in grid.items()}
    res_plan = {n: evaluate(BUDGET_CORNER, p, runs) for n, p in plan.items()}
    seconds = time.time() - start

    L = []
    w = L.append
    w("<!-- generated by `python3 study/offset_budget.py`; edit the script, not this file -->")
    w("# Offset budget of the comparator slice, recomputed for IHP SG13G2")
    w("")
    w("The thesis *New design approach for a 1.25-GS/s parallel ADC using the MCML technique* "
      "writes the comparator's input-referred offset as the preamp's plus the comparator's over "
      "the preamp gain, sigma_total ~ sigma_preamp + sigma_latch / G (section 4.3.5.2, eq. 4.17), "
      "with G near 3 V/V. Its contributors are independent, so this report gives the "
      "root-sum-square (RSS) beside that linear sum, with and without the averaging chain "
      "(study/averaging.md), at slow_hot (the budget's corner: architecture 3.1, design review "
      "F10: RSS at most 1.6 mV there), tt and fast_cold.")
    w("")
    w(f"Run: `python3 study/offset_budget.py` ({len(runs.memo)} ngspice runs of the kit's "
      f"models, one thread each, {seconds:.0f} s on this machine with {runs.jobs} side by side "
      f"on cores {','.join(str(c) for c in sorted(os.sched_getaffinity(0)))}; "
      "no mismatch sample is drawn in them: the sigmas come from the card's numbers below). "
      "The one-point check against a Monte Carlo is its own run (part 4 below).")
    w("")
    w("## 1. Inputs")
    w("")
    w(f"- npn13G2: each instance's area is drawn as agauss(1, {area_sigma:g}) "
      "(the kit's mismatch card), so a pair of N unit devices a side has "
      f"sigma(dVBE) = sqrt(2/N) x {area_sigma:g} x S, where S = dVBE / d ln(area) at the unit's "
      "collector current. S is computed from the card at each corner: two devices of Nx = 0.95 "
      "and 1.05 (the card scales IS, the resistances, capacitances and thermal resistance with Nx "
      "as the area does), VBE at equal collector current (`unit_sensitivity_mv`). It is n VT "
      f"(NF = {nf:g}) plus the emitter and base resistances' drop and the self-heating.")
    w("- rppd loads (pl::rload: 4 segments of w = 1 um a side): sigma of dR/R between the two "
      "sides from the card's smm_rsh, smm_w, smm_l (study/kitcard.py); the primitives run "
      "measured 0.53 % (R0 cell) and 0.50 % (RL cell) against 0.51 % and 0.46 % from the card "
      "(40 samples, tt, README).")
    w(f"- The input devices' VCE (for S of the preamp pair): with the common-base stage in place "
      "the pair's collectors sit one stage VBE under VDD and its emitters one VBE under the tap, "
      "so VCE = VDD - tap - n VT ln(preamp units / stage units) (`input_vce`; "
      f"{base.vce_input('tt'):.3f} V at tt, {base.vce_input('slow_hot'):.3f} V at slow_hot, "
      f"{base.vce_input('fast_cold'):.3f} V at fast_cold on the {VCM_IN:g} V middle tap with "
      f"{base.units_pre} and {base.units_stage} units a side). The stand-in's track-mode sweep "
      "reads 0.82 V at tt at its trip (tests/test_offset_budget.py holds the estimate to that "
      "run within 30 mV). The latch devices' VCE stays the estimate of design review F1, "
      f"{base.vce_latch:g} V.")
    w("- Gains: the npn13G2 pair with rppd loads and an ideal tail, its differential DC gain at "
      "balance (`pair_gain`; the preamp at the middle tap's common mode, the track pair at the "
      "preamp's output common mode). The pair drives its loads directly, without the "
      "common-base stage; tests/test_offset_budget.py holds the preamp's gain to the stand-in's "
      "(with the stage and its mirror tail) at tt within 5 %. The loads' resistance at each "
      "corner comes from the same run.")
    w(f"- sg13_hv_nmos mirror: delvto {delvto*1e3:g} mV and factuo {factuo*100:g} % for 1 um^2 "
      "(the kit's card), gm/Id of the mirror's unit at its 50 uA (`mos_gm_over_id`).")
    w("- Averaging: the factor F (sigma of the slice's trip over one preamp's sigma, linearised "
      "weights) and the gain ratio L of study/averaging.py's network at the corner's n VT and the "
      "pair's emitter resistance, R0/R1 = "
      f"{R0_OVER_R1:g} and {DUMMIES} dummies a side, for the middle slice of `slice_row5` (what "
      "the specification's offset_sigma row measures) and the middle of the bank.")
    w("")
    w(f"Inputs at the starting point (design/start_sizes.json) ({_point_text(base)}):")
    w("")
    w("| corner | S preamp (mV) | S latch (mV) | G preamp | A track | R0 (ohm) | RL (ohm) | "
      "sigma dR0/R0 | sigma dRL/RL | F row5 | L row5 | F bank | L bank | G x L row5 |")
    w("|---|---|---|---|---|---|---|---|---|---|---|---|---|---|")
    for corner in CORNERS:
        r = res[(corner, "point")]
        i, a = r["inp"], r["avg"]
        w(f"| {corner} | {_f(i['s_pre'])} | {_f(i['s_track'])} | {_f(i['gain_pre'])} | "
          f"{_f(i['gain_track'])} | {_f(i['r0_c'], 1)} | {_f(i['rl_c'], 1)} | "
          f"{i['sig_r0']*100:.2f} % | {i['sig_rl']*100:.2f} % | {_f(a['row5'][0], 3)} | "
          f"{_f(a['row5'][1], 3)} | {_f(a['bank'][0], 3)} | {_f(a['bank'][1], 3)} | "
          f"{_f(i['gain_pre'] * a['row5'][1])} |")
    w("")
    gt, gs = res[("tt", "point")]["inp"]["gain_pre"], res[("slow_hot", "point")]["inp"]["gain_pre"]
    w(f"The preamp gain falls at slow_hot: {gs:.2f} against {gt:.2f} at tt ({gs/gt:.2f} of it), "
      "although the rppd loads are larger there: n VT rises by a third from 27 C to 125 C. With "
      "the chain in place the slice sees G x L.")
    w("")
    w("## 2. Each contributor, referred to the preamp input")
    w("")
    w(f"The starting point (design/start_sizes.json) ({_point_text(base)}); sigma in mV; no averaging "
      "(a lone slice).")
    w("")
    w("| corner | preamp pair | preamp loads | track pair / G | latch loads / A / G | "
      "cross pair / A / G | followers | mirror legs |")
    w("|---|---|---|---|---|---|---|---|")
    for corner in CORNERS:
        c = res[(corner, "point")]["con"]
        w(f"| {corner} | {_f(c['pre_pair'])} | {_f(c['pre_load'])} | {_f(c['track'])} | "
          f"{_f(c['latch_load'])} | {_f(c['cross'])} | 0 | 0 |")
    w("")
    w("Which move the offset and which only the gain or the output levels:")
    w("")
    w("- The preamp pair and its loads move the offset; the chain averages both (F).")
    w("- The track pair moves the offset, divided by the preamp's gain; the chain does not "
      "average it, and the chain's gain loss L makes it larger.")
    w("- The latch loads and the cross-coupled pair act on the latch nodes, so they are divided "
      "by the track gain A as well. The cross pair acts at the latching edge only, so a DC trip "
      "in track mode does not see it (part 4 below); the clocked offset bench does.")
    fol_sigma = {corner: pair_sigma_mv(res[(corner, "point")]["inp"]["s_follower"],
                                       base.units_fol, area_sigma) for corner in CORNERS}
    shifts = ", ".join(f"{corner} {fol_sigma[corner]:.1f}" for corner in CORNERS)
    w("- The followers buffer the latch nodes after the decision, so they add nothing at the "
      "input. Their VBE difference shifts QP-QN at the output by a sigma of "
      f"{shifts} mV ({base.units_fol} unit each at {base.isink * 1e3:g} mA), against the "
      f"{SLICE['receiver']['valid_v'] * 1e3:g} mV valid level of the receiving "
      "stage.")
    w("- The mirror legs: a tail's current error scales both sides of its pair alike, so it "
      "moves G (preamp tail) or A and the latch swing (latch tail), never the trip; the two "
      "follower sinks' mismatch moves QP-QN by n VT ln(I1/I2). Relative sigma of each leg's "
      "current against the reference (the card's delvto and factuo, gm/Id at the unit's bias):")
    w("")
    f_pre, f_lat, f_sink = (_fingers(i, base.iref) for i in (base.itail_pre, base.itail_latch,
                                                             base.isink))
    w(f"| corner | gm/Id (1/V) | preamp tail ({f_pre} fingers) | latch tail ({f_lat}) | "
      f"each sink ({f_sink}) | "
      "sinks' QP-QN shift (mV) |")
    w("|---|---|---|---|---|---|")
    for corner in CORNERS:
        i = res[(corner, "point")]["inp"]
        ref = mos_leg_sigma(i["gm_over_id"], MOS_FINGERS_UNIT, delvto, factuo)

        def leg(f):
            return math.hypot(mos_leg_sigma(i["gm_over_id"], f, delvto, factuo), ref)
        sink_pair = math.sqrt(2) * mos_leg_sigma(i["gm_over_id"], f_sink, delvto, factuo)
        nvt_c = nf * kitsim.vt(kitsim.corners()[corner]["temp"]) * 1e3
        w(f"| {corner} | {_f(i['gm_over_id'])} | {leg(f_pre)*100:.2f} % | "
          f"{leg(f_lat)*100:.2f} % | {leg(f_sink)*100:.2f} % | {nvt_c * sink_pair:.2f} |")
    w("")
    w("## 3. The budget by unit count")
    w("")
    w("Every pair with N units a side (preamp, track and cross-coupled), the point's currents "
      "and loads. "
      "'lone' is one slice without the chain; 'row5' the middle slice of `slice_row5` and 'bank' "
      "the bank's middle slice, with F and L. RSS and the thesis's linear sum in mV; the budget "
      f"is RSS <= {BUDGET_MV} mV at slow_hot.")
    for corner in CORNERS:
        w("")
        w(f"**{corner}**" + (" (the budget's corner)" if corner == BUDGET_CORNER else ""))
        w("")
        w("| N | preamp pair | track / G | RSS lone | linear lone | RSS row5 | linear row5 | "
          "RSS bank | linear bank | row5 within budget |")
        w("|---|---|---|---|---|---|---|---|---|---|")
        for n in UNITS:
            r = res[(corner, n)]
            verdict = ("yes" if meets_budget(r["row5"]["rss"]) else "no") \
                if corner == BUDGET_CORNER else "-"
            w(f"| {n} | {_f(r['con']['pre_pair'])} | {_f(r['con']['track'])} | "
              f"{_f(r['lone']['rss'])} | {_f(r['lone']['linear'])} | {_f(r['row5']['rss'])} | "
              f"{_f(r['row5']['linear'])} | {_f(r['bank']['rss'])} | {_f(r['bank']['linear'])} | "
              f"{verdict} |")
    w("")
    w("At slow_hot, RSS of the middle slice of `slice_row5` (mV), preamp units a side down, "
      "latch units a side (track and cross-coupled pair alike) across; the point's currents "
      "and loads:")
    w("")
    w("| preamp \\ latch | " + " | ".join(str(t) for t in UNITS) + " |")
    w("|---|" + "---|" * len(UNITS))
    for n in UNITS:
        w(f"| {n} | " + " | ".join(_f(res_grid[(n, t)]["row5"]["rss"]) for t in UNITS) + " |")
    w("")
    w(f"The plan-stage point of architecture 3.1.1 (preamp tail {PLAN_STAGE.itail_pre * 1e3:g} "
      f"mA, latch tail {PLAN_STAGE.itail_latch * 1e3:g} mA, R0 {PLAN_STAGE.r0:g} ohm, RL "
      f"{PLAN_STAGE.rl:g} ohm; a comparison, not the slice's point), every pair N units a side, "
      "slow_hot:")
    w("")
    w("| N | G | G x L row5 | preamp pair | track / G | RSS lone | RSS row5 | linear row5 | "
      "within budget |")
    w("|---|---|---|---|---|---|---|---|---|")
    for n in UNITS:
        r = res_plan[n]
        w(f"| {n} | {_f(r['inp']['gain_pre'])} | {_f(r['inp']['gain_pre'] * r['avg']['row5'][1])}"
          f" | {_f(r['con']['pre_pair'])} | {_f(r['con']['track'])} | {_f(r['lone']['rss'])} | "
          f"{_f(r['row5']['rss'])} | {_f(r['row5']['linear'])} | "
          f"{'yes' if meets_budget(r['row5']['rss']) else 'no'} |")
    w("")
    w("What averaging buys: it lowers only the preamp's share (by F); the latch's share grows by "
      "1/L. So when the thermal tail and recovery (architecture 3.1.1) force few units, the "
      "track pair's units and the preamp's gain decide the total, not the preamp's units.")
    w("")
    w(check_section(runs))
    w("")
    w(measured_section(runs))
    w("")
    w("## 6. Not run here")
    w("")
    w("- Clocked decisions: the cross-coupled pair's term (first order: its pair sigma over A "
      "and G) is an estimate that no run here tests; the slice's offset bench measures it.")
    w("- Mismatch of the chain's R1 segments (the averaging network draws none).")
    w("- Extraction, and the slow part of the self-heating (a dwell at full scale: the thermal "
      "tail of architecture 3.1.1, the memory study's).")
    out.write_text("\n".join(L) + "\n")
    return res


def check_section(runs):
    """Part 4: the budget at the Monte Carlo's point against its recorded trips, each corner."""
    from study import slice_track
    point = Point()
    L = ["## 4. One-point check against a Monte Carlo",
         "",
         f"The budget at the starting point (design/start_sizes.json) ({_point_text(point)}), lone "
         "slice, against the recorded mismatch samples of the same point's stand-in "
         "(study/standin.py, run by study/slice_track.py) in track mode (DC trips, below): the "
         "preamp's own trip "
         "against the preamp's terms (pair and loads), the latch's track-mode trip against the "
         "budget's track-mode sum (the preamp's terms, the track pair and the latch loads over G; "
         "the cross-coupled pair carries no current in track mode). The budget's corner is "
         f"{BUDGET_CORNER}; the other two corners are shown too. Accepted within two standard "
         "errors of the sample sigma (40 samples: +-22.6 %, enough to catch a factor of 2 or of "
         "sqrt 2). The three corners draw the same samples (seeds 1..40), so they are one check "
         "at three temperatures, not three independent ones.",
         "",
         "| corner | trip | budget (mV) | Monte Carlo sigma (mV) | ratio | within |",
         "|---|---|---|---|---|---|"]
    for corner in CORNERS:
        inp = corner_inputs(corner, point, runs)
        con = contributors(inp, kitcard.npn_area_sigma())
        pre = rss(con["pre_pair"], con["pre_load"])
        track_mode = sums(con, inp["gain_pre"])["track_mode"]
        got = slice_track.recorded_sigmas(corner)
        n = got["n"]
        latch_share = rss(con["track"], con["latch_load"])
        for name, budget, mc in (("preamp (pair and loads)", pre, got["sigma_pre_mv"]),
                                 ("latch, track mode", track_mode, got["sigma_latch_mv"]),
                                 ("latch minus preamp (track pair and latch loads / G)",
                                  latch_share, got["sigma_diff_mv"])):
            L.append(f"| {corner} | {name} | {budget:.2f} | {mc:.2f} | {mc / budget:.3f} | "
                     f"{'yes' if within_scatter(mc, budget, n) else 'no'} |")
    L += ["", slice_track.report_section().strip()]
    return "\n".join(L)


MEASURED = {  # the primitives run (issue 7's clean-clone CI): 40 extracted samples each
    ("pl_diffpair_n8_nx1", 8, 0.4e-3): {"tt": 1.66, "slow_hot": 2.24},
    ("pl_diffpair_n4_nx1", 4, 0.6e-3): {"tt": 1.67, "slow_hot": 2.24},
}
PAIR_BENCH_VCE = 0.95    # benches/pair.sp: collectors 0.2 V above the bases, VCE about 0.95 V


def measured_section(runs):
    """Section 5: the primitives run's measured pair sigmas beside this budget's pair terms."""
    area_sigma = kitcard.npn_area_sigma()
    L = ["## 5. Beside the primitives' measured rows",
         "",
         "The primitives run (`signoff run signoff/primitives.toml` in `make check`, the "
         "clean-clone CI of the issue that added the mirror) measured the extracted pairs' dVBE "
         "over 40 mismatch samples (benches/pair.sp), beside this budget's pair term at the same "
         "point (unit current and VCE of the bench):",
         "",
         "| cell | tail | corner | measured (mV) | budget (mV) | ratio | within 2 standard errors |",
         "|---|---|---|---|---|---|---|"]
    for (cell, units, itail), figures in MEASURED.items():
        for corner, measured in figures.items():
            s = runs.get(unit_sensitivity_mv, corner, itail / 2 / units, PAIR_BENCH_VCE)
            budget = pair_sigma_mv(s, units, area_sigma)
            L.append(f"| {cell} | {itail*1e3:g} mA | {corner} | {measured:.2f} | {budget:.2f} | "
                     f"{measured/budget:.3f} | "
                     f"{'yes' if within_scatter(measured, budget, 40) else 'no'} |")
    L += ["",
          "The two cells read on either side of the budget, each by about one to two standard "
          "errors of a 40-sample sigma (11.3 %), and the 8-unit pair reads no lower than the "
          "4-unit one although it has twice the units; 40 samples cannot split the two pairs. "
          "The budget keeps the card's sigma and the 1/sqrt(N) of separate instances, which the "
          "one-point check of part 4 tests on a schematic."]
    return "\n".join(L)


if __name__ == "__main__":
    main()
