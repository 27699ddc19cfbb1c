"""Kickback at the ladder tap: what the clocked slice stand-in (study/standin.py) puts on its VREF,
with and without the common-base stage, its mechanism, and the bank's middle tap.

Every level, range, tap, clock level, current, load and unit count comes from the slice's point
(measure/slice_point.py; the decks include study/start_levels.inc). The clock runs at 4 GHz,
50 % duty (mid-edge to mid-edge), 25 ps edges, CK/CKB between ck_lo and ck_hi, CK high (track) at
t = 0, first fall (track to hold, the sampling edge) from DELAY_PS. Each stand-in copy drives the
decide bench's receiving stage (standin.receiver, loads on their own rail: design review K1), so
that every npn13G2 of a run counts in its largest VCE, read from the operating point on (the
first clock edges included: design review K2).

Decks (one ngspice thread each, no mismatch, time step at most 1 ps):
- clocked_deck: copies with VIN static at the middle tap -2 mV (klo), +2 mV (khi) and at each end
  of the range (flo, fhi; the specification's kickback row's levels), each VREF fed from an ideal
  source at the middle tap through R_tap; the kick is the peak deviation of the tap from its value
  at t = 0 (the operating point, clock held in track) over the third and fourth cycles (the
  architecture 7 kick bench's method), up and down; a further copy (st) whose VIN steps full scale
  (vin_lo -> vin_hi -> vin_lo, 25 ps edges, each from the end of a sampling edge, held one period)
  is read against the static copy at the new level: the feedthrough, its peak until the next
  sampling instant (the middle of CK's next fall) and what is left there (`feedthrough_mv`).
- source_deck: the same copies with VREF on an ideal source (no R_tap): the current into VREF
  (peak above and below its operating-point value, the charge over each clock edge), the tap's
  capacitance (AC, clock held in track), OP/ON's common-mode motion (peak to peak and its largest
  rate over the edges), the VREF-side input device's collector (OP without the stage, CP with it)
  and, with the stage, the stage emitters' (CN/CP) common mode; the preamp's common emitter EP
  and the tail mirror's gate line IREF (shared by the preamp's and the latch's tail legs), and, as
  a diagnostic of that path, the same with the gate line decoupled. Also the bank's slices: one copy
  per ladder tap, VREF on an ideal source at its tap, VIN common; their currents are written to a
  file and weighted by the ladder's transfer resistances (bank_estimate).
- bank_deck: slices on an ideal resistor ladder of n segments between two ideal references, VIN
  static; the middle tap's deviation from its value at t = 0 (the check of bank_estimate).

Hand check (card_cbc_ff): the input device's base-collector capacitance from the kit's VBIC card,
cbco + (cjc + cjep) (1 - V_bc / pc)^-mc, times the VREF side's units, times the measured largest
rate of its collector node, times R_tap, against the kick at a small R_tap. The feedthrough's
peak likewise (hand_feed): the VREF side's base-emitter capacitance from the card times VIN's
slew (the common emitter follows VIN while the VIN side takes the tail) times R_tap.

`python3 study/kickback.py` writes study/kickback.md from the records under study/kickback/;
`python3 study/kickback.py --record` reruns them (under taskset -c 3-5, three runs side by side).
"""
import concurrent.futures
import math
import os
import re
import sys
import time
from pathlib import Path

import numpy

if __name__ == "__main__":
    sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure import slice_point  # noqa: E402
from study import kitcard, kitsim, standin  # noqa: E402

RUNS = kitsim.RUNS / "kickback"
DATA = Path(__file__).resolve().parent / "kickback"
REPORT = Path(__file__).resolve().parent / "kickback.md"
OVERDRIVE_V = 0.002     # the specification's kickback row: VIN at the tap +-2 mV
PERIOD_PS = 250.0       # 4 GHz
EDGE_PS = 25.0
DELAY_PS = 100.0        # CK starts high (track); its first fall begins here
KICK_FROM_PS = DELAY_PS + 2 * PERIOD_PS       # after two clock cycles
KICK_TO_PS = KICK_FROM_PS + 2 * PERIOD_PS     # two cycles are read
UP_PS = DELAY_PS + 2 * PERIOD_PS + EDGE_PS    # VIN rises from the end of sampling edge 2
DOWN_PS = UP_PS + PERIOD_PS                   # and falls from the end of sampling edge 3
SAMPLE3_PS = DELAY_PS + 3 * PERIOD_PS + EDGE_PS / 2   # middle of sampling edge 3
SAMPLE4_PS = SAMPLE3_PS + PERIOD_PS
STOP_PS = SAMPLE4_PS + EDGE_PS
TMAX_PS = 1.0
SIGNAL_SEGMENTS = None  # the ladder's signal segments: the point's lsb_count (signal_segments())
N_DUMMY = 2             # dummy segments at each end of the ladder (architecture 3.2: >= 2 a side)
LEVEL_NAMES = ("klo", "khi", "flo", "fhi")


# ---- small helpers

def worst(values):
    """(name, value) of the largest value in {name: value}; fails on an empty or non-finite one.
    (Moved here from study/slice_track.py for the kick and ladder studies.)"""
    if not values:
        raise ValueError("no values to pick from")
    for name, value in values.items():
        if isinstance(value, bool) or not (isinstance(value, (int, float))
                                           and math.isfinite(value)):
            raise ValueError(f"{name} = {value!r} is not a finite number")
    name = max(values, key=lambda k: values[k])
    return name, values[name]


def peak(up, down):
    """(sense, magnitude) of the larger of an upward peak `up` (>= its reference, read as max)
    and a downward one `down` (read as min): 'up' when |up| > |down|, else 'down'. Fails on a
    non-finite value or up < down (a garbled run: the max lies below the min)."""
    for v in (up, down):
        if not (isinstance(v, (int, float)) and math.isfinite(v)):
            raise RuntimeError(f"peak {v!r} is not a finite number")
    if up < down:
        raise RuntimeError(f"max {up} below min {down}: garbled run")
    return ("up", abs(up)) if abs(up) > abs(down) else ("down", abs(down))


def levels(point=None):
    """{name: VIN} of the static copies: the middle tap -2 mV (klo), +2 mV (khi), the range's
    low end (flo) and high end (fhi)."""
    p = point or slice_point.load(slice_point.START)
    mid = slice_point.tap(p, "mid")
    lo, hi = slice_point.full_scale(p)
    return {"klo": mid - OVERDRIVE_V, "khi": mid + OVERDRIVE_V, "flo": lo, "fhi": hi}


def _clock():
    """CK and CKB (see the module's docstring), levels from slice_levels.inc."""
    width = PERIOD_PS / 2 - EDGE_PS
    args = f"{DELAY_PS:g}p {EDGE_PS:g}p {EDGE_PS:g}p {width:g}p {PERIOD_PS:g}p"
    return (f"vck ck 0 pulse({{ck_hi}} {{ck_lo}} {args})\n"
            f"vckb ckb 0 pulse({{ck_lo}} {{ck_hi}} {args})\n")


def _vec(x, node):
    """The ngspice vector of a stand-in node in copy x."""
    if node == "vdd":
        return "v(vdd)"
    if node in ("qp", "qn"):
        return f"v({node}_{x})"
    if node.startswith("rx"):
        return f"v({node})"
    return f"v(x{x}.{node})"


def _print(name, expr):
    """ngspice lines that compute `expr` into `name` and print `name = value`."""
    return f"let {name} = {expr}\necho \"{name} = $&{name}\"\n"


def _vce(x, n_stage):
    """Lines that print vce_<x>_<device>_v (largest V(C) - V(E) over the whole run, operating
    point included) and vcs_<x>_<device>_v (over the kick's window) for every npn13G2 of copy x,
    its receiving pair included."""
    devs = dict(standin.devices(n_stage))
    devs.update({f"{d}": (c, e) for d, (c, e) in standin.receiver_devices(x).items()})
    out = ""
    for d, (c, e) in devs.items():
        vc, ve = _vec(x, c), _vec(x, e)
        out += (_print(f"vce_{x}_{d}_v", f"vecmax({vc} - {ve})")
                + f"let d = {vc} - {ve}\n"
                f"meas tran vcs_{x}_{d} max d from={KICK_FROM_PS:g}p to={KICK_TO_PS:g}p\n"
                + _print(f"vcs_{x}_{d}_v", f"vcs_{x}_{d}"))
    return out


def _header(corner, title, n_stage, point, over):
    vdd = standin.corner_vdd(corner)
    return vdd, f"""{title}
{kitsim.header(corner)}.include $ROOT/study/start_levels.inc
* gmin and reltol as the slice studies: the off clock side's collector floats on pA
.option gmin=1e-15 reltol=1e-4
{standin.standin(point, n_stage=n_stage, **over)}vvdd vdd 0 dc {{vdd}}
{standin.receiver_rail(point)}* ---- stimulus: clock, references, one stand-in per VIN level
{_clock()}"""


def _copy(x, vin_line, vref_node, vdd, vin_bal, point, n_stage, over):
    """One stand-in copy x with its receiving stage and a nodeset balanced at vin_bal (the
    higher of the two bases sets the common emitter)."""
    return (f"{vin_line}\n"
            f"x{x} vin_{x} {vref_node} ck ckb qp_{x} qn_{x} vdd 0 slice_standin\n"
            f"{standin.receiver(x, point)}"
            f"{standin.nodesets(vdd, vin_bal, 'x' + x, point, n_stage=n_stage, **over)}\n")


def _check_r(r_tap):
    if isinstance(r_tap, bool) or not (isinstance(r_tap, (int, float)) and math.isfinite(r_tap)
                                       and r_tap > 0):
        raise ValueError(f"r_tap must be a number > 0, not {r_tap!r}")


def _names(names, step):
    names = list(LEVEL_NAMES) if names is None else list(names)
    if not names or any(x not in LEVEL_NAMES for x in names) or len(set(names)) != len(names):
        raise ValueError(f"levels must be distinct names of {LEVEL_NAMES}, not {names!r}")
    if step and not {"flo", "fhi"} <= set(names):
        raise ValueError("the step copy is read against the flo and fhi copies")
    return names


# ---- the lone slice through R_tap: kick and feedthrough

