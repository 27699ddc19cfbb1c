"""Tests of the clocked trip searches: measure/trip.py (the offset and hyst benches' post
script), the search's own lines (benches/lib/trip_search.inc) and the decks (benches/offset.sp,
benches/hyst.sp, benches/lib/trip_row.inc).

Without ngspice: the decks' timing, starts, steps, stop and span against the module (one source);
the search replayed on a known comparator (the stop and the span just past each limit, the count
limit); the figures' picks with unequal values in both orders; the records and raw files of
synthetic runs that follow the schedule, read end to end, and each fault of a run (a garbled or
missing records or raw file, a test off the search, a level off the schedule, a decision that is
not the raw file's, the clock off its edges, a missing node) failing with no figure.

With ngspice (tests/benchrun.py, the committed schematic cells, tt, no mismatch): the offset deck
with a known offset of +0.6 mV and of -0.6 mV in series with VIN returns it within 0.05 mV
(architecture 8); a known offset of 32.5 mV, just past the search's +-32 mV span, fails with a
clear message and no figure (the four runs side by side, one ngspice thread each); the hyst
deck's step mode returns +0.6 mV within 0.05 mV for its trips after full scale high and low (a
listed miss: one trip moved by 0.65 mV) and its thermal_tail stands near a hand figure from the
card; and the kit's mismatch under `.option seed` (design review M1): two operating points at one
level on either side of a reset are equal under a seed and differ without it.
"""
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
import pytest

from benchrun import HANG_S, KIT, PDK_ROOT, ROOT, cells, header, run

sys.path.insert(0, str(ROOT))
from measure import slice_point  # noqa: E402
from measure import trip as tr  # noqa: E402
from measure import vce  # noqa: E402

POINT = slice_point.load()
TAP = slice_point.tap(POINT, "mid")
LOW, HIGH = slice_point.full_scale(POINT)
OFFSET = ROOT / "benches" / "offset.sp"
HYST = ROOT / "benches" / "hyst.sp"
ROW = ROOT / "benches" / "lib" / "trip_row.inc"
SEARCH = ROOT / "benches" / "lib" / "trip_search.inc"
SCRIPT = ROOT / "measure" / "trip.py"
CASES = ROOT / "tests" / "cases" / "trip"
CELLS = ("pl_tailmirror_w10p00_l1p50_r1_16_10_2_2", "pl_diffpair_n10_nx1",
         "pl_follower_u2_nx1_cb", "pl_rload_w1p00_l4p33_u4", "pl_rseg_w2p00_l0p89",
         "pl_diffpair_n3_nx1", "pl_rload_w1p00_l5p86_u4", "pl_diffpair_n2_nx1",
         "pl_clockpair_n2_nx1_sig", "pl_follower_u1_nx1", "slice", "slice_row5")


def _cards(path):
    """The file's lines, continuation lines joined."""
    out = []
    for line in Path(path).read_text().splitlines():
        if line.startswith("+") and out:
            out[-1] += " " + line[1:].strip()
        else:
            out.append(line.strip())
    return out


def _card(path, head):
    got = [c for c in _cards(path) if c.split()[:1] == [head]]
    assert len(got) == 1, f"{head} in {path}"
    return got[0]


# ---- one source: the decks against the module

def test_offset_deck_pattern_is_the_modules():
    vpat, vga, vgb = tr.pattern_pwl()
    assert _card(OFFSET, "vpat").endswith(vpat)
    assert _card(OFFSET, "vga").endswith(vga)
    assert _card(OFFSET, "vgb").endswith(vgb)


def test_hyst_deck_step_is_the_modules():
    vin, tst = tr.step_pwl()
    assert _card(HYST, "vvin").endswith(vin)
    assert _card(HYST, "vtst").endswith(tst)


@pytest.mark.parametrize("deck", [OFFSET, HYST])
def test_clock_is_the_modules(deck):
    fall = f"{tr.FIRST_FALL_PS:g}p"
    per, edge = f"{tr.PERIOD_PS:g}p", f"{tr.EDGE_PS:g}p"
    high = f"{tr.PERIOD_PS / 2 - tr.EDGE_PS:g}p"
    assert _card(deck, "vck").endswith(
        f"pulse({{ck_hi}} {{ck_lo}} {fall} {edge} {edge} {high} {per})")
    assert _card(deck, "vckb").endswith(
        f"pulse({{ck_lo}} {{ck_hi}} {fall} {edge} {edge} {high} {per})")


def test_search_timing_is_the_modules():
    text = SEARCH.read_text()
    assert f"let ts_t = {tr.strobe_ps(1):g}e-12" in text
    assert (f"let ts_t = {tr.pattern_stop_ps(0):g}e-12 + "
            f"{tr.pattern_stop_ps(1) - tr.pattern_stop_ps(0):g}e-12 * ts_k") in text
    assert f"tran 1p {tr.STEP_STOP_PS:g}p 0 4p" in text
    end0 = tr.sample_edge_ps(0) + tr.EDGE_PS / 2
    assert (f"alter @vtst[pwl] = [ 0 0 {end0:g}e-12 0 {end0 + tr.EDGE_PS:g}e-12 $&ts_xi ]"
            in text)
    assert (f"[ 0 $&ts_vop {tr.FS_RAMP_PS:g}e-12 $&ts_vop {tr.FS_RAMP_PS + tr.EDGE_PS:g}e-12 "
            f"$&ts_vfs {end0:g}e-12 $&ts_vfs {end0 + tr.EDGE_PS:g}e-12 $&ts_tap ]") in text
    # the last strobe's clock edge, read on both sides: 5 ps past its end
    assert f"let ts_t = ts_t + {tr.EDGE_PS / 2 + 5:g}e-12" in text
    assert tr.STEP_STOP_PS == tr.strobe_ps(1) + tr.EDGE_PS / 2 + 5