def clocked_deck(r_tap, corner, n_stage=None, names=None, step=True, point=None, **over):
    """One transient of the clocked stand-in at `corner` with n_stage units of common-base stage
    a side (None: the point's), each copy's VREF from an ideal source at the middle tap through
    its own r_tap (ohm). Prints per static copy x kick_x_max_mv / kick_x_min_mv (tap minus its
    value at t = 0 over the third and fourth cycles); with `step`, feed_<way>_left_mv,
    feed_<way>_max_mv, feed_<way>_min_mv (way up: read against fhi, down: against flo) and
    tap_static_shift_mv (tap with VIN at vin_lo minus tap at vin_hi, unclocked); vce_/vcs_
    figures (_vce)."""
    _check_r(r_tap)
    p = point or slice_point.load(slice_point.START)
    s = standin.sizes(p, **({} if n_stage is None else {"n_stage": n_stage}), **over)
    names = _names(names, step)
    lev = levels(p)
    lo, hi = slice_point.full_scale(p)
    mid = slice_point.tap(p, "mid")
    vdd, text = _header(corner, f"Peaklatch slice stand-in: kick and input feedthrough at a "
                        f"ladder tap of {r_tap:g} ohm, {corner}, stage {s['n_stage']} a side",
                        s["n_stage"], p, over)
    text += f"vvsrc vsrc 0 dc {{tap_mid}}\n"
    copies = {x: lev[x] for x in names}
    if step:
        copies["st"] = None
    for x, level in copies.items():
        vin = (f"vvin_{x} vin_{x} 0 dc {level:.6g}" if level is not None else
               f"vvin_{x} vin_{x} 0 pwl(0 {lo:.6g} {UP_PS:g}p {lo:.6g} {UP_PS + EDGE_PS:g}p "
               f"{hi:.6g} {DOWN_PS:g}p {hi:.6g} {DOWN_PS + EDGE_PS:g}p {lo:.6g})")
        text += f"rtap_{x} vsrc tap_{x} {r_tap:.6g}\n"
        text += _copy(x, vin, f"tap_{x}", vdd, mid, p, s["n_stage"], over)
    meas = ""
    for x in names:
        meas += (f"let d = v(tap_{x}) - v(tap_{x})[0]\n"
                 f"meas tran kmax_{x} max d from={KICK_FROM_PS:g}p to={KICK_TO_PS:g}p\n"
                 f"meas tran kmin_{x} min d from={KICK_FROM_PS:g}p to={KICK_TO_PS:g}p\n"
                 + _print(f"kick_{x}_max_mv", f"kmax_{x} * 1000")
                 + _print(f"kick_{x}_min_mv", f"kmin_{x} * 1000"))
    for way, ref, start, at in ((("up", "fhi", UP_PS, SAMPLE3_PS),
                                 ("down", "flo", DOWN_PS, SAMPLE4_PS)) if step else ()):
        meas += (f"let d = v(tap_st) - v(tap_{ref})\n"
                 f"meas tran f{way}l find d at={at:g}p\n"
                 f"meas tran f{way}x max d from={start:g}p to={at:g}p\n"
                 f"meas tran f{way}n min d from={start:g}p to={at:g}p\n"
                 + _print(f"feed_{way}_left_mv", f"f{way}l * 1000")
                 + _print(f"feed_{way}_max_mv", f"f{way}x * 1000")
                 + _print(f"feed_{way}_min_mv", f"f{way}n * 1000"))
    if step:
        meas += _print("tap_static_shift_mv", "(v(tap_flo)[0] - v(tap_fhi)[0]) * 1000")
    for x in copies:
        meas += _vce(x, s["n_stage"])
    return text + f"""
.control
set num_threads=1
tran 0.5p {STOP_PS:g}p 0 {TMAX_PS:g}p
{meas}.endc
.end
"""


def vce_from_figures(figures):
    """{vce_max_v, vce_device, vce_steady_v, vce_steady_device}: the largest vce_ (whole run) and
    vcs_ (kick window) figure and the copy_device that gave it. Fails when a run printed none."""
    out = {}
    for prefix, key in (("vce_", "vce_max"), ("vcs_", "vce_steady")):
        vces = {k[len(prefix):-2]: kitsim.figure(figures, k) for k in figures
                if k.startswith(prefix) and k.endswith("_v")}
        if not vces:
            raise RuntimeError(f"the run printed no {prefix} figure")
        out[f"{key}_device"], out[f"{key}_v"] = worst(vces)
    out["vce_device"] = out.pop("vce_max_device")
    return out


def point_from_figures(figures, names=None, step=True):
    """{kick_mv, kick_level, kick_sense, kick_<x>_up_mv, kick_<x>_down_mv, feed_peak_mv,
    feedthrough_mv, feed_way, tap_static_shift_mv, vce_...} from one clocked run's figures: the
    kick is the larger magnitude of the up and down peaks over the levels (its level and sense
    named), the feedthrough's peak and left value (`feedthrough_mv`) the larger of the two
    steps'. Fails on a missing or non-finite figure, or a max below its min."""
    names = _names(names, step)
    out, kicks, sense = {}, {}, {}
    for x in names:
        up = kitsim.figure(figures, f"kick_{x}_max_mv")
        down = kitsim.figure(figures, f"kick_{x}_min_mv")
        sense[x], kicks[x] = peak(up, down)
        out[f"kick_{x}_up_mv"], out[f"kick_{x}_down_mv"] = up, down
    out["kick_level"], out["kick_mv"] = worst(kicks)
    out["kick_sense"] = sense[out["kick_level"]]
    if step:
        pk, left = {}, {}
        for way in ("up", "down"):
            hi = kitsim.figure(figures, f"feed_{way}_max_mv")
            lo = kitsim.figure(figures, f"feed_{way}_min_mv")
            at = kitsim.figure(figures, f"feed_{way}_left_mv")
            if not lo <= at <= hi:
                raise RuntimeError(f"feed_{way}: left value {at} outside [{lo}, {hi}]: garbled")
            pk[way] = peak(hi, lo)[1]
            left[way] = abs(at)
        out["feed_way"], out["feedthrough_mv"] = worst(left)
        out["feed_peak_mv"] = worst(pk)[1]
        out["tap_static_shift_mv"] = kitsim.figure(figures, "tap_static_shift_mv")
    out.update(vce_from_figures(figures))
    return out


def run_point(r_tap, corner, n_stage=None, folder=RUNS, names=None, step=True, point=None,
              **over):
    """One clocked run in its own folder; its figures (point_from_figures) with corner, r_tap and
    n_stage."""
    p = point or slice_point.load(slice_point.START)
    s = standin.sizes(p, **({} if n_stage is None else {"n_stage": n_stage}), **over)
    sub = (Path(folder) / f"{corner}_s{s['n_stage']}_r{r_tap:g}"
           / (("all" if names is None else "_".join(names)) + ("_step" if step else "")))
    figures, _ = kitsim.run(clocked_deck(r_tap, corner, s["n_stage"], names, step, p, **over),
                            sub)
    return dict(corner=corner, n_stage=s["n_stage"], r_tap=float(r_tap),
                **point_from_figures(figures, names, step))


# ---- the mechanism: VREF on an ideal source

def source_deck(corner, n_stage=None, names=None, point=None, c_iref=None, **over):
    """The stand-in clocked as in clocked_deck, each copy's VREF on its own ideal source at the
    middle tap (VIN at the static levels `names`). Prints per copy x: c_tap_x_ff (the tap's
    capacitance at the operating point: the source's AC current at 1 GHz, clock held in track);
    i_x_max_ua / i_x_min_ua (the current into VREF less its operating-point value, over the kick's
    window); q_x_<edge>_max_fc / _min_fc (the charge drawn from the source from the start of that
    edge to the start of the next, less its value there; fall: track to hold, rise: hold to
    track); cm_x_pp_mv, cm_x_rate_max / _min (V/ns): OP/ON's common mode, peak to peak and its
    largest rate over the window; col_x_pp_mv, col_x_rate_max / _min: the VREF-side input
    device's collector (OP without the stage, CP with it); ep_x_pp_mv, ep_x_rate_max / _min: the
    preamp's common emitter EP; ir_x_...: the tail mirror's gate line IREF, which the preamp's
    tail leg shares with the latch's; with the stage, st_x_pp_mv and
    st_x_rate_max / _min, the stage emitters' (CN/CP) common mode; vbc_x_v, that device's V(B) -
    V(C) at the operating point; vce_/vcs_ figures. `c_iref` (farad) adds an ideal capacitor
    from the mirror's gate line IREF to VSS inside the stand-in: a diagnostic of the kick's path
    through the shared mirror, not a design."""
    p = point or slice_point.load(slice_point.START)
    s = standin.sizes(p, **({} if n_stage is None else {"n_stage": n_stage}), **over)
    names = _names(names, False)
    lev = levels(p)
    mid = slice_point.tap(p, "mid")
    vdd, text = _header(corner, f"Peaklatch slice stand-in: current into an ideal VREF, its "
                        f"charge per clock edge and OP/ON's motion, {corner}, stage "
                        f"{s['n_stage']} a side", s["n_stage"], p, over)
    col = "cp" if s["n_stage"] else "op"
    if c_iref is not None:
        if not (isinstance(c_iref, (int, float)) and c_iref > 0):
            raise ValueError(f"c_iref must be a capacitance > 0, not {c_iref!r}")
        line = f"iiref vdd iref dc {s['i_ref']:.6g}\n"
        if text.count(line) != 1:
            raise RuntimeError("the stand-in's reference line is not where this diagnostic "
                               "expects it")
        text = text.replace(line, line + f"* diagnostic: the mirror's gate line decoupled\n"
                            f"cdiag iref vss {c_iref:.6g}\n")
    meas = ""
    for x in names:
        text += f"vvref_{x} tap_{x} 0 dc {{tap_mid}} ac 1\n"
        text += _copy(x, f"vvin_{x} vin_{x} 0 dc {lev[x]:.6g}", f"tap_{x}", vdd, mid, p,
                      s["n_stage"], over)
        win = f"from={KICK_FROM_PS:g}p to={KICK_TO_PS:g}p"
        meas += (f"let i_{x} = -i(vvref_{x})\n"
                 f"let d = i_{x} - i_{x}[0]\n"
                 f"meas tran imx_{x} max d {win}\nmeas tran imn_{x} min d {win}\n"
                 + _print(f"i_{x}_max_ua", f"imx_{x} * 1e6")
                 + _print(f"i_{x}_min_ua", f"imn_{x} * 1e6")
                 + f"let q = integ(d)\n")
        for edge, t0 in (("fall", KICK_FROM_PS), ("rise", KICK_FROM_PS + PERIOD_PS / 2)):
            t1 = t0 + PERIOD_PS / 2
            meas += (f"meas tran q0 find q at={t0:g}p\n"
                     f"meas tran qx max q from={t0:g}p to={t1:g}p\n"
                     f"meas tran qn min q from={t0:g}p to={t1:g}p\n"
                     + _print(f"q_{x}_{edge}_max_fc", "(qx - q0) * 1e15")
                     + _print(f"q_{x}_{edge}_min_fc", "(qn - q0) * 1e15"))
        motions = [("cm", f"({_vec(x, 'op')} + {_vec(x, 'on')}) / 2"), ("col", _vec(x, col)),
                   ("ep", _vec(x, "ep")), ("ir", _vec(x, "iref"))]
        if s["n_stage"]:
            motions.append(("st", f"({_vec(x, 'cp')} + {_vec(x, 'cn')}) / 2"))
        for tag, expr in motions:
            meas += (f"let m = {expr}\nlet r = deriv(m) * 1e-9\n"
                     f"meas tran mx max m {win}\nmeas tran mn min m {win}\n"
                     f"meas tran rx max r {win}\nmeas tran rn min r {win}\n"
                     + _print(f"{tag}_{x}_pp_mv", "(mx - mn) * 1000")
                     + _print(f"{tag}_{x}_rate_max", "rx")
                     + _print(f"{tag}_{x}_rate_min", "rn"))
        meas += _print(f"vbc_{x}_v", f"v(tap_{x})[0] - {_vec(x, col)}[0]")
        meas += _vce(x, s["n_stage"])
    ac = "".join(_print(f"c_tap_{x}_ff", f"-imag(i(vvref_{x})) / (2 * pi * 1e9) * 1e15")
                 for x in names)
    return text + f"""
.control
set num_threads=1
ac lin 1 1g 1g
{ac}tran 0.5p {KICK_TO_PS:g}p 0 {TMAX_PS:g}p
{meas}.endc
.end
"""


MECH_FIELDS = ("i_max_ua", "i_min_ua", "q_fall_max_fc", "q_fall_min_fc", "q_rise_max_fc",
               "q_rise_min_fc", "cm_pp_mv", "cm_rate_max", "cm_rate_min", "col_pp_mv",
               "col_rate_max", "col_rate_min", "ep_pp_mv", "ep_rate_max", "ep_rate_min",
               "ir_pp_mv", "ir_rate_max", "ir_rate_min", "st_pp_mv", "st_rate_max", "st_rate_min",
               "vbc_v", "c_tap_ff")


def mechanism_from_figures(figures, names=None, n_stage=1):
    """{x: {field: value}} of a source_deck run (MECH_FIELDS; the st_ fields NaN without the
    stage), plus 'vce': vce_from_figures. Fails on a missing or non-finite figure, a max below its
    min, or a tap capacitance that is not positive."""
    names = _names(names, False)
    out = {}
    for x in names:
        r = {}
        for f in MECH_FIELDS:
            if f.startswith("st_") and not n_stage:
                r[f] = math.nan
                continue
            head, _, tail = f.partition("_")
            key = (f"{head}_{x}_{tail}" if head in ("i", "cm", "col", "ep", "ir", "st", "vbc") else
                   f"q_{x}_{tail}" if head == "q" else f"c_tap_{x}_ff")
            r[f] = kitsim.figure(figures, key)
        for a, b in (("i_max_ua", "i_min_ua"), ("cm_rate_max", "cm_rate_min"),
                     ("col_rate_max", "col_rate_min"), ("ep_rate_max", "ep_rate_min"),
                     ("ir_rate_max", "ir_rate_min"),
                     ("q_fall_max_fc", "q_fall_min_fc"),
                     ("q_rise_max_fc", "q_rise_min_fc")):
            peak(r[a], r[b])
        if not r["c_tap_ff"] > 0:
            raise RuntimeError(f"tap capacitance {r['c_tap_ff']} fF of copy {x} is not positive")
        out[x] = r
    out["vce"] = vce_from_figures(figures)
    return out


def run_mechanism(corner, n_stage=None, folder=RUNS, point=None, c_iref=None, **over):
    """source_deck at one corner and stage size, every level; {level: figures} + vce."""
    p = point or slice_point.load(slice_point.START)
    s = standin.sizes(p, **({} if n_stage is None else {"n_stage": n_stage}), **over)
    tag = "" if c_iref is None else f"_ciref{c_iref:g}"
    figures, _ = kitsim.run(source_deck(corner, s["n_stage"], None, p, c_iref, **over),
                            Path(folder) / f"{corner}_s{s['n_stage']}_source{tag}")
    return mechanism_from_figures(figures, None, s["n_stage"])


# ---- hand check: the input device's base-collector capacitance from the kit's card

CBC_PARAMS = ("cbco", "cjc", "cjep", "pc", "mc")


def card_params(corner, names):
    """{name: value} of npn13G2's VBIC card (sg13g2_hbt_mod.lib, subcircuit npn13G2) for Nx = 1
    at `corner`'s HBT section of cornerHBT.lib (its vbic_cjc and vbic_cje). Fails on an unknown
    corner, a missing parameter or an expression of another form than numbers, Nx and those
    two scales."""
    c = kitsim.corners()
    if corner not in c:
        raise ValueError(f"unknown corner {corner!r}")
    section = kitcard._section(kitsim.MODELS / "cornerHBT.lib", rf"\.LIB\s+{c[corner]['hbt']}\s",
                               r"\.ENDL")
    scale = {k: kitcard._param(section, k) for k in ("vbic_cjc", "vbic_cje")}
    scale["Nx"] = 1.0
    sub = kitcard._subckt(kitsim.MODELS / "sg13g2_hbt_mod.lib", "npn13G2")
    out = {}
    for name in names:
        found = re.search(rf"(?m)^\+\s*{name}\s*=\s*('([^']*)'|[-+0-9.eE]+)\s*$", sub)
        if found is None:
            raise ValueError(f"the npn13G2 card has no {name}")
        expr = found.group(2) if found.group(2) is not None else found.group(1)
        if not re.fullmatch(r"[0-9.eE+\-*/() ]*",
                            re.sub(r"\b(vbic_cjc|vbic_cje|Nx)\b", "1", expr)):
            raise ValueError(f"{name} = {expr!r}: not a form this reader knows")
        out[name] = float(eval(expr, {"__builtins__": {}}, scale))   # numbers and the scales
    return out


def card_cbc_params(corner="tt"):
    """{cbco, cjc, cjep (F, Nx = 1), pc (V), mc}: the card's base-collector capacitances."""
    return card_params(corner, CBC_PARAMS)


CBE_PARAMS = ("cbeo", "cje", "pe", "me")


def card_cbe_params(corner="tt"):
    """{cbeo, cje (F, Nx = 1), pe (V), me}: the card's base-emitter capacitances."""
    return card_params(corner, CBE_PARAMS)


def cbe_ff(v_be, params, units=1):
    """The base-emitter depletion capacitance (fF) of `units` npn13G2 (Nx = 1) at v_be (V):
    cbeo + cje (1 - v_be / pe)^-me, below 0.8 pe (the card's fc; fails above it)."""
    pe, me = params["pe"], params["me"]
    if not v_be < 0.8 * pe:
        raise ValueError(f"v_be = {v_be} V is past the depletion form's range (< 0.8 * pe)")
    if not (isinstance(units, int) and units >= 1):
        raise ValueError(f"units must be a whole number >= 1, not {units!r}")
    return units * (params["cbeo"] + params["cje"] * (1 - v_be / pe) ** (-me)) * 1e15


def hand_feed_mv(c_ff, slew_v_per_ns, r_tap):
    """The tap's feedthrough peak (mV) through R_tap when the VREF-side device's base-emitter
    capacitance c_ff carries the common emitter's motion, which follows VIN at its slew while the
    VIN-side device takes the tail: R C dV/dt."""
    return c_ff * 1e-15 * slew_v_per_ns * 1e9 * r_tap * 1e3


def cbc_ff(v_bc, params, units=1):
    """The base-collector capacitance (fF) of `units` npn13G2 (Nx = 1) at junction voltage v_bc
    (V, base minus collector; negative is reverse): cbco + (cjc + cjep) (1 - v_bc / pc)^-mc, the
    card's depletion form below fc * pc (fails above it: the forward-biased form is not this
    one's)."""
    pc, mc = params["pc"], params["mc"]
    if not v_bc < 0.8 * pc:
        raise ValueError(f"v_bc = {v_bc} V is past the depletion form's range (< 0.8 * pc)")
    if not (isinstance(units, int) and units >= 1):
        raise ValueError(f"units must be a whole number >= 1, not {units!r}")
    c = params["cbco"] + (params["cjc"] + params["cjep"]) * (1 - v_bc / pc) ** (-mc)
    return units * c * 1e15


def hand_kick_mv(c_ff, rate_max_v_per_ns, rate_min_v_per_ns, r_tap):
    """(up mV, down mV): the tap's deviation through R_tap when the base-collector capacitance
    c_ff carries the collector's motion: the tap follows the collector, R C dV/dt, so its up peak
    is R C times the largest rising rate and its down peak R C times the largest falling rate."""
    k = c_ff * 1e-15 * r_tap * 1e9 * 1e3
    return k * rate_max_v_per_ns, k * rate_min_v_per_ns


# ---- the bank

def signal_segments(point=None):
    """The ladder's signal segments: one an LSB, lsb_count of them."""
    return (point or slice_point.load(slice_point.START))["input"]["lsb_count"]


def ladder_size(n_dummy=N_DUMMY, point=None):
    """(a, n): the middle slice's tap (segments counted from the bottom) and the segment count,
    signal_segments + 2 n_dummy."""
    if isinstance(n_dummy, bool) or not (isinstance(n_dummy, int) and n_dummy >= 0):
        raise ValueError(f"n_dummy must be an integer >= 0, not {n_dummy!r}")
    n = signal_segments(point) + 2 * n_dummy
    return n // 2, n


def transfer(a, j, n):
    """The transfer resistance, per ohm of segment, from a current drawn at tap j to the voltage
    at tap a of a string of n equal segments between two ideal sources:
    min(a, j) * (n - max(a, j)) / n. Fails unless 0 < a, j < n."""
    for t in (a, j):
        if not (isinstance(n, int) and isinstance(t, int) and 0 < t < n):
            raise ValueError(f"tap {t!r} is not inside a string of {n!r} segments")
    return min(a, j) * (n - max(a, j)) / n


def bank_taps(n_dummy=N_DUMMY, point=None):
    """{j: VREF} of the bank's slices: one at every interior node j = 1 .. n - 1 of the ladder
    (the signal taps, the range's two ends and the dummies' taps beyond them, one LSB apart)."""
    p = point or slice_point.load(slice_point.START)
    _, n = ladder_size(n_dummy, p)
    lo, _ = slice_point.full_scale(p)
    lsb = p["input"]["lsb_v"]
    return {j: lo + (j - n_dummy) * lsb for j in range(1, n)}


def bank_currents_deck(corner, vin, taps, n_stage=None, point=None, **over):
    """The stand-in at each tap of `taps` ({j: VREF}), VREF on its own ideal source, VIN common at
    `vin`, clocked; writes bank.dat (time and the current into each VREF less its operating-point
    value, column pairs in `taps`' order) and prints per slice j i_j_max_ua / i_j_min_ua over the
    kick's window, and the vce_/vcs_ figures."""
    p = point or slice_point.load(slice_point.START)
    s = standin.sizes(p, **({} if n_stage is None else {"n_stage": n_stage}), **over)
    if not taps:
        raise ValueError("no taps")
    vdd, text = _header(corner, f"Peaklatch slice stand-ins at their ladder taps, VREF on ideal "
                        f"sources, VIN at {vin:.6g} V, {corner}, stage {s['n_stage']} a side",
                        s["n_stage"], p, over)
    text += f"vvin vin 0 dc {vin:.6g}\n"
    meas, vecs = "", []
    win = f"from={KICK_FROM_PS:g}p to={KICK_TO_PS:g}p"
    for j, vref in taps.items():
        x = f"b{j}"
        text += (f"vvref_{x} tap_{x} 0 dc {vref:.6g}\n"
                 f"vvin_{x} vin_{x} vin dc 0\n"
                 + _copy(x, "", f"tap_{x}", vdd, max(vin, vref), p, s["n_stage"],
                         over).lstrip("\n"))
        meas += (f"let i_{x} = -i(vvref_{x}) + i(vvref_{x})[0]\n"
                 f"meas tran imx_{x} max i_{x} {win}\nmeas tran imn_{x} min i_{x} {win}\n"
                 + _print(f"i_{j}_max_ua", f"imx_{x} * 1e6")
                 + _print(f"i_{j}_min_ua", f"imn_{x} * 1e6")
                 + _print(f"i_{j}_dc_ua", f"-i(vvref_{x})[0] * 1e6"))
        vecs.append(f"i_{x}")
        meas += _vce(x, s["n_stage"])
    return text + f"""
.control
set num_threads=1
tran 0.5p {KICK_TO_PS:g}p 0 {TMAX_PS:g}p
{meas}wrdata bank.dat {' '.join(vecs)}
.endc
.end
"""