def test_decks_search_settings_are_the_modules():
    off = OFFSET.read_text()
    for stop, step in tr.FIRST_STEP_V.items():
        assert f"let ts_w = {stop * 1e3:g}e-3" in off
        assert f"let ts_s = vector(2) * 0 + {step * 1e3:g}e-3" in off
    for text in (off, HYST.read_text()):
        assert f"let ts_lim = {tr.SPAN_V * 1e3:g}e-3" in text
        assert f"let ts_nmax = {tr.NMAX}" in text
    assert f"if dc_probe > {tr.PROBE_V:g}" in off
    step = f"{tr.DC_STEP_V * 1e3:g}"
    assert f"dc vdc 0 {step}m {step}m" in off and f"dc {tr.DC_STEP_V:g} $dc_as" in off
    assert (f"let dc_trip = max(min(-dc_a * {step}e-3 / (dc_b - dc_a), {tr.SPAN_V * 1e3:g}e-3), "
            f"-{tr.SPAN_V * 1e3:g}e-3)") in off
    assert f"if abs(dc_trip) <= {tr.DC_FAR_V * 1e3:g}e-3" in off
    span, dstep = tr.DC_SWEEP
    assert f"let dc_end = {span * 1e3:g}e-3" in off and f"let dc_end = -{span * 1e3:g}e-3" in off
    assert f"let dc_dx = dc_end / {span / dstep:g}" in off
    hyst = HYST.read_text()
    assert f"let ts_w = {tr.STOP_NOMINAL_V * 1e3:g}e-3" in hyst
    steps = re.findall(r"let ts_s\[(\d)\] = ([0-9.e-]+)", hyst)
    assert "let ts_s = vector(4) * 0 + 0.1e-3" in hyst
    got = [0.1e-3] * 4
    for i, v in steps:
        got[int(i)] = float(v)
    assert tuple(got) == tr.HYST_FIRST_STEP_V
    fsel = [1] * 4
    for i, v in re.findall(r"let ts_fsel\[(\d)\] = (-?\d)", hyst):
        fsel[int(i)] = int(v)
    osel = [0] * 4
    for i, v in re.findall(r"let ts_osel\[(\d)\] = (\d)", hyst):
        osel[int(i)] = int(v)
    assert tuple(zip(fsel, map(bool, osel))) == tr.HYST_TRIPS


def test_pattern_timing():
    assert tr.sample_edge_ps(0) == 265.0 and tr.strobe_ps(0) == 390.0
    assert [tr.pattern_stop_ps(k) for k in range(4)] == [640.0, 1140.0, 1640.0, 2140.0]
    assert tr.pattern_sample(0, 2) == 9 and tr.pattern_sample(1, 2) == 11
    with pytest.raises(ValueError):
        tr.pattern_sample(2, 0)


# ---- the search, replayed on a known comparator

def comparator(trip):
    return lambda x: 0.15 if x > trip else -0.15


@pytest.mark.parametrize("trip", [0.0123e-3, -0.77e-3, 3.3e-3, -17.9e-3, 31.9e-3])
@pytest.mark.parametrize("stop,step", [(0.05e-3, 0.1e-3), (0.5e-3, 0.5e-3)])
def test_search_brackets_a_known_trip(trip, stop, step):
    tests, (ok, lo, hi) = tr.replay(0.0, step, stop, comparator(trip))
    assert ok and lo <= trip < hi and hi - lo <= stop * 1.001
    assert len(tests) <= tr.NMAX


def test_search_stops_at_the_bracket_and_not_before():
    # a bracket just over the stop is bisected once more; one at the stop ends the trip
    tests, (ok, lo, hi) = tr.replay(0.0, 0.1002e-3, 0.05e-3, comparator(0.05e-3))
    assert ok and hi - lo <= 0.05e-3 * 1.001 and len(tests) == 4
    tests, (ok, lo, hi) = tr.replay(0.0, 0.05e-3, 0.05e-3, comparator(0.03e-3))
    assert ok and (lo, hi) == (0.0, 0.05e-3) and len(tests) == 2


def test_a_trip_just_past_the_span_is_not_bracketed():
    for trip, edge in ((32.01e-3, 32e-3), (-32.01e-3, -32e-3)):
        tests, (ok, _, _) = tr.replay(0.0, 0.1e-3, 0.05e-3, comparator(trip))
        assert not ok and tests[-1][0] == pytest.approx(edge)
    tests, (ok, lo, hi) = tr.replay(0.0, 0.1e-3, 0.05e-3, comparator(31.99e-3))
    assert ok and lo <= 31.99e-3 < hi


def test_count_limit_ends_a_trip():
    tests, (ok, _, _) = tr.replay(0.0, 1e-9, 0.05e-3, comparator(20e-3), nmax=6)
    assert not ok and len(tests) == 6
    with pytest.raises(ValueError):
        tr.replay(0.0, 0.0, 0.05e-3, comparator(0.0))


def test_dc_trip_is_the_zero_of_its_two_points():
    assert tr.dc_trip(-0.014, 0.0) == pytest.approx(1e-3)
    assert tr.dc_trip(0.007, 0.021) == pytest.approx(-0.5e-3)
    # held within the span, just past it on either side
    assert tr.dc_trip(-0.3201, -0.3101) == pytest.approx(32e-3)
    assert tr.dc_trip(-0.3199, -0.3099) == pytest.approx(31.99e-3)
    assert tr.dc_trip(0.3201, 0.3301) == pytest.approx(-32e-3)
    assert tr.dc_trip(0.3199, 0.3299) == pytest.approx(-31.99e-3)
    # a line that does not rise: the tap
    assert tr.dc_trip(0.01, 0.01) == 0.0 and tr.dc_trip(0.01, -0.02) == 0.0


def test_dc_sweep_only_past_the_lines_reach():
    # a zero just inside 4 mV: the two points give the start; just past it, or a line that
    # does not rise: the sweep
    assert not tr.dc_far(-0.0399, -0.0299) and tr.dc_far(-0.0401, -0.0301)
    assert not tr.dc_far(0.0399, 0.0499) and tr.dc_far(0.0401, 0.0501)
    assert tr.dc_far(0.2, 0.2) and tr.dc_far(0.2, 0.1)


def _offset_records(tmp_path, dc_line, sweep_line=None):
    synth_offset(tmp_path)
    text = (tmp_path / "offset_steps.txt").read_text().splitlines()
    text[1] = dc_line
    if sweep_line:
        text.insert(2, sweep_line)
    (tmp_path / "offset_steps.txt").write_text("\n".join(text) + "\n")
    return tr.read_records(tmp_path / "offset_steps.txt", "offset")


def test_dc_start_takes_the_sweep_only_where_called_for(tmp_path):
    # far below the tap (QP3 - QN3 held high): the sweep goes down and its zero starts
    rec = _offset_records(tmp_path, "dc 0.001 0.2 0.2 0 0.004", "sweep -0.032 19 -0.0195")
    assert tr.dc_start(rec) == pytest.approx((-0.0195, 0.004))
    # no zero in the sweep: the span's edge
    rec = _offset_records(tmp_path, "dc 0.001 0.2 0.2002 -0.032 0", "sweep -0.032 -1 -0.032")
    assert tr.dc_start(rec)[0] == pytest.approx(-0.032)
    bad = {
        "a sweep on the wrong side": ("dc 0.001 0.2 0.2002 -0.032 0", "sweep 0.032 19 0.0195"),
        "no sweep where called for": ("dc 0.001 0.2 0.2002 -0.032 0", None),
        "a sweep where not called for": ("dc 0.001 -0.014 0 0.001 0", "sweep 0.032 1 0.0012"),
        "an edge start with a zero": ("dc 0.001 0.2 0.2002 -0.032 0", "sweep -0.032 -1 -0.0195"),
        "a zero outside its sweep": ("dc 0.001 0.2 0.2002 -0.032 0", "sweep -0.032 19 0.0195"),
    }
    for name, (dc, sweep) in bad.items():
        rec = _offset_records(tmp_path, dc, sweep)
        with pytest.raises(tr.TripError):
            tr.dc_start(rec)


# ---- the figures' picks

def test_offset_is_the_mean_of_both_approaches():
    assert tr.offset_mv(0.3e-3, -0.1e-3) == pytest.approx(0.1)
    assert tr.offset_mv(-0.1e-3, 0.3e-3) == pytest.approx(0.1)


@pytest.mark.parametrize("mids,hyst,tail", [
    ((0.2e-3, -0.1e-3, -0.7e-3, 1.2e-3), 0.3, 1.3),     # the low dwell's shift is the larger
    ((0.2e-3, -0.1e-3, -1.4e-3, 0.9e-3), 0.3, 1.6),     # the high dwell's shift is the larger
    ((-0.1e-3, 0.2e-3, 1.2e-3, -0.7e-3), 0.3, 1.3),     # signs exchanged
])
def test_hyst_and_the_larger_thermal_shift(mids, hyst, tail):
    got = tr.hyst_figures(mids)
    assert got == pytest.approx((hyst, tail))


# ---- synthetic runs: records and raw files that follow the schedule

NETLIST = CASES / "run.sp"    # one npn13G2 on nodes c and e of the synthetic run


def _plot(name, scale, vectors):
    names = [scale] + [f"v({n})" for n in vectors if n != scale]
    data = np.column_stack([vectors[scale]] + [vectors[n] for n in vectors if n != scale])
    types = ["time" if scale == "time" else "voltage"] + ["voltage"] * (len(names) - 1)
    head = (f"Title: trip test\nDate: today\nPlotname: {name}\nFlags: real\n"
            f"No. Variables: {len(names)}\nNo. Points: {data.shape[0]}\nVariables:\n")
    head += "".join(f"\t{i}\t{n}\t{t}\n" for i, (n, t) in enumerate(zip(names, types)))
    return head.encode() + b"Binary:\n" + np.ascontiguousarray(data, dtype="<f8").tobytes()