def read_wrdata(path, count):
    """(t, [currents]) from an ngspice wrdata file of `count` vectors (column pairs time,
    value). Fails on a missing file, another column count or a non-finite value."""
    data = numpy.loadtxt(path, ndmin=2)
    if data.shape[1] != 2 * count or data.shape[0] < 2:
        raise RuntimeError(f"{path}: {data.shape} is not {count} column pairs")
    if not numpy.all(numpy.isfinite(data)):
        raise RuntimeError(f"{path}: a value is not finite")
    t = data[:, 0]
    return t, [data[:, 2 * k + 1] for k in range(count)]


def bank_estimate(t, currents, weights, t_from=KICK_FROM_PS * 1e-12, t_to=KICK_TO_PS * 1e-12):
    """(up, down) per ohm of segment: the extremes over [t_from, t_to] of the middle tap's
    deviation -sum_j weights[j] * currents[j](t) (a current drawn from a tap lowers it), with
    currents in A less their operating-point values and weights the transfer resistances per ohm
    of segment; in V per ohm. Fails on unequal lengths or an empty window."""
    t = numpy.asarray(t, float)
    if len(currents) != len(weights) or not currents:
        raise ValueError("one weight per current, at least one")
    total = numpy.zeros_like(t)
    for i, w in zip(currents, weights):
        i = numpy.asarray(i, float)
        if i.shape != t.shape:
            raise ValueError("a current of another length than the time axis")
        total -= w * i
    keep = (t >= t_from) & (t <= t_to)
    if not keep.any():
        raise ValueError("no time point in the window")
    return float(total[keep].max()), float(total[keep].min())


def run_bank_currents(corner, vin_name, n_stage=None, folder=RUNS, n_dummy=N_DUMMY, point=None,
                      **over):
    """bank_currents_deck for the bank's taps with VIN at levels()[vin_name] ('khi': the middle
    tap +2 mV, 'flo', 'fhi'); returns {corner, vin, per slice {j: (max, min, dc) uA}, the bank's
    and the lone middle slice's up and down deviation per ohm of segment (mV/ohm), vce}."""
    p = point or slice_point.load(slice_point.START)
    s = standin.sizes(p, **({} if n_stage is None else {"n_stage": n_stage}), **over)
    vin = levels(p)[vin_name]
    taps = bank_taps(n_dummy, p)
    a, n = ladder_size(n_dummy, p)
    sub = Path(folder) / f"{corner}_s{s['n_stage']}_bank_{vin_name}"
    (sub / "bank.dat").unlink(missing_ok=True)
    figures, _ = kitsim.run(bank_currents_deck(corner, vin, taps, s["n_stage"], p, **over), sub)
    t, cur = read_wrdata(sub / "bank.dat", len(taps))
    w = [transfer(a, j, n) for j in taps]
    up, down = bank_estimate(t, cur, w)
    lone = bank_estimate(t, [cur[list(taps).index(a)]], [transfer(a, a, n)])
    out = dict(corner=corner, vin=vin_name, n_stage=s["n_stage"],
               bank_up=up * 1e3, bank_down=down * 1e3, lone_up=lone[0] * 1e3,
               lone_down=lone[1] * 1e3,
               slices={j: tuple(kitsim.figure(figures, f"i_{j}_{m}_ua")
                                for m in ("max", "min", "dc")) for j in taps})
    out.update(vce_from_figures(figures))
    return out, (t, cur)


def bank_deck(corner, vin, r_seg, slices, n_dummy=N_DUMMY, n_stage=None, point=None, **over):
    """Stand-ins on an ideal resistor ladder of n segments of r_seg (ohm) between ideal references
    at the bottom and top nodes' levels (bank_taps' spacing continued to nodes 0 and n), a slice
    at each tap of `slices`, VIN common at `vin`, clocked. Prints kick_mid_max_mv / _min_mv (the
    middle tap's deviation from its value at t = 0 over the kick's window), the ladder's current
    (ladder_ma) and the vce_/vcs_ figures."""
    p = point or slice_point.load(slice_point.START)
    s = standin.sizes(p, **({} if n_stage is None else {"n_stage": n_stage}), **over)
    _check_r(r_seg)
    a, n = ladder_size(n_dummy, p)
    taps = bank_taps(n_dummy, p)
    if not slices or any(j not in taps for j in slices) or len(set(slices)) != len(slices):
        raise ValueError(f"slices must be distinct taps of 1 .. {n - 1}, not {slices!r}")
    lsb = p["input"]["lsb_v"]
    bottom, top = taps[1] - lsb, taps[n - 1] + lsb
    vdd, text = _header(corner, f"Peaklatch slice stand-ins on a ladder of {n} x {r_seg:g} ohm, "
                        f"VIN at {vin:.6g} V, {corner}, stage {s['n_stage']} a side",
                        s["n_stage"], p, over)
    text += (f"* ideal resistor ladder, node k = tap k\nvrefb lad0 0 dc {bottom:.6g}\n"
             f"vreft lad{n} 0 dc {top:.6g}\n"
             + "".join(f"rseg{k} lad{k} lad{k + 1} {r_seg:.6g}\n" for k in range(n))
             + f"vvin vin 0 dc {vin:.6g}\n")
    for j in slices:
        x = f"b{j}"
        text += (f"vvin_{x} vin_{x} vin dc 0\n"
                 + _copy(x, "", f"lad{j}", vdd, max(vin, taps[j]), p, s["n_stage"],
                         over).lstrip("\n"))
    win = f"from={KICK_FROM_PS:g}p to={KICK_TO_PS:g}p"
    meas = (f"let d = v(lad{a}) - v(lad{a})[0]\n"
            f"meas tran kmax max d {win}\nmeas tran kmin min d {win}\n"
            + _print("kick_mid_max_mv", "kmax * 1000") + _print("kick_mid_min_mv", "kmin * 1000")
            + _print("ladder_ma", "-i(vreft)[0] * 1000"))
    for j in slices:
        meas += _vce(f"b{j}", s["n_stage"])
    return text + f"""
.control
set num_threads=1
tran 0.5p {KICK_TO_PS:g}p 0 {TMAX_PS:g}p
{meas}.endc
.end
"""


# ---- records

R_TAPS = (8, 16, 32, 64, 128, 256, 512)   # ohm
STAGES = (0, 1, 2, 3)                      # common-base stage units a side (0: none)
COMMAND = "python3 study/kickback.py --record"
TABLE = DATA / "table.csv"
MECHANISM = DATA / "mechanism.csv"
BANK_CHECK = DATA / "bank_check.csv"
TABLE_FIELDS = (("corner", "n_stage", "r_tap", "kick_mv", "kick_level", "kick_sense")
                + tuple(f"kick_{x}_{s}_mv" for x in LEVEL_NAMES for s in ("up", "down"))
                + ("feed_peak_mv", "feedthrough_mv", "feed_way", "tap_static_shift_mv",
                   "vce_max_v", "vce_device", "vce_steady_v", "vce_steady_device"))
MECH_ROW = ("corner", "n_stage", "c_iref_pf", "level") + MECH_FIELDS + ("vce_max_v",
                                                                          "vce_device")
C_IREF_DIAG = 10e-12   # the diagnostic's capacitor on the mirror's gate line (F)
TEXT = {"corner", "kick_level", "kick_sense", "feed_way", "vce_device", "vce_steady_device",
        "level", "vin"}


def _fmt(v):
    return v if isinstance(v, str) else f"{v:.6g}"


def write_records(path, command, note, fields, rows, jobs=3):
    """A recorded-run file: the command's line (with the cores this process may use and the
    runs side by side), a note line, the header, one row a line."""
    cores = sorted(os.sched_getaffinity(0))
    head = [f"# made by: {command} (on cores {','.join(map(str, cores))}, up to {jobs} ngspice "
            "runs side by side)",
            f"# {note}", ",".join(fields)]
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text("\n".join(head + [",".join(_fmt(r[k]) for k in fields)
                                            for r in rows]) + "\n")


def _st_absent(field, rec):
    """The step copy's st_ fields are absent by design where a run had no step copy."""
    return field.startswith("st_")


def read_rows(path, fields, what, text=TEXT, absent=_st_absent):
    """(rows, comment lines) of a file written by write_records: text fields kept, the others
    numbers ('nan' allowed only where absent(field, record) says a field is absent by design).
    Fails on a missing file, another header, a row of another length or a figure that is not a
    number."""
    raw, notes = kitsim.read_records(path, fields, what)
    rows = []
    for rec in raw:
        r = {}
        for k in fields:
            v = rec[k]
            if k in text:
                if not v:
                    raise RuntimeError(f"{path} row {rec['_row']}: {k} is empty")
                r[k] = v
                continue
            try:
                r[k] = float(v)
            except ValueError:
                raise RuntimeError(f"{path} row {rec['_row']}: {k} = {v!r} is not a number") \
                    from None
            if not (math.isfinite(r[k]) or (absent(k, rec) and math.isnan(r[k]))):
                raise RuntimeError(f"{path} row {rec['_row']}: {k} = {v!r} is not finite")
        rows.append(r)
    return rows, notes


def _pool(jobs):
    if not (isinstance(jobs, int) and 1 <= jobs <= 3):
        raise ValueError("jobs must be 1, 2 or 3 (three cores for this worker)")
    return concurrent.futures.ThreadPoolExecutor(max_workers=jobs)


# ---- the ladder's segment: study/ladder.py's records and its choice, read here by the report
# and the bank check (ladder.py records them and imports these; this module imports no study above
# it)

KICK_MAX_MV = 0.5          # project choice: half the specification's 1.0 mV kickback limit
FEED_MAX_MV = 0.5          # project choice: a quarter of decide's 2 mV overdrive
LADDER_TABLE = Path(__file__).resolve().parent / "ladder" / "table.csv"
LADDER_BANK = LADDER_TABLE.parent / "bank.csv"
LADDER_COMMAND = "python3 study/ladder.py --record"
LADDER_FIELDS = ("corner", "n_stage", "r_tap", "kick_mv", "kick_level", "kick_sense",
                 "feed_peak_mv", "feedthrough_mv", "feed_way", "tap_static_shift_mv", "vce_max_v",
                 "vce_device", "vce_steady_v", "vce_steady_device")
LADDER_BANK_FIELDS = ("corner", "vin", "n_stage", "bank_up", "bank_down", "lone_up", "lone_down",
                      "vce_max_v", "vce_device", "vce_steady_v", "vce_steady_device")


def ladder_cost(r_seg, n_dummy=N_DUMMY, point=None, vdd=None):
    """(current mA, power mW) of the ladder: the input range across its signal segments sets the
    current; the dummy segments carry it too. The power is current * the whole string's
    voltage."""
    if isinstance(r_seg, bool) or not (isinstance(r_seg, (int, float)) and math.isfinite(r_seg)
                                       and r_seg > 0):
        raise ValueError(f"segment resistance {r_seg!r} must be a number > 0")
    p = point or slice_point.load(slice_point.START)
    lo, hi = slice_point.full_scale(p)
    _, n = ladder_size(n_dummy, p)
    current = (hi - lo) / (signal_segments(p) * r_seg)
    return current * 1e3, current * current * n * r_seg * 1e3