def _clock(t_ps):
    ck_hi, ck_lo = slice_point.clock_levels(POINT, 2.5)
    phase = (t_ps - tr.FIRST_FALL_PS) % tr.PERIOD_PS
    half = tr.PERIOD_PS / 2
    frac = np.where(phase < tr.EDGE_PS, phase / tr.EDGE_PS,
                    np.where(phase < half, 1.0,
                             np.where(phase < half + tr.EDGE_PS,
                                      1 - (phase - half) / tr.EDGE_PS, 0.0)))
    frac = np.where(t_ps >= tr.FIRST_FALL_PS, frac, 0.0)
    return ck_hi - frac * (ck_hi - ck_lo), ck_lo + frac * (ck_hi - ck_lo)


def _vin(t_ps, op, levels):
    """VIN from the operating point's level, each sample k's level from the end of sampling
    edge k - 1 (sample 0 from FS_RAMP_PS), ramping EDGE_PS."""
    pts_t, pts_v = [0.0, tr.FS_RAMP_PS], [op, op]
    for k, lv in enumerate(levels):
        start = tr.FS_RAMP_PS if k == 0 else tr.sample_edge_ps(k - 1) + tr.EDGE_PS / 2
        pts_t += [start + tr.EDGE_PS, tr.sample_edge_ps(k) + tr.EDGE_PS / 2]
        pts_v += [lv, lv]
    return np.interp(t_ps, pts_t, pts_v)


def _dq_wave(t_ps, strobes):
    """QP3 - QN3: each (strobe, dq) held from 60 ps before its strobe to 60 ps after."""
    dq = np.zeros_like(t_ps)
    for ts, v in strobes:
        dq = np.where(abs(t_ps - ts) <= 60, v, dq)
    return dq


def _nodes(t_ps, vin, dq):
    ck, ckb = _clock(t_ps)
    return {"time": t_ps * 1e-12, "vin": vin, "ck": ck, "ckb": ckb,
            "qp3": 1.9 + dq / 2, "qn3": 1.9 - dq / 2,
            "c": np.full_like(t_ps, 2.1), "e": np.full_like(t_ps, 0.9)}


def synth_offset(folder, trips=(0.3e-3, 0.45e-3), dc=0.12e-3, probe=0.0, stop=None,
                 level_error=None, dq_error=None, clock_shift=0.0, drop=None):
    """Write run.sp, offset_steps.txt and offset.raw of an offset run whose comparator trips at
    trips[i] (V from the tap) for trip i; return the figures the run must give."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(NETLIST.read_text())
    stop = stop or (tr.STOP_MISMATCH_V if probe > tr.PROBE_V else tr.STOP_NOMINAL_V)
    step = tr.FIRST_STEP_V[stop]
    made = [tr.replay(dc, step, stop, comparator(t)) for t in trips]
        # two DC points on a line of 14 mV a mV through the DC trip
    d0 = -dc / tr.DC_STEP_V * 0.014
    lines = ["bench offset", f"dc {tr.DC_STEP_V:g} {d0:.6g} {d0 + 0.014:.6g} {dc:.6g} {probe:.6g}",
             f"search pattern {stop:.6g}"]
    # the deck's order: stop k is trip k mod 2's test k // 2; a trip that has ended records none
    k, levels, strobes = 0, [], []
    count = [len(m[0]) for m in made]
    last = [dc, dc]
    while True:
        i, j = k % 2, k // 2
        if j < count[i]:
            x, dq = made[i][0][j]
            lines.append(f"test {i} {x:.6g} {dq:.6g}")
            last[i] = x
            strobes.append((tr.pattern_stop_ps(k), dq))
        k += 1
        if all(k // 2 >= c for c in count) and k % 2 == 0:
            break
    for i, (_, (ok, lo, hi)) in enumerate(made):
        lines.append(f"result {i} {int(ok)} {lo:.6g} {hi:.6g}")
    lines.append("end")
    (folder / "offset_steps.txt").write_text("\n".join(lines) + "\n")
    end = tr.pattern_stop_ps(k - 1) + tr.EDGE_PS / 2 + 5
    t_ps = np.arange(0.0, end + 0.25, 0.5)
    t_ps[-1] = end
    nsamples = int((end - tr.FIRST_FALL_PS) // tr.PERIOD_PS) + 2
    xs = [[x for x, _ in m[0]] for m in made]
    levels = []
    for n in range(nsamples):
        kind, j = n % 4, n // 4
        if kind in (0, 2):
            levels.append(HIGH if kind == 0 else LOW)
        else:
            i = (kind - 1) // 2
            x = xs[i][min(j, len(xs[i]) - 1)]
            if level_error and level_error[0] == (i, j):
                x += level_error[1]
            levels.append(TAP + x)
    vin = _vin(t_ps, TAP, levels)
    if dq_error:
        strobes[dq_error[0]] = (strobes[dq_error[0]][0], strobes[dq_error[0]][1] + dq_error[1])
    nodes = _nodes(t_ps - clock_shift, vin, _dq_wave(t_ps, strobes))
    nodes["time"] = t_ps * 1e-12
    nodes["vin"] = vin
    if drop:
        nodes.pop(drop)
    dcp = {"v-sweep": np.linspace(-32e-3, 32e-3, 65), "c": np.full(65, 2.0),
           "e": np.full(65, 0.8)}
    (folder / "offset.raw").write_bytes(_plot("DC transfer characteristic", "v-sweep", dcp)
                                        + _plot("Transient Analysis", "time", nodes))
    mids = [(m[1][1] + m[1][2]) / 2 for m in made]
    return {"vos_mv": tr.offset_mv(*mids), "vce_max_v": 1.2}


def synth_hyst(folder, trips=(0.2e-3, -0.1e-3, -0.8e-3, 1.1e-3), level_error=None,
               op_error=None):
    """Write run.sp, hyst_steps.txt and hyst.raw of a hyst run (step mode, trips in turn)."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(NETLIST.read_text())
    made = [tr.replay(0.0, s, tr.STOP_NOMINAL_V, comparator(t))
            for s, t in zip(tr.HYST_FIRST_STEP_V, trips)]
    lines = ["bench hyst", f"search step {tr.STOP_NOMINAL_V:.6g}"]
    order, nxt = [], [0] * 4
    while any(nxt[i] < len(made[i][0]) for i in range(4)):
        for i in range(4):
            if nxt[i] < len(made[i][0]):
                order.append((i, *made[i][0][nxt[i]]))
                nxt[i] += 1
    raw = b""
    t_ps = np.arange(0.0, tr.STEP_STOP_PS + 0.25, 0.5)
    t_ps[-1] = tr.STEP_STOP_PS
    for n, (i, x, dq) in enumerate(order):
        lines.append(f"test {i} {x:.6g} {dq:.6g}")
        sign, dwell = tr.HYST_TRIPS[i]
        fs = HIGH if sign > 0 else LOW
        op = fs if dwell else TAP
        if op_error == n:
            op += 1e-3
        lv = TAP + x + (level_error[1] if level_error and level_error[0] == n else 0.0)
        vin = _vin(t_ps, op, [fs, lv])
        raw += _plot("Transient Analysis", "time",
                     _nodes(t_ps, vin, _dq_wave(t_ps, [(tr.strobe_ps(1), dq)])))
    for i, (_, (ok, lo, hi)) in enumerate(made):
        lines.append(f"result {i} {int(ok)} {lo:.6g} {hi:.6g}")
    lines.append("end")
    (folder / "hyst_steps.txt").write_text("\n".join(lines) + "\n")
    (folder / "hyst.raw").write_bytes(raw)
    mids = [(m[1][1] + m[1][2]) / 2 for m in made]
    hyst, tail = tr.hyst_figures(mids)
    return {"hyst_mv": hyst, "thermal_tail_mv": tail, "vce_max_v": 1.2}


def _post(bench, folder):
    done = subprocess.run([sys.executable, str(SCRIPT), bench, str(folder)],
                          capture_output=True, text=True, timeout=HANG_S)
    figs = {}
    for line in done.stdout.splitlines():
        k, v = line.split(" = ")
        figs[k] = float(v)
    return done.returncode, figs, done.stderr


def _fails(bench, folder, words):
    code, figs, err = _post(bench, folder)
    assert code == 1 and not figs, err
    assert words in err and len(err.strip().splitlines()) == 1, err


@pytest.mark.parametrize("probe", [0.0, 3.7e-3])
def test_synthetic_offset_run_end_to_end(tmp_path, probe):
    want = synth_offset(tmp_path, probe=probe)
    code, figs, err = _post("offset", tmp_path)
    assert code == 0, err
    assert figs["vos_mv"] == pytest.approx(want["vos_mv"], abs=1e-6)
    assert figs["vce_max_v"] == pytest.approx(1.2)
    # the trips bracketed within their stop: the figure within half a stop of the truth
    stop = tr.STOP_MISMATCH_V if probe else tr.STOP_NOMINAL_V
    assert abs(figs["vos_mv"] - 0.375) <= stop / 2 * 1e3 + 1e-9
    assert "probe" in err


def test_synthetic_hyst_run_end_to_end(tmp_path):
    want = synth_hyst(tmp_path)
    code, figs, err = _post("hyst", tmp_path)
    assert code == 0, err
    assert figs["hyst_mv"] == pytest.approx(want["hyst_mv"], abs=1e-6)
    assert figs["thermal_tail_mv"] == pytest.approx(want["thermal_tail_mv"], abs=1e-6)
    assert abs(figs["hyst_mv"] - 0.3) <= 0.05 + 1e-9
    assert abs(figs["thermal_tail_mv"] - 1.2) <= 0.05 + 1e-9


def _edit(path, old, new):
    text = Path(path).read_text()
    assert old in text
    Path(path).write_text(text.replace(old, new, 1))


def test_offset_run_faults_fail(tmp_path):
    cases = {
        "missing records": (lambda f: (f / "offset_steps.txt").unlink(), "records"),
        "no end": (lambda f: _edit(f / "offset_steps.txt", "end\n", ""), "no 'end'"),
        "garbled": (lambda f: _edit(f / "offset_steps.txt", "search pattern", "search patern"),
                    "garbled"),
        "end with words": (lambda f: _edit(f / "offset_steps.txt", "end\n", "end early\n"),
                           "garbled"),
        "other bench": (lambda f: _edit(f / "offset_steps.txt", "bench offset", "bench hyst"),
                        "does not start"),
        "missing raw": (lambda f: (f / "offset.raw").unlink(), "offset.raw"),
        "garbled raw": (lambda f: (f / "offset.raw").write_bytes(b"Title: x\nnot a raw\n"),
                        "offset.raw"),
        "stop not the probe's": (lambda f: _edit(f / "offset_steps.txt", "0.00012 0\n",
                                                 "0.00012 0.004\n"), "stops at 0.5"),
        "DC trip off its points": (lambda f: _edit(f / "offset_steps.txt", " 0.00012 0\n",
                                                   " 0.00022 0\n"), "not the zero"),
    }
    for name, (damage, words) in cases.items():
        folder = tmp_path / name.replace(" ", "_").replace("'", "")
        synth_offset(folder)
        damage(folder)
        _fails("offset", folder, words)