def largest_r(points, limit):
    """The largest R for which a rising figure stays at or under `limit`, from (R, figure) pairs:
    the listed points are taken in rising R up to the first one above the limit; the answer is
    interpolated in log-log between it and the last point before it. math.inf when no listed
    point is above the limit (no bound within the list). Fails on fewer than two points, a
    repeated or non-positive R, a negative or non-finite figure, or a first point already above
    the limit (no bracket: extend the list downward)."""
    pts = sorted(points)
    if len(pts) < 2:
        raise ValueError("need at least two (R, figure) points")
    for r, v in pts:
        if not (math.isfinite(r) and r > 0 and math.isfinite(v) and v >= 0):
            raise ValueError(f"bad point ({r!r}, {v!r})")
    if len({r for r, _ in pts}) != len(pts):
        raise ValueError("an R is listed twice")
    if pts[0][1] > limit:
        raise RuntimeError(f"the smallest R ({pts[0][0]} ohm) already gives {pts[0][1]} > "
                           f"{limit}: extend the list downward")
    for (r0, v0), (r1, v1) in zip(pts, pts[1:]):
        if v1 > limit:
            if v0 == limit or v0 == 0:
                return float(r0)
            f = (math.log(limit) - math.log(v0)) / (math.log(v1) - math.log(v0))
            return math.exp(math.log(r0) + f * (math.log(r1) - math.log(r0)))
    return math.inf


def interp_at(points, r):
    """The figure at R = r, interpolated in log-log between the two listed (R, figure) points
    that bracket it (r itself when listed). Fails outside the listed range or on a figure that
    is not positive where interpolation needs its logarithm."""
    pts = sorted(points)
    for r0, v0 in pts:
        if r0 == r:
            return v0
    for (r0, v0), (r1, v1) in zip(pts, pts[1:]):
        if r0 < r < r1:
            if not (v0 > 0 and v1 > 0):
                raise ValueError(f"figures {v0}, {v1} must be > 0 to interpolate in log-log")
            f = (math.log(r) - math.log(r0)) / (math.log(r1) - math.log(r0))
            return math.exp(math.log(v0) + f * (math.log(v1) - math.log(v0)))
    raise ValueError(f"R = {r} lies outside the listed {pts[0][0]}..{pts[-1][0]}")


def bank_per_ohm(bank_rows):
    """{(corner, vin): (sense, mV per ohm of segment)}: the larger magnitude of each bank row's up
    and down deviation (peak). Fails on no rows."""
    if not bank_rows:
        raise ValueError("no bank rows")
    return {(r["corner"], r["vin"]): peak(r["bank_up"], r["bank_down"])
            for r in bank_rows}


def choose(rows, bank_rows, n_dummy=N_DUMMY, corners=None, kick_max=KICK_MAX_MV,
           feed_max=FEED_MAX_MV, point=None):
    """The segment resistance: the bank's middle-tap kick bound kick_max / (the largest mV per
    ohm of segment over bank_rows), and per corner the lone slice's feedthrough bound (largest_r
    of feedthrough_mv against R_tap, over the middle tap's transfer resistance); the least binds.
    Returns {r_seg, binding, bounds {(corner, criterion): R_seg}, bank_mv_per_ohm, bank_at
    (corner, vin, sense), current_ma, power_mw, n_dummy}. Fails on a corner with no rows, a
    bank row at no corner of the table, or no bound at all."""
    corners = list(kitsim.corners()) if corners is None else list(corners)
    a, n = ladder_size(n_dummy, point)
    t_mid = transfer(a, a, n)
    bounds = {}
    per_ohm = bank_per_ohm(bank_rows)
    for c in corners:
        mine = [r for r in rows if r["corner"] == c]
        if not mine:
            raise ValueError(f"no rows at {c}")
        if not any(k[0] == c for k in per_ohm):
            raise ValueError(f"no bank row at {c}")
        bounds[(c, "feedthrough")] = largest_r(
            [(r["r_tap"], r["feedthrough_mv"]) for r in mine], feed_max) / t_mid
    unknown = {k[0] for k in per_ohm} - set(corners)
    if unknown:
        raise ValueError(f"bank rows at corners {sorted(unknown)} outside {corners}")
    at = max(per_ohm, key=lambda k: per_ohm[k][1])
    k_bank = per_ohm[at][1]
    if not k_bank > 0:
        raise RuntimeError("the bank's kick is zero: no bound")
    bounds[(at[0], "bank kick")] = kick_max / k_bank
    binding = min(bounds, key=lambda k: bounds[k])
    r_seg = bounds[binding]
    if math.isinf(r_seg):
        raise RuntimeError("no criterion bounds R_seg")
    current, power = ladder_cost(r_seg, n_dummy, point)
    return dict(r_seg=r_seg, binding=binding, bounds=bounds, bank_mv_per_ohm=k_bank,
                bank_at=(at[0], at[1], per_ohm[at][0]), current_ma=current, power_mw=power,
                n_dummy=n_dummy)


def read_table(path=LADDER_TABLE):
    """(rows, comment lines) of the lone slice's table; fails on a missing or garbled file."""
    return read_rows(path, LADDER_FIELDS, "ladder table")


def read_bank(path=LADDER_BANK):
    return read_rows(path, LADDER_BANK_FIELDS, "ladder bank record")


def table(r_taps=R_TAPS, stages=STAGES, corners=None, jobs=3, folder=RUNS, **over):
    """run_point for every corner, stage size and r_tap; rows in that order."""
    corners = list(kitsim.corners()) if corners is None else list(corners)
    with _pool(jobs) as pool:
        runs = [pool.submit(run_point, r, c, s, folder, **over)
                for c in corners for s in stages for r in r_taps]
        return [r.result() for r in runs]


def record_table(path=TABLE, jobs=3, folder=RUNS):
    start = time.time()
    rows = table(jobs=jobs, folder=folder)
    write_records(path, COMMAND, f"{len(rows)} ngspice runs, {time.time() - start:.0f} s wall; "
                  f"no mismatch; R_tap {' '.join(f'{r:g}' for r in R_TAPS)} ohm; stage units "
                  f"{' '.join(map(str, STAGES))}", TABLE_FIELDS, rows)
    return rows


def record_mechanism(path=MECHANISM, jobs=3, folder=RUNS):
    start = time.time()
    corners = list(kitsim.corners())
    with _pool(jobs) as pool:
        stage = standin.sizes()["n_stage"]
        jobs_ = [(c, s, None) for c in corners for s in STAGES]
        jobs_ += [(c, stage, C_IREF_DIAG) for c in corners]
        runs = {j: pool.submit(run_mechanism, j[0], j[1], folder, None, j[2]) for j in jobs_}
        rows = []
        for (c, s, ci), fut in runs.items():
            got = fut.result()
            for x in LEVEL_NAMES:
                rows.append(dict(corner=c, n_stage=s, c_iref_pf=(ci or 0) * 1e12, level=x,
                                 **got[x], **{k: got["vce"][k] for k in ("vce_max_v",
                                                                         "vce_device")}))
    write_records(path, COMMAND, f"{len(runs)} ngspice runs, {time.time() - start:.0f} s wall; "
                  "no mismatch; VREF on an ideal source at the middle tap; c_iref_pf > 0: the "
                  "diagnostic with the mirror's gate line decoupled", MECH_ROW, rows)
    return rows


BANK_CHECK_FIELDS = ("corner", "vin", "r_seg", "slices", "kick_up_mv", "kick_down_mv",
                     "est_up_mv", "est_down_mv", "ladder_ma", "vce_max_v", "vce_device",
                     "vce_steady_v", "vce_steady_device")
BANK_CHECK_AT = ("tt", "khi")   # the check's corner and VIN (the middle tap +2 mV)


def run_bank_check(r_seg, corner, vin_name, slices=None, folder=RUNS, n_dummy=N_DUMMY,
                   point=None):
    """bank_deck at r_seg with a slice at each tap of `slices` (None: every interior tap); its
    figures {kick_up_mv, kick_down_mv, ladder_ma, vce_...}."""
    p = point or slice_point.load(slice_point.START)
    taps = bank_taps(n_dummy, p)
    slices = list(taps) if slices is None else list(slices)
    figures, _ = kitsim.run(bank_deck(corner, levels(p)[vin_name], r_seg, slices, n_dummy, None,
                                      p), Path(folder) / f"{corner}_bank_check_{vin_name}")
    up, down = (kitsim.figure(figures, f"kick_mid_{m}_mv") for m in ("max", "min"))
    peak(up, down)
    return dict(kick_up_mv=up, kick_down_mv=down, slices=len(slices),
                ladder_ma=kitsim.figure(figures, "ladder_ma"), **vce_from_figures(figures))


def record_bank_check(path=BANK_CHECK, folder=RUNS):
    """The bank's check: every slice on an ideal resistor ladder at the segment resistance that
    study/ladder.py chooses from its records, at BANK_CHECK_AT, beside the estimate there
    (ladder's bank record, per ohm of segment, times R_seg)."""
    start = time.time()
    rows, _ = read_table()
    brows, _ = read_bank()
    r_seg = choose(rows, brows)["r_seg"]
    corner, vin = BANK_CHECK_AT
    est = [r for r in brows if (r["corner"], r["vin"]) == (corner, vin)]
    if len(est) != 1:
        raise RuntimeError(f"the ladder's bank record has {len(est)} rows at {corner}, {vin}")
    got = run_bank_check(r_seg, corner, vin, folder=folder)
    row = dict(corner=corner, vin=vin, r_seg=r_seg, est_up_mv=est[0]["bank_up"] * r_seg,
               est_down_mv=est[0]["bank_down"] * r_seg, **got)
    write_records(path, COMMAND, f"1 ngspice run, {time.time() - start:.0f} s wall; no "
                  "mismatch; ideal resistor ladder at the segment resistance study/ladder.py "
                  "chose from its records", BANK_CHECK_FIELDS, [row])
    return row


# ---- a lever: the preamp's tail leg on a filtered gate (standin's r_gate)

LEVERS = DATA / "levers.csv"
R_GATES = (0.0, 5e3, 20e3)       # ohm: none, and two gate resistors
LEVER_R_TAP = 64.0               # ohm: where the kick is still proportional to R_tap
LEVER_BANK_AT = "tt"             # the bank's currents with the filter: this corner, every VIN
LEVER_FIELDS = ("kind", "corner", "r_gate", "level", "up_mv", "down_mv", "feedthrough_mv",
                "vce_max_v", "vce_device")
LEVER_TEXT = TEXT | {"kind"}


def record_levers(path=LEVERS, jobs=3, folder=RUNS / "levers"):
    """The gate-filter lever at the point's stage: the lone slice's kick at LEVER_R_TAP ohm (per
    level, up and down, with the feedthrough) for each r_gate of R_GATES at the three corners,
    and the bank's middle-tap deviation per ohm of segment (run_bank_currents) at LEVER_BANK_AT
    with the largest r_gate that the lone runs show no further gain from (R_GATES[1]); writes
    `path` (kind lone: mV; kind bank: mV per ohm of segment)."""
    start = time.time()
    corners = list(kitsim.corners())
    rows = []
    with _pool(jobs) as pool:
        lone = {(c, rg): pool.submit(run_point, LEVER_R_TAP, c, None, Path(folder) / f"rg{rg:g}",
                                     **({} if rg == 0 else {"r_gate": rg}))
                for c in corners for rg in R_GATES}
        bank = {v: pool.submit(run_bank_currents, LEVER_BANK_AT, v, None,
                               Path(folder) / f"bank_rg{R_GATES[1]:g}", r_gate=R_GATES[1])
                for v in ("khi", "flo", "fhi")}
        for (c, rg), fut in lone.items():
            got = fut.result()
            for x in LEVEL_NAMES:
                rows.append(dict(kind="lone", corner=c, r_gate=rg, level=x,
                                 up_mv=got[f"kick_{x}_up_mv"], down_mv=got[f"kick_{x}_down_mv"],
                                 feedthrough_mv=got["feedthrough_mv"],
                                 vce_max_v=got["vce_max_v"], vce_device=got["vce_device"]))
        for v, fut in bank.items():
            got, _ = fut.result()
            rows.append(dict(kind="bank", corner=LEVER_BANK_AT, r_gate=R_GATES[1], level=v,
                             up_mv=got["bank_up"], down_mv=got["bank_down"],
                             feedthrough_mv=float("nan"), vce_max_v=got["vce_max_v"],
                             vce_device=got["vce_device"]))
    write_records(path, "python3 study/kickback.py --record levers",
                  f"{len(lone) + len(bank)} ngspice runs, {time.time() - start:.0f} s wall; no "
                  f"mismatch; the point's stage; R_tap {LEVER_R_TAP:g} ohm; r_gate "
                  f"{' '.join(f'{r:g}' for r in R_GATES)} ohm; bank rows in mV per ohm of "
                  "segment", LEVER_FIELDS, rows, jobs)
    return rows