def test_offset_test_off_the_search_fails(tmp_path):
    synth_offset(tmp_path)
    text = (tmp_path / "offset_steps.txt").read_text().splitlines()
    k = next(n for n, ln in enumerate(text) if ln.startswith("test 1 "))
    w = text[k].split()
    text[k] = f"test 1 {float(w[2]) + 0.2e-3:.6g} {w[3]}"
    (tmp_path / "offset_steps.txt").write_text("\n".join(text) + "\n")
    _fails("offset", tmp_path, "where the search tests")


def test_offset_raw_off_the_records_fails(tmp_path):
    synth_offset(tmp_path / "level", level_error=((1, 1), 30e-6))
    _fails("offset", tmp_path / "level", "VIN is")
    synth_offset(tmp_path / "dq", dq_error=(2, 0.05))
    _fails("offset", tmp_path / "dq", "in the raw file")
    synth_offset(tmp_path / "clock", clock_shift=10.0)
    _fails("offset", tmp_path / "clock", "the clock is not")
    synth_offset(tmp_path / "node", drop="qn3")
    _fails("offset", tmp_path / "node", "node qn3")


def test_hyst_run_faults_fail(tmp_path):
    synth_hyst(tmp_path / "op", op_error=5)
    _fails("hyst", tmp_path / "op", "operating point")
    synth_hyst(tmp_path / "level", level_error=(3, -20e-6))
    _fails("hyst", tmp_path / "level", "VIN is")
    synth_hyst(tmp_path / "result")
    _edit(tmp_path / "result" / "hyst_steps.txt", "result 2 1", "result 2 0")
    _fails("hyst", tmp_path / "result", "differs from the search's")
    synth_hyst(tmp_path / "count")
    text = (tmp_path / "count" / "hyst_steps.txt").read_text().splitlines()
    last = max(n for n, ln in enumerate(text) if ln.startswith("test 3 "))
    del text[last]
    (tmp_path / "count" / "hyst_steps.txt").write_text("\n".join(text) + "\n")
    _fails("hyst", tmp_path / "count", "trip 3")


def test_usage_and_missing_netlist(tmp_path):
    code, figs, _ = _post("noise", tmp_path)
    assert code == 2 and not figs
    synth_offset(tmp_path)
    (tmp_path / "run.sp").unlink()
    _fails("offset", tmp_path, "run.sp")


# ---- ngspice: the decks themselves

def _offset_deck(folder, known_v=0.0):
    """The offset deck with a known offset in series with VIN (the slice sees VIN + known_v),
    written into `folder` with its own copy of trip_row.inc."""
    folder.mkdir(parents=True, exist_ok=True)
    row = ROW.read_text().replace("xrow vin vref1", "xrow vink vref1")
    row += f"\nvknown vink vin dc {known_v!r}\n"
    (folder / "trip_row.inc").write_text(row)
    deck = OFFSET.read_text().replace("$ROOT/benches/lib/trip_row.inc",
                                      str(folder / "trip_row.inc"))
    (folder / "deck.sp").write_text(deck)
    return folder / "deck.sp"


def _run_offset(folder, known_v):
    deck = _offset_deck(folder / "deck", known_v)
    run(deck, folder / "run", cells(*CELLS))
    return _post("offset", folder / "run")


# the offset deck's runs with a known offset in series with VIN: none, +-0.6 mV (architecture 8)
# and 32.5 mV, just past the search's span
KNOWN = {"none": 0.0, "plus": 0.6e-3, "minus": -0.6e-3, "past_span": 32.5e-3}


@pytest.fixture(scope="module")
def offset_runs(tmp_path_factory):
    """The offset deck with each known offset of KNOWN, the four runs side by side (one ngspice
    thread each); {name: (exit code, figures, stderr)} of the post script."""
    root = tmp_path_factory.mktemp("offset_runs")
    with ThreadPoolExecutor(max_workers=len(KNOWN)) as pool:
        futs = {k: pool.submit(_run_offset, root / k, v) for k, v in KNOWN.items()}
        return {k: f.result() for k, f in futs.items()}


def test_known_offset_comes_back_within_0p05_mv(offset_runs):
    """Architecture 8: +0.6 mV and -0.6 mV in series with VIN, each returned within 0.05 mV of
    the run without it (tt, nominal: 0.05 mV bracket)."""
    got = {k: offset_runs[k] for k in ("none", "plus", "minus")}
    for k, (code, figs, err) in got.items():
        assert code == 0, f"{k}: {err}"
    base = got["none"][1]["vos_mv"]
    # the slice sees VIN + known: its trip, read on VIN, moves by -known
    assert got["plus"][1]["vos_mv"] - base == pytest.approx(-0.6, abs=0.05)
    assert got["minus"][1]["vos_mv"] - base == pytest.approx(0.6, abs=0.05)