def read_levers(path=LEVERS):
    """(rows, notes) of the levers record (read_rows); a bank row's feedthrough is nan by design.
    Fails as read_rows does, and on a kind other than lone or bank."""
    rows, notes = read_rows(path, LEVER_FIELDS, "kickback levers record", LEVER_TEXT,
                            lambda k, rec: k == "feedthrough_mv" and rec["kind"] == "bank")
    for n, r in enumerate(rows, start=2):
        if r["kind"] not in ("lone", "bank"):
            raise RuntimeError(f"{path} row {n}: kind {r['kind']!r} is not lone or bank")
    return rows, notes


def lever_summary(rows, kick_max=None, point=None):
    """{(corner, r_gate): (level sense, mV)}: the lone slice's larger kick over the levels, and
    {'bank': (vin sense, mV/ohm), 'r_seg': ohm, 'current_ma': mA}: the bank's worst deviation per
    ohm of segment with the filter and the segment resistance and ladder current it would allow
    at kick_max (study/ladder.py's margin). Fails on no lone or no bank row."""
    kick_max = KICK_MAX_MV if kick_max is None else kick_max
    lone = [r for r in rows if r["kind"] == "lone"]
    bank = [r for r in rows if r["kind"] == "bank"]
    if not lone or not bank:
        raise RuntimeError("the levers record needs lone and bank rows")
    out = {}
    for r in lone:
        sense, v = peak(r["up_mv"], r["down_mv"])
        key = (r["corner"], r["r_gate"])
        if key not in out or v > out[key][1]:
            out[key] = (f"{r['level']} {sense}", v)
    worst_bank = max(((f"{r['level']} {peak(r['up_mv'], r['down_mv'])[0]}",
                       peak(r["up_mv"], r["down_mv"])[1]) for r in bank), key=lambda t: t[1])
    r_seg = kick_max / worst_bank[1]
    p = point or slice_point.load(slice_point.START)
    span = p["input"]["lsb_count"] * p["input"]["lsb_v"]
    current = span / (p["input"]["lsb_count"] * r_seg) * 1e3
    return out, dict(bank=worst_bank, r_seg=r_seg, current_ma=current)


# ---- the report

HAND_AT = ("tt", 0, "klo", 8.0)   # the hand check: corner, stage units, level, R_tap (ohm)


def hand_check(table_rows, mech_rows, corner, n_stage, level, r_tap, point=None):
    """{c_bc_ff, v_bc, rate_max, rate_min, hand_up_mv, hand_down_mv, sim_up_mv, sim_down_mv}:
    the VREF side's base-collector capacitance from the card (its units at the measured V_bc)
    times the measured rates of its collector node times r_tap, beside the kick the table
    recorded there. Fails when either record lacks the point."""
    p = point or slice_point.load(slice_point.START)
    m = [r for r in mech_rows if (r["corner"], int(r["n_stage"]), r["level"]) ==
         (corner, n_stage, level) and not r.get("c_iref_pf", 0)]
    t = [r for r in table_rows if (r["corner"], int(r["n_stage"]), r["r_tap"]) ==
         (corner, n_stage, float(r_tap))]
    if len(m) != 1 or len(t) != 1:
        raise RuntimeError(f"the records hold {len(m)} mechanism and {len(t)} table rows at "
                           f"{corner}, stage {n_stage}, {level}, {r_tap:g} ohm")
    m, t = m[0], t[0]
    c = cbc_ff(m["vbc_v"], card_cbc_params(corner), standin.sizes(p)["n_pre"])
    up, down = hand_kick_mv(c, m["col_rate_max"], m["col_rate_min"], r_tap)
    return dict(c_bc_ff=c, v_bc=m["vbc_v"], rate_max=m["col_rate_max"],
                rate_min=m["col_rate_min"], hand_up_mv=up, hand_down_mv=down,
                sim_up_mv=t[f"kick_{level}_up_mv"], sim_down_mv=t[f"kick_{level}_down_mv"])


HAND_FEED_AT = ("tt", 2, 8.0)   # the feedthrough's hand check: corner, stage units, R_tap
HAND_FEED_VBE = 0.7             # V: the VREF-side device's B-E junction while it turns off


def hand_feed(table_rows, corner, n_stage, r_tap, point=None):
    """{c_be_ff, slew, hand_mv, sim_mv}: the feedthrough's peak from the card (hand_feed_mv with the
    card's base-emitter capacitance of the VREF side's units at HAND_FEED_VBE and VIN's slew,
    full scale over one edge) beside the table's feed_peak_mv there. Fails when the table lacks
    the point."""
    p = point or slice_point.load(slice_point.START)
    t = [r for r in table_rows if (r["corner"], int(r["n_stage"]), r["r_tap"]) ==
         (corner, n_stage, float(r_tap))]
    if len(t) != 1:
        raise RuntimeError(f"the table holds {len(t)} rows at {corner}, stage {n_stage}, "
                           f"{r_tap:g} ohm")
    lo, hi = slice_point.full_scale(p)
    slew = (hi - lo) / (EDGE_PS * 1e-3)
    c = cbe_ff(HAND_FEED_VBE, card_cbe_params(corner), standin.sizes(p)["n_pre"])
    return dict(c_be_ff=c, slew=slew, hand_mv=hand_feed_mv(c, slew, r_tap),
                sim_mv=t[0]["feed_peak_mv"])


def _kick_cell(r):
    return f"{r['kick_mv']:.3g} ({r['kick_level']} {r['kick_sense']})"