def test_offset_just_past_the_span_fails_with_no_figure(offset_runs):
    code, figs, err = offset_runs["past_span"]
    assert code == 1 and not figs
    assert "no trip bracketed within the span" in err and "+-32 mV" in err


def _hyst_deck(folder, trips, known_v=0.0, start_v=0.0):
    """The hyst deck with only the listed trips (indices of tr.HYST_TRIPS), each search started
    at start_v from the tap (the bench's own start: 0) with the bench's first step, and a known
    offset in series with VIN, written into `folder`; returns its path."""
    folder.mkdir(parents=True, exist_ok=True)
    row = ROW.read_text().replace("xrow vin vref1", "xrow vink vref1")
    (folder / "trip_row.inc").write_text(row + f"\nvknown vink vin dc {known_v!r}\n")
    deck = HYST.read_text().replace("$ROOT/benches/lib/trip_row.inc",
                                    str(folder / "trip_row.inc"))
    start = deck.index("let ts_c = vector(4) * 0")
    end = deck.index("let ts_pattern = 0")
    n = len(trips)
    lines = [f"let ts_c = vector({n}) * 0", f"let ts_s = vector({n}) * 0",
             f"let ts_fsel = vector({n}) * 0", f"let ts_osel = vector({n}) * 0"]
    for k, t in enumerate(trips):
        sign, dwell = tr.HYST_TRIPS[t]
        lines += [f"let ts_c[{k}] = {start_v!r}",
                  f"let ts_s[{k}] = {tr.HYST_FIRST_STEP_V[t]!r}", f"let ts_fsel[{k}] = {sign}",
                  f"let ts_osel[{k}] = {int(dwell)}"]
    lines += ["let ts_w = 0.05e-3", "let ts_lim = 32e-3", "let ts_nmax = 24",
              f"let ts_ntrips = {n}"]
    deck = deck[:start] + "\n".join(lines) + "\n" + deck[end:]
    (folder / "deck.sp").write_text(deck)
    return folder / "deck.sp"


def _hyst_trips(folder, trips, known_v=0.0, start_v=0.0):
    deck = _hyst_deck(folder / "deck", trips, known_v, start_v)
    run(deck, folder / "run", cells(*CELLS))
    rec = tr.read_records(folder / "run" / "hyst_steps.txt", "hyst")
    found = tr.trips(rec, [start_v] * len(trips), [tr.HYST_FIRST_STEP_V[t] for t in trips],
                     tr.STOP_NOMINAL_V)
    plots = vce.read_raw(folder / "run" / "hyst.raw")
    return [t.middle for t in found], plots, rec


DVBE_DT_DECK = """dVBE/dT of one npn13G2 unit at a collector current IC and VCE (thermal_tail's hand check)
xq c b 0 0 npn13G2 Nx=1 le=0.9u we=0.07u
vc c 0 dc VCE
vb b 0 dc 0.8
.control
set num_threads=1
option temp=27
dc vb 0.7 0.95 0.05m
meas dc vbe27 find v(b) when i(vc)=-IC
option temp=28
dc vb 0.7 0.95 0.05m
meas dc vbe28 find v(b) when i(vc)=-IC
.endc
.end
"""


@pytest.fixture(scope="module")
def hyst_runs(tmp_path_factory):
    """The hyst deck's step mode at tt, no mismatch, two runs side by side: trips 0, 1 and 3
    (after full scale high and low from an operating point at the tap, and after a dwell at full
    scale low), each search from the tap as the bench's, and trips 0 and 1 with +0.6 mV in series
    with VIN (the search needs two trips), each search from the tap moved by the known offset,
    -0.6 mV.

    Why the second run's start does not move its trips: in step mode every test is its own
    transient from its own operating point, so a test's decision does not depend on the tests
    made before it, and from either start, with the bench's first step (0.1 mV) doubling and
    then halving to the 0.05 mV bracket, every level tested lies on the same 0.05 mV grid from
    the tap: the search ends on the grid cell where the decisions change sign, wherever it
    starts. In the runs made when this start was chosen (tt), the start at the tap took 7 and 9
    tests and this one 5 and 5; both ended on the same brackets, trip 0 -0.50 to -0.45 mV and
    trip 1 -0.75 to -0.70 mV, and every level both tested got the same QP3 - QN3 to the six
    digits of the records."""
    root = tmp_path_factory.mktemp("hyst_runs")
    with ThreadPoolExecutor(max_workers=2) as pool:
        a = pool.submit(_hyst_trips, root / "none", [0, 1, 3])
        b = pool.submit(_hyst_trips, root / "plus", [0, 1], 0.6e-3, -0.6e-3)
        return dict(none=a.result(), plus=b.result(), root=root)


@pytest.mark.xfail(strict=True, raises=AssertionError, reason=(
    "listed miss: at tt the trip after full scale high moved by -0.65 mV for +0.6 mV in series "
    "with VIN, one 0.05 mV bracket more than the offset; a single trip moves by one bracket with "
    "the solver's tolerance (benches/offset.sp at tt: each trip moved by one bracket between "
    "reltol 1e-4 and 1e-5 in opposite directions, their mean stayed), so 0.05 mV is at this "
    "bench's numerical resolution for one trip"))
def test_hyst_step_mode_returns_a_known_offset(hyst_runs):
    """Trips 0 and 1 of the hyst deck's step mode move by -0.6 mV within 0.05 mV when +0.6 mV
    stands in series with VIN."""
    (mid0, mid1, _), _, _ = hyst_runs["none"]
    (moved0, moved1), _, _ = hyst_runs["plus"]
    assert (moved1 - mid1) * 1e3 == pytest.approx(-0.6, abs=0.05)
    assert (moved0 - mid0) * 1e3 == pytest.approx(-0.6, abs=0.05)


def test_thermal_tail_by_hand(hyst_runs):
    """The long dwell at full scale low (the hyst bench's trip 3) moves the trip up, against the
    trip after one full-scale low sample (trip 1), by about the hand figure |dVBE/dT| x rth x
    P: during the dwell a VREF-side input unit carries Ic = I_tail / units at its VCE, and an
    ON-side track unit I_latch / units at its; each heats, its VBE falls, and both read as VIN
    lower (the track unit's through the preamp's gain). rth from the kit's card, Ic from the
    point, each VCE from the dwell's operating point, dVBE/dT from one unit of the card at the
    input unit's Ic and VCE, the preamp's gain from design/sizing/records.json (the budget's,
    tt). A trial run of the bench at tt read 1.22 times this figure (1.26 for the dwell at full
    scale high; what is left out: the other devices' heating, the chain's effect on the gain).
    Held within 0.75 to 1.5 times: a factor of 2 either way, or a swapped sense, falls outside."""
    import json
    from study import memory
    (mid0, mid1, mid3), plots, rec = hyst_runs["none"]
    tail = (mid3 - mid1) * 1e3
    assert tail > 0
    # the dwell's operating point: the first point of its first step (the deck's trip 2 is the
    # bench's trip 3; one plot a test, in the records' order)
    step3 = next(k for k, (t, _, _) in enumerate(rec["tests"]) if t == 2)
    volts = vce.node_voltages(plots[step3])
    vce_pre = float(volts["xrow.x3.cp"][0] - volts["xrow.x3.ep"][0])
    vce_trk = float(volts["xrow.x3.lp"][0] - volts["xrow.x3.ca"][0])
    ic_pre = POINT["currents_a"]["preamp_tail"] / POINT["units"]["preamp_vref"]
    ic_trk = POINT["currents_a"]["latch_tail"] / POINT["units"]["track"]
    records = json.loads((ROOT / "design" / "sizing" / "records.json").read_text())
    gain = records["budget"]["corners"]["tt"]["gain_pre"]
    folder = hyst_runs["root"] / "dvbe"
    deck = DVBE_DT_DECK.replace("VCE", f"{vce_pre:.4f}").replace("IC", f"{ic_pre:.6g}")
    figs, _ = run(_write(folder / "d.sp", deck), folder / "run", "")
    dvbe_dt = (figs["vbe28"] - figs["vbe27"]) * 1e3
    rth = memory.card_rth(1)
    hand = (memory.hand_tail_mv(ic_pre, vce_pre, dvbe_dt, rth)
            + memory.hand_tail_mv(ic_trk, vce_trk, dvbe_dt, rth) / gain)
    assert 0.75 <= tail / hand <= 1.5, (tail, hand, vce_pre, vce_trk, dvbe_dt, gain)


def _write(path, text):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


SEED_DECK = """seed pin: two npn13G2 of the kit's mismatch card at one bias, an operating point on each side
* of a reset
.param vb=0.8
xa ca b 0 0 npn13G2 Nx=1 le=0.9u we=0.07u
xb cb b 0 0 npn13G2 Nx=1 le=0.9u we=0.07u
vca ca 0 dc 1
vcb cb 0 dc 1
vbb b 0 dc {vb}
.control
set num_threads=1
op
let d = i(vca) - i(vcb)
set d1 = "$&d"
alterparam vb = 0.8
reset
op
let d = i(vca) - i(vcb)
set d2 = "$&d"
echo "first = $d1"
echo "second = $d2"
.endc
.end
"""


def test_reset_keeps_a_seeded_mismatch_sample(tmp_path):
    """Design review M1: under `.option seed=N` (as signoff writes it into each sample's deck)
    a reset draws the same mismatch sample again; without the option it draws another."""
    with_seed = header(seed=7)
    without = "".join(ln + "\n" for ln in with_seed.splitlines() if not ln.startswith(".option"))
    assert ".option seed=7" in with_seed and ".option" not in without
    title, body = SEED_DECK.split("\n", 1)
    outs = {}
    for name, head in (("with", with_seed), ("without", without)):
        folder = tmp_path / name
        folder.mkdir()
        shutil.copy(KIT / "libs.tech" / "ngspice" / ".spiceinit", folder / ".spiceinit")
        (folder / "run.sp").write_text(title + "\n" + head + body)
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True,
                              text=True, timeout=HANG_S,
                              env=dict(os.environ, PDK_ROOT=str(PDK_ROOT), PDK="ihp-sg13g2"))
        got = dict(re.findall(r"(?m)^(first|second) = (\S+)$", done.stdout))
        assert set(got) == {"first", "second"}, done.stdout[-1500:] + done.stderr[-1500:]
        outs[name] = (float(got["first"]), float(got["second"]))
    a, b = outs["with"]
    assert a != 0 and a == b
    a, b = outs["without"]
    assert a != 0 and b != 0 and a != b