def report(table_path=TABLE, mech_path=MECHANISM, check_path=BANK_CHECK, levers_path=LEVERS):
    """The text of study/kickback.md from the records (this study's and study/ladder.py's)."""
    rows, notes = read_rows(table_path, TABLE_FIELDS, "kickback table")
    mech, mnotes = read_rows(mech_path, MECH_ROW, "kickback mechanism record")
    diag = [r for r in mech if r["c_iref_pf"] > 0]
    mech = [r for r in mech if r["c_iref_pf"] == 0]
    check, cnotes = read_rows(check_path, BANK_CHECK_FIELDS, "kickback bank check")
    lrows, lnotes = read_table()
    brows, bnotes = read_bank()
    p = slice_point.load(slice_point.START)
    s = standin.sizes(p)
    pick = choose(lrows, brows)
    lev, levnotes = read_levers(levers_path)
    lone_lev, bank_lev = lever_summary(lev, point=p)
    a, n = ladder_size()
    t_mid = transfer(a, a, n)
    lo, hi = slice_point.full_scale(p)
    mid = slice_point.tap(p, "mid")
    corners = list(dict.fromkeys(r["corner"] for r in rows))
    stages = sorted({int(r["n_stage"]) for r in rows})
    r_taps = sorted({r["r_tap"] for r in rows})
    L = ["# Kickback at the ladder tap", "",
         "Generated by `python3 study/kickback.py` from the records under study/kickback/ and "
         "study/ladder/; edit the script, not this file.", "",
         "## What was run", "",
         f"- `{COMMAND}` under `taskset -c 3-5`: `study/kickback/table.csv` ("
         f"{notes[1].lstrip('# ')}), `study/kickback/mechanism.csv` ({mnotes[1].lstrip('# ')}), "
         f"`study/kickback/bank_check.csv` ({cnotes[1].lstrip('# ')}); and `{LADDER_COMMAND}`: "
         f"`study/ladder/table.csv` and `study/ladder/bank.csv` ({bnotes[1].lstrip('# ')}).",
         f"- The slice stand-in of study/standin.py at the slice's point (design/start_sizes.json:"
         f" preamp {s['n_pre']}, track {s['n_trk']}, cross {s['n_crs']}, clock {s['n_clk']} units"
         f" a side, tails {s['i_pre'] * 1e3:g} / {s['i_latch'] * 1e3:g} mA, R0 {s['r0']:g} ohm, "
         f"RL {s['rl']:g} ohm), the common-base stage {', '.join(map(str, stages))} units a side "
         "(0: none), schematic forms, ideal reference current, no mismatch (no seeds), no "
         "extraction; each copy drives the decide bench's receiving stage (one npn13G2 pair, "
         "loads on their own 2.0 V rail, 50 fF a side). Corners " + ", ".join(corners) + ". "
         "Clock 4 GHz, 50 % duty, 25 ps edges, CK/CKB between ck_lo and ck_hi (VDD - 1.2 / "
         "VDD - 0.9 V), CK high (track) at the operating point; time step at most 1 ps.",
         f"- Kick: VREF from an ideal source at the middle tap ({mid:.4g} V) through R_tap; VIN "
         f"static at the middle tap -2 mV (klo), +2 mV (khi), {lo:g} V (flo) and {hi:g} V "
         "(fhi); the up (max) and down (min) peaks of V(tap) - its value at the operating point "
         "over the third and fourth clock cycles; the figure is the larger magnitude, named by "
         f"level and sense. Feedthrough (`feedthrough_mv`): VIN steps {lo:g} -> {hi:g} -> "
         f"{lo:g} V, each step from the end of a sampling edge, read against a copy held at the "
         "new level; what is left at the next sampling instant, the larger of the two steps "
         "(its peak beside it).",
         "- Not run: mismatch, extraction and layout (there is no slice layout yet), the rppd "
         "segments' capacitance, the averaging chain, the bank's feedthrough, the bank's "
         "ngspice check at other corners and VIN levels than its one run.", ""]
    L += ["## Kick against R_tap (mV; level and sense of the larger peak)", "",
          "| corner | stage | " + " | ".join(f"{r:g} ohm" for r in r_taps) + " |",
          "|---|---|" + "---|" * len(r_taps)]
    for c in corners:
        for st in stages:
            cells = {r["r_tap"]: _kick_cell(r) for r in rows
                     if r["corner"] == c and int(r["n_stage"]) == st}
            L.append(f"| {c} | {st} | " + " | ".join(cells.get(r, "-") for r in r_taps) + " |")
    L += ["", "Feedthrough left at the sampling instant / its peak (mV):", "",
          "| corner | stage | " + " | ".join(f"{r:g} ohm" for r in r_taps) + " |",
          "|---|---|" + "---|" * len(r_taps)]
    for c in corners:
        for st in stages:
            cells = {r["r_tap"]: f"{r['feedthrough_mv']:.3g} / {r['feed_peak_mv']:.3g}"
                     for r in rows if r["corner"] == c and int(r["n_stage"]) == st}
            L.append(f"| {c} | {st} | " + " | ".join(cells.get(r, "-") for r in r_taps) + " |")
    per_ohm = {}
    for c in corners:
        for st in stages:
            mine = [r for r in rows if r["corner"] == c and int(r["n_stage"]) == st]
            per_ohm[(c, st)] = max(r["kick_mv"] / r["r_tap"] for r in mine)
    L += ["", "Largest kick per ohm of R_tap over the list (mV/ohm): " + "; ".join(
        f"{c} " + ", ".join(f"stage {st}: {per_ohm[(c, st)]:.3g}" for st in stages)
        for c in corners) + ".", ""]
    L += ["## Mechanism (VREF on an ideal source; VIN at the middle tap -2 mV)", "",
          "Rates are the largest rising / falling dV/dt over the two read cycles (V/ns); the "
          "current into VREF is less its operating-point value (uA, up = into the slice); the "
          "charge is drawn over each edge (fall: track to hold; rise: hold to track; fC, the "
          "extremes of the running integral); the collector is the VREF-side input device's "
          "(OP without the stage, CP with it); EP the preamp's common emitter; IREF the tail "
          "mirror's gate line, shared by the preamp's tail leg and the latch's.", "",
          "| corner | stage | OP/ON cm p-p (mV), rate | collector p-p, rate | CN/CP cm p-p, "
          "rate | EP p-p, rate | IREF p-p, rate | I into VREF max / min (uA) | Q fall / rise "
          "(fC) | C_tap (fF) |",
          "|---|---|---|---|---|---|---|---|---|---|"]

    def qx(r, e):
        """The edge's charge extreme of the larger magnitude, signed."""
        hi, lo = r[f"q_{e}_max_fc"], r[f"q_{e}_min_fc"]
        return hi if peak(hi, lo)[0] == "up" else lo
    for c in corners:
        for st in stages:
            m = [r for r in mech if r["corner"] == c and int(r["n_stage"]) == st
                 and r["level"] == "klo"]
            if not m:
                continue
            r = m[0]
            stc = ("-" if not st else f"{r['st_pp_mv']:.3g}, {r['st_rate_max']:+.3g} / "
                   f"{r['st_rate_min']:+.3g}")
            L.append(f"| {c} | {st} | {r['cm_pp_mv']:.3g}, {r['cm_rate_max']:+.3g} / "
                     f"{r['cm_rate_min']:+.3g} | {r['col_pp_mv']:.3g}, {r['col_rate_max']:+.3g}"
                     f" / {r['col_rate_min']:+.3g} | {stc} | {r['ep_pp_mv']:.3g}, "
                     f"{r['ep_rate_max']:+.3g} / {r['ep_rate_min']:+.3g} | {r['ir_pp_mv']:.3g}, "
                     f"{r['ir_rate_max']:+.3g} / {r['ir_rate_min']:+.3g} | "
                     f"{r['i_max_ua']:+.3g} / {r['i_min_ua']:+.3g} | {qx(r, 'fall'):+.3g} / "
                     f"{qx(r, 'rise'):+.3g} | {r['c_tap_ff']:.3g} |")
    imax = {st: max(max(abs(r["i_max_ua"]), abs(r["i_min_ua"])) for r in mech
                    if int(r["n_stage"]) == st) for st in stages}
    L += ["", "Largest |current into VREF| over every corner and level (uA): " + ", ".join(
        f"stage {st}: {v:.3g}" for st, v in imax.items()) + ".", ""]
    if diag:
        ds = int(diag[0]["n_stage"])
        pairs = []
        for c in corners:
            b = [r for r in mech if (r["corner"], int(r["n_stage"]), r["level"]) == (c, ds, "klo")]
            d = [r for r in diag if (r["corner"], r["level"]) == (c, "klo")]
            if b and d:
                pairs.append(f"{c}: EP {b[0]['ep_rate_max']:+.3g} -> {d[0]['ep_rate_max']:+.3g} "
                             f"V/ns, current {b[0]['i_max_ua']:+.3g} / {b[0]['i_min_ua']:+.3g} -> "
                             f"{d[0]['i_max_ua']:+.3g} / {d[0]['i_min_ua']:+.3g} uA")
        L += [f"Diagnostic (mechanism record, rows with c_iref_pf {diag[0]['c_iref_pf']:g}): "
              f"stage {ds}, an ideal {diag[0]['c_iref_pf']:g} pF from the mirror's gate line "
              "IREF to VSS inside the stand-in, VIN at klo; the largest rising rate of EP and the "
              "current into VREF without and with it: " + "; ".join(pairs) + ". A diagnostic of "
              "the path, not a design.", ""]
    hc, hs, hl, hr = HAND_AT
    h = hand_check(rows, mech, hc, hs, hl, hr, p)
    par = card_cbc_params(hc)
    L += ["## Hand check", "",
          f"At {hc}, stage {hs}, VIN at {hl}, R_tap {hr:g} ohm (R_tap C_tap about "
          f"{hr * max(r['c_tap_ff'] for r in mech) * 1e-3:.2g} ps, short against the edge). The "
          "VREF-side input device's base-collector capacitance from the kit's VBIC card "
          "(sg13g2_hbt_mod.lib, npn13G2, Nx = 1, corner section "
          f"{kitsim.corners()[hc]['hbt']}): cbco + (cjc + cjep) (1 - V_bc / pc)^-mc with cbco "
          f"{par['cbco'] * 1e15:.3g} fF, cjc {par['cjc'] * 1e15:.3g} fF, cjep "
          f"{par['cjep'] * 1e15:.3g} fF, pc {par['pc']:g} V, mc {par['mc']:g}, at V_bc = "
          f"{h['v_bc']:+.3f} V (VREF minus its collector at the operating point, mechanism "
          f"record), times {s['n_pre']} units: C_bc = {h['c_bc_ff']:.3g} fF. Times the measured "
          f"rates of its collector ({h['rate_max']:+.3g} / {h['rate_min']:+.3g} V/ns) times R_tap:"
          f" up {h['hand_up_mv']:+.3g} mV, down {h['hand_down_mv']:+.3g} mV; the table's run "
          f"there: up {h['sim_up_mv']:+.3g} mV, down {h['sim_down_mv']:+.3g} mV (ratios "
          f"{h['sim_up_mv'] / h['hand_up_mv']:.2f} and {h['sim_down_mv'] / h['hand_down_mv']:.2f};"
          " a test holds them within 0.67 to 1.5 and the signs).", ""]
    hs2 = s["n_stage"]
    try:
        h2 = hand_check(rows, mech, hc, hs2, hl, hr, p)
        L += [f"The same sum with the stage ({hs2} units, {hc}, {hl}, {hr:g} ohm): C_bc "
              f"{h2['c_bc_ff']:.3g} fF at V_bc {h2['v_bc']:+.3f} V times CP's rates "
              f"({h2['rate_max']:+.3g} / {h2['rate_min']:+.3g} V/ns) gives up "
              f"{h2['hand_up_mv']:+.3g} / down {h2['hand_down_mv']:+.3g} mV against the run's "
              f"{h2['sim_up_mv']:+.3g} / {h2['sim_down_mv']:+.3g} mV (ratios "
              f"{h2['sim_up_mv'] / h2['hand_up_mv']:.2f}, "
              f"{h2['sim_down_mv'] / h2['hand_down_mv']:.2f}): with the stage the collector "
              "path carries only part of the kick. The common emitter EP moves about as much as "
              "CP (mechanism table), and with the mirror's gate line decoupled (the diagnostic "
              "above) EP's motion falls about six-fold and the current into VREF about "
              "three-fold: most of what the stage leaves reaches VREF from the tail mirror that "
              "the preamp shares with the latch, by way of EP and the input device's "
              "base-emitter junction, which this sum leaves out (not calculated here).", ""]
    except RuntimeError:
        pass
    fc_, fs, fr = HAND_FEED_AT
    fh = hand_feed(rows, fc_, fs, fr, p)
    pe = card_cbe_params(fc_)
    L += [f"Feedthrough, its peak at {fc_}, stage {fs}, R_tap {fr:g} ohm: while the VIN-side "
          "device takes the tail, the common emitter follows VIN at its slew "
          f"({fh['slew']:.3g} V/ns: full scale in 25 ps) and the VREF-side devices' base-emitter "
          f"capacitance carries it to the tap; from the card, cbeo {pe['cbeo'] * 1e15:.3g} fF + "
          f"cje {pe['cje'] * 1e15:.3g} fF (1 - V_be / pe)^-me (pe {pe['pe']:g} V, me "
          f"{pe['me']:g}) at V_be = {HAND_FEED_VBE:g} V (the device turning off, mid-way down "
          f"its swing), times {s['n_pre']} units: {fh['c_be_ff']:.3g} fF, so R C dV/dt = "
          f"{fh['hand_mv']:.3g} mV against the table's {fh['sim_mv']:.3g} mV (ratio "
          f"{fh['sim_mv'] / fh['hand_mv']:.2f}; a test holds 0.67 to 1.5). The figure reported "
          "(`feedthrough_mv`, what is left at the next sampling instant) is read from the same "
          "waveform.", ""]
    ck = check[0]
    L += ["## The bank's middle tap", "",
          f"Estimate (study/ladder/bank.csv): the currents of a slice at each of the {n - 1} "
          f"interior taps of {n} segments, weighted by the transfer resistances R(a, j) = R_seg "
          "min(a, j) (n - max(a, j)) / n to the middle tap a, per ohm of R_seg (mV/ohm, up / "
          "down; the middle slice alone beside it):", "",
          "| corner | VIN | bank | middle slice alone |", "|---|---|---|---|"]
    for r in brows:
        L.append(f"| {r['corner']} | {r['vin']} | {r['bank_up']:+.4f} / {r['bank_down']:+.4f} "
                 f"| {r['lone_up']:+.4f} / {r['lone_down']:+.4f} |")
    L += ["", f"Check (study/kickback/bank_check.csv): {int(ck['slices'])} stand-in slices "
          f"(stage {s['n_stage']} units) on an ideal resistor ladder of {n} x {ck['r_seg']:.3g} "
          f"ohm (the chosen R_seg below; ideal resistors, not rppd), {ck['corner']}, VIN "
          f"{ck['vin']}, ladder current {ck['ladder_ma']:.3g} mA: the middle tap moved up "
          f"{ck['kick_up_mv']:+.3g} mV and down {ck['kick_down_mv']:+.3g} mV; the estimate there "
          f"is {ck['est_up_mv']:+.3g} / {ck['est_down_mv']:+.3g} mV (ratios "
          f"{ck['kick_up_mv'] / ck['est_up_mv']:.2f}, "
          f"{ck['kick_down_mv'] / ck['est_down_mv']:.2f}).", ""]
    c, k = pick["binding"]
    bc, bv, bs = pick["bank_at"]
    L += ["## Segment resistance and ladder current", "",
          "From study/ladder.py's records (its section in study/averaging.md): " + "; ".join(
              f"{kk} ({cc}) allows R_seg <= {v:.3g} ohm" for (cc, kk), v in
              pick["bounds"].items())
          + f". The least binds: **R_seg = {pick['r_seg']:.3g} ohm** ({k}, {c}; the bank's "
          f"worst is {pick['bank_mv_per_ohm']:.3g} mV/ohm at {bc}, VIN {bv}, {bs}), the middle "
          f"tap's Thevenin resistance {pick['r_seg'] * t_mid:.3g} ohm, **ladder current "
          f"{pick['current_ma']:.3g} mA** ({pick['power_mw']:.3g} mW in the string).", ""]
    # kick per corner at the chosen Thevenin resistance, with and without the stage
    r_th = pick["r_seg"] * t_mid
    if min(r_taps) <= r_th <= max(r_taps):
        def kick_at(cc, st):
            return interp_at([(r["r_tap"], r["kick_mv"]) for r in rows
                                     if r["corner"] == cc and int(r["n_stage"]) == st], r_th)
        L += ["Lone slice's kick at that Thevenin resistance (interpolated in log-log, mV): "
              + "; ".join(f"{cc} " + ", ".join(f"stage {st} {kick_at(cc, st):.3g}"
                                               for st in stages) for cc in corners) + ".", ""]
    elif r_th < min(r_taps) and len(r_taps) > 1:
        r0, r1 = r_taps[0], r_taps[1]

        def at(cc, st, r):
            return [x for x in rows if x["corner"] == cc and int(x["n_stage"]) == st
                    and x["r_tap"] == r][0]["kick_mv"]
        lin = [at(cc, st, r1) / at(cc, st, r0) / (r1 / r0) for cc in corners for st in stages]
        L += [f"The chosen Thevenin resistance ({r_th:.3g} ohm) lies under the table's smallest "
              f"R_tap ({r0:g} ohm), where the kick is proportional to R_tap (kick at {r1:g} ohm "
              f"over kick at {r0:g} ohm, per ohm: {min(lin):.3f} to {max(lin):.3f}); scaled from "
              f"{r0:g} ohm, the lone slice kicks there (mV): " + "; ".join(
                  f"{cc} " + ", ".join(f"stage {st} {at(cc, st, r0) * r_th / r0:.3g}"
                                       for st in stages) for cc in corners) + ".", ""]
    # largest VCE
    every = ([("table", r["vce_max_v"], f"{r['corner']}, stage {int(r['n_stage'])}, R_tap "
               f"{r['r_tap']:g} ohm, {r['vce_device']}") for r in rows]
             + [("mechanism", r["vce_max_v"], f"{r['corner']}, stage {int(r['n_stage'])}, "
                 f"{r['vce_device']}") for r in mech]
             + [("mechanism diagnostic", r["vce_max_v"], f"{r['corner']}, stage "
                 f"{int(r['n_stage'])}, {r['vce_device']}") for r in diag]
             + [("bank currents", r["vce_max_v"], f"{r['corner']}, VIN {r['vin']}, "
                 f"{r['vce_device']}") for r in brows]
             + [("bank check", ck["vce_max_v"], f"{ck['corner']}, {ck['vce_device']}")]
             + [("levers", r["vce_max_v"], f"{r['corner']}, r_gate {r['r_gate']:g} ohm, "
                 f"{r['vce_device']}") for r in lev]
             + [("ladder table", r["vce_max_v"], f"{r['corner']}, R_tap {r['r_tap']:g} ohm, "
                 f"{r['vce_device']}") for r in lrows])
    top = max(every, key=lambda e: e[1])
    with_stage = [r for r in rows if int(r["n_stage"]) > 0]
    ws = max(with_stage, key=lambda r: r["vce_max_v"]) if with_stage else None
    gates = sorted({r["r_gate"] for r in lev if r["kind"] == "lone"})
    L += ["## A lever: the preamp's tail leg on a filtered gate", "",
          f"Run: `python3 study/kickback.py --record levers` (study/kickback/levers.csv: "
          f"{levnotes[1].lstrip('# ') if len(levnotes) > 1 else ''}). The mechanism above puts "
          "most of what the stage leaves on the tail mirror's gate line, which the preamp's tail "
          "leg shares with the latch's. Here the preamp's tail leg takes its gate from that line "
          "through an rppd resistor (study/standin.py's r_gate; the leg's own gate capacitance "
          "and the resistor form the filter; kit devices only, no ideal capacitor), at the "
          f"point's stage ({s['n_stage']} units). The lone slice through R_tap = "
          f"{LEVER_R_TAP:g} ohm, the larger kick over the four VIN levels (mV, level and sense):",
          "", "| corner | " + " | ".join("no gate resistor" if g == 0 else f"r_gate {g:g} ohm"
                                          for g in gates) + " |",
          "|---|" + "---|" * len(gates)]
    for cc in corners:
        L.append(f"| {cc} | " + " | ".join(
            f"{lone_lev[(cc, g)][1]:.3g} ({lone_lev[(cc, g)][0]})" if (cc, g) in lone_lev
            else "-" for g in gates) + " |")
    bk = [r for r in lev if r["kind"] == "bank"]
    L += ["", f"The bank with r_gate {bk[0]['r_gate']:g} ohm ({bk[0]['corner']}, the currents of "
          f"the {n - 1} slices weighted by the transfer resistances as above), mV per ohm of "
          "segment, up / down: " + "; ".join(
              f"VIN {r['level']} {r['up_mv']:+.4f} / {r['down_mv']:+.4f}" for r in bk)
          + f". Its worst, {bank_lev['bank'][1]:.3g} mV/ohm ({bank_lev['bank'][0]}), would allow "
          f"segments of {bank_lev['r_seg']:.3g} ohm at the same {KICK_MAX_MV:g} mV "
          f"margin, a ladder current of {bank_lev['current_ma']:.3g} mA (an estimate at one "
          "corner, no ngspice check of the bank with the filter; the feedthrough bound above "
          "is not moved by it). The filter is not in the slice's point: the sizing decides, "
          "with its effect on the preamp's tail after a full-scale step (not run here).", ""]
    L += ["## Largest VCE", "",
          "Every npn13G2 of every run (the receiving pairs included), from the operating point "
          "on (the first clock edges count; design review K2); the device is named copy_device "
          "(copy: klo, khi, flo, fhi, st, or b<j> the bank's slice at tap j; pre: input pair, "
          "cb: common-base stage, trk/crs: latch pairs, clk: clock pair, fol: followers, rx: "
          f"receiving pair). Largest over all runs: **{top[1]:.3f} V** ({top[0]}: {top[2]})."
          + (f" With the stage in place (1 to 3 units): {ws['vce_max_v']:.3f} V ({ws['corner']}, "
             f"stage {int(ws['n_stage'])}, R_tap {ws['r_tap']:g} ohm, {ws['vce_device']}); "
             "steady clocking (the kick's window) peaks at "
             f"{max(r['vce_steady_v'] for r in with_stage):.3f} V." if ws else "")
          + " The vce rows allow 1.5 V.", ""]
    per_stage = {st: max((r for r in rows if int(r["n_stage"]) == st),
                         key=lambda r: r["vce_max_v"]) for st in stages}
    L += ["Per stage size (table runs): " + "; ".join(
        f"stage {st} {r['vce_max_v']:.3f} V ({r['corner']}, {r['vce_device']})"
        for st, r in per_stage.items()) + ".", ""]
    # a short summary after the title, from the figures above
    pt = s["n_stage"]
    ratio = [peak(r["bank_up"], r["bank_down"])[1] / peak(r["lone_up"], r["lone_down"])[1]
             for r in brows]
    feed_min = min(v for (cc, kk), v in pick["bounds"].items() if kk == "feedthrough")
    i_slice = s["i_pre"] + s["i_latch"] + 2 * s["i_sink"] + s["i_ref"]

    def senses(group):
        got = sorted({(r["kick_level"], r["kick_sense"]) for r in rows if group(r)})
        return ", ".join(f"{lv} {sn}" for lv, sn in got)
    summary = ["## Summary", "",
               "- Lone slice, kick per ohm of R_tap (largest over levels and R_tap, mV/ohm): "
               "without the stage " + ", ".join(f"{cc} {per_ohm[(cc, 0)]:.3g}" for cc in corners
                                                 if (cc, 0) in per_ohm)
               + f"; with {pt} units " + ", ".join(f"{cc} {per_ohm[(cc, pt)]:.3g}"
                                                   for cc in corners if (cc, pt) in per_ohm)
               + " (kick table). The larger peak: without the stage "
               + senses(lambda r: int(r["n_stage"]) == 0) + "; with it "
               + senses(lambda r: int(r["n_stage"]) > 0) + ".",
               f"- The bank: every slice kicks on the same edge; the middle tap sees "
               f"{min(v[1] for v in bank_per_ohm(brows).values()):.3g} to "
               f"{pick['bank_mv_per_ohm']:.3g} mV per ohm of segment, {min(ratio):.3g} to "
               f"{max(ratio):.3g} times the middle slice alone; a run of {int(ck['slices'])} "
               "slices on a resistor ladder read "
               f"{peak(ck['kick_up_mv'], ck['kick_down_mv'])[1]:.3g} mV against the "
               f"estimate's {peak(ck['est_up_mv'], ck['est_down_mv'])[1]:.3g} mV.",
               f"- Segment resistance {pick['r_seg']:.3g} ohm (bound by the bank's kick; the "
               f"feedthrough allows {feed_min:.3g} ohm), ladder current "
               f"{pick['current_ma']:.3g} mA: more than the bank's {n - 1} slices draw together "
               f"({n - 1} x {i_slice * 1e3:.3g} mA = {(n - 1) * i_slice * 1e3:.3g} mA at the "
               "point's currents); the kick needs another lever (mechanism section: the tail "
               "mirror shared with the latch carries most of what the stage leaves).",
               f"- A lever, not in the point (section below): the preamp's tail leg on its own "
               f"gate through {bk[0]['r_gate']:g} ohm of rppd lowers the lone slice's kick at "
               f"{LEVER_R_TAP:g} ohm from "
               f"{min(lone_lev[(cc, 0.0)][1] for cc in corners):.3g}-"
               f"{max(lone_lev[(cc, 0.0)][1] for cc in corners):.3g} to "
               f"{min(lone_lev[(cc, bk[0]['r_gate'])][1] for cc in corners):.3g}-"
               f"{max(lone_lev[(cc, bk[0]['r_gate'])][1] for cc in corners):.3g} mV, and the "
               f"bank's worst to {bank_lev['bank'][1]:.3g} mV per ohm of segment "
               f"({bk[0]['corner']}): segments of {bank_lev['r_seg']:.3g} ohm, "
               f"{bank_lev['current_ma']:.3g} mA (estimate).",
               f"- Largest VCE {top[1]:.3f} V ({top[0]}: {top[2]}); with the stage "
               + (f"{ws['vce_max_v']:.3f} V ({ws['vce_device']}, {ws['corner']})" if ws else "-")
               + ".", ""]
    at = L.index("## What was run")
    return "\n".join(L[:at] + summary + L[at:])


def main(argv):
    parts = {"table": record_table, "mechanism": record_mechanism,
             "bank_check": record_bank_check, "levers": record_levers}
    if argv == ["--record"]:
        for f in parts.values():
            f()
    elif len(argv) == 2 and argv[0] == "--record" and argv[1] in parts:
        parts[argv[1]]()
    elif argv:
        sys.exit("usage: python3 study/kickback.py [--record [" + " | ".join(parts) + "]]")
    REPORT.write_text(report())
    print(f"wrote {REPORT.relative_to(kitsim.ROOT)}")


if __name__ == "__main__":
    main(sys.argv[1:])
