"""Tests of measure/decide.py, the decide bench's decision reader, and of the deck's lines that
must follow its schedule (benches/decide.sp).

Synthetic runs (no ngspice): a raw file written here with the schedule's input levels, clock,
outputs, noise and supply, read by the post script end to end; each fault of the run (a garbled
or missing raw file, a missing node, a level off the schedule, the strobe on the wrong clock
edge, noise off its sizing) must fail it with no figure.

One ngspice test runs the deck at tt with its middle row and the lone slice alone (a variant
written into the test's folder, _one_tap_deck: the rows share nothing but ideal sources, so the
middle row's decisions are the whole deck's; about a third of the whole deck's run time) and a
second simulation, the study stand-in at the slice's point (study/standin.py) through the same
pattern, read independently (its strobe found from its own clock), side by side, and compares
the middle tap's decisions. It fails when ngspice or the kit is missing.
"""
import math
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
import pytest

from benchrun import ROOT, cells, deck_text, run

sys.path.insert(0, str(ROOT))
from measure import slice_point  # noqa: E402
from measure import decide as d  # noqa: E402
from measure import vce  # noqa: E402
from study import kitsim, standin  # noqa: E402

DECK = ROOT / "benches" / "decide.sp"
CASES = ROOT / "tests" / "cases" / "decide"
POINT = slice_point.load()
VALID = POINT["receiver"]["valid_v"]
SCRIPT = ROOT / "measure" / "decide.py"


# ---- the decision's limit: sign and the receiving stage's valid level

@pytest.mark.parametrize("expected", [1, -1])
def test_valid_level_just_past_each_side(expected):
    assert VALID == pytest.approx(0.125)
    assert not d.is_correct(expected * 0.1249, expected, VALID)
    assert d.is_correct(expected * 0.1251, expected, VALID)


def test_wrong_sign_with_a_large_level_is_wrong():
    assert not d.is_correct(-0.3, 1, VALID)
    assert not d.is_correct(0.3, -1, VALID)
    with pytest.raises(ValueError):
        d.is_correct(0.3, 0, VALID)
    with pytest.raises(ValueError):
        d.is_correct(0.3, 1, 0.0)


# ---- the schedule

def test_schedule_holds_every_kind_of_test_after_the_other_sign():
    sched = d.schedule(POINT, "mid")
    assert len(sched) == d.count() == 33
    tests = [s for s in sched if s.kind == "test"]
    kinds = {(a, n): sum(s.after == a and s.nxt == n for s in tests)
             for a in ("hi", "lo") for n in ("other", "own")}
    assert kinds == {k: d.CYCLES for k in kinds} and d.CYCLES >= 4
    low, high = slice_point.full_scale(POINT)
    tap = slice_point.tap(POINT, "mid")
    for s in tests:
        prev, nxt = sched[s.k - 2], sched[s.k]
        # after a full-scale sample of the other sign, D_V from the tap on its own side
        assert prev.kind == "fs" and prev.expected == -s.expected
        assert s.level_v == pytest.approx(tap + s.expected * d.D_V)
        assert (nxt.expected == s.expected) == (s.nxt == "own")
    assert {s.level_v for s in sched if s.kind == "fs"} == {low, high}


def test_strobe_is_the_middle_of_the_edge_that_ends_the_latch_phase():
    # the sampling edge (CK's fall) starts at DELAY_PS + k periods; the latch phase lasts half a
    # period; the strobe is the middle of the next edge (CK's rise)
    for k in (0, 1, 32):
        fall = d.DELAY_PS + k * d.PERIOD_PS
        assert d.sample_ps(k) == fall + d.EDGE_PS / 2
        assert d.strobe_ps(k) == fall + d.PERIOD_PS / 2 + d.EDGE_PS / 2
        assert d.ramp_ps(k + 1) == fall + d.EDGE_PS
    # every breakpoint of the clock and the inputs lies 2.5 ps off the trnoise grid
    for t in (d.DELAY_PS, d.ramp_ps(1), d.ramp_ps(1) + d.EDGE_PS, d.stop_ps(),
              d.DELAY_PS + d.PERIOD_PS / 2):
        assert (t % d.NT_PS) in (2.5, 7.5)


def _cards(path):
    """The deck's cards, continuation lines joined (the title is not a card)."""
    out = []
    for line in Path(path).read_text().splitlines()[1:]:
        if line.startswith("+"):
            out[-1] += " " + line[1:].strip()
        elif line.strip() and not line.startswith("*"):
            out.append(line.strip())
    return out


def test_deck_applies_the_schedule():
    cards = _cards(DECK)
    for copy in d.COPIES:
        want = f"vvin_{copy} vin_{copy} 0 {d.pwl_text(copy)}"
        assert want in cards, f"the deck's input line of {copy} is not pwl_text({copy!r})"
    clock = (f"{d.DELAY_PS:g}p {d.EDGE_PS:g}p {d.EDGE_PS:g}p "
             f"{d.PERIOD_PS / 2 - d.EDGE_PS:g}p {d.PERIOD_PS:g}p)")
    assert "vck ck 0 pulse({ck_hi} {ck_lo} " + clock in cards
    assert "vckb ckb 0 pulse({ck_lo} {ck_hi} " + clock in cards
    assert f"tran 1p {d.stop_ps():g}p 0 4p" in cards
    nt = [float(c.split("=")[1]) for c in cards if c.startswith("let nt =")]
    assert nt == [pytest.approx(d.NT_PS * 1e-12)]
    hz = f"{d.NOISE_HZ / 1e9:g}g"
    assert f"noise v(xone.op, xone.on) vnz_one lin 1 {hz} {hz}" in cards
    # one noise source in series with each measured row's VIN and the lone slice's VIN
    for src, (node, clean) in d.NOISE_LINES.items():
        assert any(re.fullmatch(rf"vnz_{src} {node} {clean} dc 0( ac 1)? trnoise\(0 0 0 0\)", c)
                   for c in cards), src
        assert f"alter @vnz_{src}[trnoise] = [ $&na $&nt 0 0 ]" in cards


def test_deck_receiving_stages_are_the_point_s():
    text = "\n".join(_cards(DECK))
    for x in list(d.COPIES) + [d.LONE]:
        body = [ln for ln in standin.receiver(x, POINT).splitlines() if not ln.startswith("*")]
        assert "\n".join(body) in text, f"receiving stage {x} differs from standin.receiver"
    assert standin.receiver_rail(POINT).strip() in text


def test_pwl_text_levels():
    text = d.pwl_text("lo")
    assert text.startswith("pwl(0 {tap_lo} 152.5p {tap_lo} 177.5p {vin_hi} ")
    assert "{tap_lo-2m}" in text and "{tap_lo+2m}" in text and text.endswith(" r=177.5p)")
    with pytest.raises(ValueError):
        d.pwl_text("one")
    with pytest.raises(ValueError):
        d.schedule(POINT, "nowhere")


# ---- picking the worst, power, noise sizing

def _dec(copy, level, k=2):
    s = d.Sample(k, "test", 1, "lo", "other", 1.658)
    return d.Decision(copy, s, level, level, d.is_correct(level, 1, VALID))


@pytest.mark.parametrize("a,b", [(0.20, 0.15), (0.15, 0.20)])
def test_worst_picks_the_least_level_in_both_orders(a, b):
    decs = [_dec("mid", a, 2), _dec("mid", b, 4), _dec("lo", 0.01, 2)]
    level, which = d.worst(decs, "mid")
    assert level == pytest.approx(0.15)
    assert which.sample.k == (4 if b < a else 2)


@pytest.mark.parametrize("a,b", [(0.20, -0.30), (-0.30, 0.20)])
def test_a_wrong_sign_is_the_worst(a, b):
    assert d.worst([_dec("top", a), _dec("top", b)], "top")[0] == pytest.approx(-0.30)
    with pytest.raises(d.DecideError):
        d.worst([_dec("top", a)], "lo")


def _slice_npn():
    """The npn13G2 devices of one slice, counted from cells/slice.spice's instances and each
    primitive's schematic (dummies included: the meter counts every npn13G2)."""
    total = 0
    for line in (ROOT / "cells" / "slice.spice").read_text().splitlines():
        if line.startswith("X"):
            cell = line.split()[-1]
            text = (ROOT / "cells" / f"{cell}.spice").read_text()
            total += sum(1 for ln in text.splitlines()
                         if ln.startswith("X") and " npn13G2 " in ln)
    return total


def test_trnoise_amplitude_by_hand():
    # 1.553 nV/rtHz, NT 10 ps: NA = 1.553e-9 / sqrt(2e-11) = 0.3473 mV
    # measure/noise.py's function (the noise bench's), which decide.py imports
    assert d.trnoise_amplitude(1.553e-9 ** 2, 10e-12) == pytest.approx(0.34726e-3, rel=1e-4)
    for bad in ((0.0, 10e-12), (-1e-18, 10e-12), (1e-18, 0.0), (math.nan, 10e-12),
                (1e-18, True)):
        with pytest.raises(d.NoiseError):
            d.trnoise_amplitude(*bad)


# ---- synthetic runs: a raw file with every vector the reader and the VCE meter need

NETLIST = CASES / "run.sp"   # three npn13G2 on nodes of the synthetic run, one subcircuit twice


def _raw_plot(name, names, types, data):
    head = (f"Title: decide test\nDate: today\nPlotname: {name}\nFlags: real\n"
            f"No. Variables: {len(names)}\nNo. Points: {data.shape[0]}\nVariables:\n")
    head += "".join(f"\t{i}\t{n}\t{t}\n" for i, (n, t) in enumerate(zip(names, types)))
    return head.encode() + b"Binary:\n" + np.ascontiguousarray(data, dtype="<f8").tobytes()


def synth(levels=None, clock_shift_ps=0.0, noise_scale=1.0, same_noise=False, power_ma=1.5,
          drop=(), level_error=None):
    """(raw bytes, the figures it must give) of a run that follows the schedule: each measured
    slice's QP - QN holds `levels[copy][k - 1]` (times the sample's sign) around strobe k and
    a quarter of it elsewhere, the noise sources carry white samples of the sized amplitude,
    the lone slice draws power_ma on 2.5 V with a +-0.2 mA square wave at the clock's rate."""
    rng = np.random.default_rng(16)
    n = d.count()
    t_ps = np.arange(0.0, d.stop_ps() + 0.25, 0.5)
    t_ps[-1] = d.stop_ps()
    t = t_ps * 1e-12
    v = {}
    ck_hi, ck_lo = slice_point.clock_levels(POINT, 2.5)
    phase = (t_ps - d.DELAY_PS - clock_shift_ps) % d.PERIOD_PS
    started = t_ps >= d.DELAY_PS + clock_shift_ps
    half = d.PERIOD_PS / 2
    frac = np.where(phase < d.EDGE_PS, phase / d.EDGE_PS,
                    np.where(phase < half, 1.0,
                             np.where(phase < half + d.EDGE_PS,
                                      1 - (phase - half) / d.EDGE_PS, 0.0)))
    frac = np.where(started, frac, 0.0)   # 0: CK high (track), 1: CK low
    v["ck"] = ck_hi - frac * (ck_hi - ck_lo)
    v["ckb"] = ck_lo + frac * (ck_hi - ck_lo)
    s_in = 1.553e-9
    na = d.trnoise_amplitude(s_in ** 2, d.NT_PS * 1e-12)
    grid = np.arange(0, int(d.stop_ps() // d.NT_PS) + 2) * d.NT_PS
    common = rng.normal(0, na, len(grid))
    for copy, where in d.COPIES.items():
        sched = d.schedule(POINT, copy)
        tap = slice_point.tap(POINT, where)
        pts_t = [0.0, d.ramp_ps(1)]
        pts_v = [tap, tap]
        for s in sched:
            lvl = s.level_v
            if level_error and level_error[0] == (copy, s.k):
                lvl += level_error[1]
            pts_t += [d.ramp_ps(s.k) + d.EDGE_PS, d.ramp_ps(s.k + 1)]
            pts_v += [lvl, lvl]
        clean = np.interp(t_ps, pts_t, pts_v)
        v[f"vin_{copy}"] = clean
        v[f"x{copy}.vref3"] = np.full_like(t, tap)
        lv = (levels or {}).get(copy, [0.2] * n)
        dq = np.zeros_like(t)
        for s, x in zip(sched, lv):
            around = np.abs(t_ps - d.strobe_ps(s.k)) <= 40
            dq[around] = x * s.expected
            mid = np.abs(t_ps - d.sample_ps(s.k)) <= 40
            dq[mid] = x * s.expected / 4
        v[f"qp_{copy}"] = 1.5 + dq / 2
        v[f"qn_{copy}"] = 1.5 - dq / 2
    for src, (node, clean) in d.NOISE_LINES.items():
        smp = common if same_noise else rng.normal(0, na, len(grid))
        v[node] = v[clean] + noise_scale * np.interp(t_ps, grid, smp)
    v["vdd1"] = np.full_like(t, 2.5)
    wave = 0.2e-3 * np.where((t_ps - d.ramp_ps(1)) % d.PERIOD_PS < half, 1.0, -1.0)
    v["i(vvdd1)"] = -(power_ma * 1e-3 + wave)
    for node, volts in (("vdd", 2.5), ("cq", 2.2), ("eq", 0.9), ("rxe", 1.4)):
        v[node] = np.full_like(t, volts)
    for name in drop:
        del v[name]
    names = ["time"] + [f"v({k})" if not k.startswith("i(") else k for k in v]
    types = ["time"] + ["current" if k.startswith("i(") else "voltage" for k in v]
    data = np.column_stack([t] + list(v.values()))
    nz = _raw_plot("Noise Spectral Density Curves", ["frequency", "inoise_spectrum",
                                                     "onoise_spectrum"],
                   ["frequency", "voltage", "voltage"], np.array([[d.NOISE_HZ, s_in, 5e-9]]))
    tr = _raw_plot("Transient Analysis", names, types, data)
    return nz + tr, dict(power_mw=2.5 * power_ma)


def _folder(tmp_path, raw):
    tmp_path.mkdir(parents=True, exist_ok=True)
    (tmp_path / "run.sp").write_text(NETLIST.read_text())
    (tmp_path / "decide.raw").write_bytes(raw)
    return tmp_path


def _main(folder):
    done = subprocess.run([sys.executable, str(SCRIPT), str(folder)], capture_output=True,
                          text=True, cwd=ROOT, timeout=120)
    figs = dict(re.findall(r"^(\w+) = (\S+)$", done.stdout, re.M))
    return done.returncode, figs, done.stdout, done.stderr


def test_a_synthetic_run_reads_every_figure(tmp_path):
    levels = {"lo": [0.2] * d.count(), "mid": [0.2] * d.count(), "top": [0.2] * d.count()}
    levels["mid"][5] = 0.1249            # sample 6, a test after full scale low: wrong
    levels["top"][1] = -0.3              # sample 2: the wrong sign
    levels["lo"][3] = 0.1251             # sample 4: right, the least of the low tap
    raw, want = synth(levels)
    code, figs, out, err = _main(_folder(tmp_path, raw))
    assert code == 0, err
    assert int(figs["errors"]) == 2
    assert float(figs["worst_low_mv"]) == pytest.approx(125.1, abs=0.01)
    assert float(figs["worst_mid_mv"]) == pytest.approx(124.9, abs=0.01)
    assert float(figs["worst_top_mv"]) == pytest.approx(-300.0, abs=0.01)
    assert float(figs["power_mw"]) == pytest.approx(want["power_mw"], rel=1e-6)
    # the VCE meter over the netlist's three npn13G2: cq - eq = 1.3 V, the largest
    assert float(figs["vce_max_v"]) == pytest.approx(1.3, abs=1e-9)
    assert "wrong: mid tap, sample 6" in err and "wrong: top tap, sample 2" in err


def test_power_against_a_hand_figure(tmp_path):
    # 1.5 mA on 2.5 V is 3.75 mW; the square wave averages to zero over the whole cycles
    raw, _ = synth(power_ma=1.5)
    plots = vce.parse_raw(raw)
    wave = d.Wave(d.plots_of(plots)[1])
    assert d.power_w(wave) * 1e3 == pytest.approx(3.75, rel=1e-6)
    # a current outside the window changes nothing; inside, it counts
    t0, t1 = (x * 1e-12 for x in d.power_window_ps())
    wave.v["i(vvdd1)"] = wave.v["i(vvdd1)"] - 1e-3 * (wave.t < t0 - 1e-12)
    assert d.power_w(wave) * 1e3 == pytest.approx(3.75, rel=1e-6)
    wave.v["i(vvdd1)"] = wave.v["i(vvdd1)"] - 1e-3
    assert d.power_w(wave) * 1e3 == pytest.approx(6.25, rel=1e-6)


@pytest.mark.parametrize("fault", ["missing", "empty", "garbled", "truncated"])
def test_a_missing_or_garbled_raw_fails(tmp_path, fault):
    raw, _ = synth()
    folder = _folder(tmp_path, raw)
    if fault == "missing":
        (folder / "decide.raw").unlink()
    elif fault == "empty":
        (folder / "decide.raw").write_bytes(b"")
    elif fault == "garbled":
        (folder / "decide.raw").write_bytes(b"Title: x\nnot a raw file\n" + raw[:200])
    else:
        (folder / "decide.raw").write_bytes(raw[:-4000])
    code, figs, out, err = _main(folder)
    assert code == 1 and out == "" and err.startswith("decide: error:")


def test_a_missing_netlist_fails(tmp_path):
    raw, _ = synth()
    folder = _folder(tmp_path, raw)
    (folder / "run.sp").unlink()
    code, _, out, _ = _main(folder)
    assert code == 1 and out == ""


@pytest.mark.parametrize("drop", [("qp_mid",), ("vin_top",), ("i(vvdd1)",), ("cq",)])
def test_a_missing_node_fails(tmp_path, drop):
    raw, _ = synth(drop=drop)
    code, _, out, err = _main(_folder(tmp_path, raw))
    assert code == 1 and out == "" and "error" in err


def test_a_level_off_the_schedule_fails(tmp_path):
    # sample 10 of the top tap 0.1 mV off: the run is not the schedule
    raw, _ = synth(level_error=(("top", 10), 0.1e-3))
    code, _, out, err = _main(_folder(tmp_path, raw))
    assert code == 1 and out == "" and "sampling edge 10" in err


@pytest.mark.parametrize("shift", [d.PERIOD_PS / 2, 5.0])
def test_the_strobe_on_another_clock_edge_fails(tmp_path, shift):
    # a clock half a period late puts every strobe on a falling edge; 5 ps off its middle
    raw, _ = synth(clock_shift_ps=shift)
    code, _, out, err = _main(_folder(tmp_path, raw))
    assert code == 1 and out == "" and "clock" in err


@pytest.mark.parametrize("kw", [dict(noise_scale=0.5), dict(noise_scale=0.0),
                                dict(same_noise=True)])
def test_noise_off_its_sizing_or_not_independent_fails(tmp_path, kw):
    raw, _ = synth(**kw)
    code, _, out, err = _main(_folder(tmp_path, raw))
    assert code == 1 and out == "" and "noise" in err


# ---- read's copies: a run of the deck with the middle row and the lone slice alone

OTHER_ROWS = tuple(f"{n}_{c}" for c in ("lo", "top")
                   for n in ("vin", "vinn", "qp", "qn")) + ("xlo.vref3", "xtop.vref3")


def test_one_copy_reads_a_run_without_the_other_rows(tmp_path):
    levels = {c: [0.2] * d.count() for c in d.COPIES}
    levels["mid"][5] = 0.1249            # sample 6 of the middle tap: wrong
    raw, want = synth(levels, drop=OTHER_ROWS)
    folder = _folder(tmp_path, raw)
    figures, details = d.read(folder, POINT, copies=("mid",))
    assert set(figures) == {"errors", "worst_mid_mv", "power_mw", "vce_max_v"}
    assert figures["errors"] == 1
    assert figures["worst_mid_mv"] == pytest.approx(124.9, abs=0.01)
    assert figures["power_mw"] == pytest.approx(want["power_mw"], rel=1e-6)
    assert figures["vce_max_v"] == pytest.approx(1.3, abs=1e-9)
    assert set(details["ratios"]) == {"mid", d.LONE} and details["copies"] == ("mid",)
    assert {x.copy for x in details["decisions"]} == {"mid"}
    assert any(line.startswith("decide: mid tap: ") for line in d.report(details))
    # signoff's reading (every row) of the same run fails on the first missing row's node
    with pytest.raises(d.DecideError, match="xlo.vref3"):
        d.read(folder, POINT)
    code, _, out, err = _main(folder)
    assert code == 1 and out == "" and "xlo.vref3" in err


def test_copies_read_only_their_rows_and_all_three_are_the_default(tmp_path):
    levels = {c: [0.2] * d.count() for c in d.COPIES}
    levels["lo"][3] = 0.1249             # wrong, in a row not read below
    levels["top"][1] = -0.3              # wrong, in a row not read below
    levels["mid"][7] = 0.1251            # right, the least of the middle tap
    raw, _ = synth(levels)
    folder = _folder(tmp_path, raw)
    figures, _ = d.read(folder, POINT, copies=("mid",))
    assert figures["errors"] == 0 and figures["worst_mid_mv"] == pytest.approx(125.1, abs=0.01)
    figures, _ = d.read(folder, POINT, copies=("lo", "top"))
    assert figures["errors"] == 2 and set(figures) == {"errors", "worst_low_mv", "worst_top_mv",
                                                       "power_mw", "vce_max_v"}
    every, _ = d.read(folder, POINT)
    assert d.read(folder, POINT, copies=("top", "mid", "lo"))[0] == every
    assert every["errors"] == 2 and set(every) == set(d.FIGURES)


def test_a_read_copy_is_still_checked_against_the_schedule(tmp_path):
    # the checks that the whole reading makes hold for the copies read: a level off the schedule,
    # noise off its sizing
    raw, _ = synth(level_error=(("mid", 10), 0.1e-3), drop=OTHER_ROWS)
    with pytest.raises(d.DecideError, match="sampling edge 10"):
        d.read(_folder(tmp_path / "level", raw), POINT, copies=("mid",))
    raw, _ = synth(noise_scale=0.5, drop=OTHER_ROWS)
    with pytest.raises(d.DecideError, match="noise source of mid"):
        d.read(_folder(tmp_path / "noise", raw), POINT, copies=("mid",))


@pytest.mark.parametrize("copies", [(), ("mid", "mid"), (d.LONE,), ("mid", d.LONE), ("middle",),
                                    ("lo", "mid", "top", "mid")])
def test_copies_off_the_deck_s_rows_fail(tmp_path, copies):
    raw, _ = synth()
    with pytest.raises(ValueError, match="copies"):
        d.read(_folder(tmp_path, raw), POINT, copies=copies)


def test_noise_check_needs_two_sources_of_the_deck():
    raw, _ = synth()
    noise_plot, tran = d.plots_of(vce.parse_raw(raw))
    wave = d.Wave(tran)
    assert set(d.noise_check(wave, noise_plot, ("mid", d.LONE))[1]) == {"mid", d.LONE}
    for bad in (("mid",), ("mid", "nowhere")):
        with pytest.raises(ValueError, match="noise sources"):
            d.noise_check(wave, noise_plot, bad)


def test_identical_subcircuits_read_once_and_different_ones_fail(tmp_path):
    devs = vce.parse_netlist(NETLIST)
    assert sorted(p for p, _, _ in devs) == ["xa.xq1", "xb.xq1", "xrx"]
    bad = tmp_path / "run.sp"
    bad.write_text(NETLIST.read_text().replace("xq1 c1 vdd e1 0 npn13G2",
                                               "xq1 e1 vdd c1 0 npn13G2", 1))
    with pytest.raises(vce.VceError, match="different text"):
        vce.parse_netlist(bad)


# ---- the deck at tt, against the stand-in through the same pattern

def _standin_deck(point):
    """The stand-in at the slice's point (study/standin.py) with the deck's receiving stage,
    input line, clock, options and tran; no noise. It writes standin.raw."""
    tap = "{tap_mid}"
    body = standin.standin(point=point) + standin.receiver("m", point)
    timing = (f"{d.DELAY_PS:g}p {d.EDGE_PS:g}p {d.EDGE_PS:g}p {d.PERIOD_PS / 2 - d.EDGE_PS:g}p "
              f"{d.PERIOD_PS:g}p")
    return f"""decide test: the stand-in through the decide pattern, middle tap
{kitsim.header('tt')}.include {ROOT}/benches/lib/slice_levels.inc
.option gmin=1e-15 reltol=1e-4 method=gear itl4=100
{body}{standin.receiver_rail(point)}
{standin.nodesets(2.5, slice_point.tap(point, 'mid'), 'xs', point)}
vvdd vdd 0 dc {{vdd}}
xs vin vref ck ckb qp_m qn_m vdd 0 slice_standin
vvref vref 0 dc {tap}
vvin vin 0 {d.pwl_text('mid')}
vck ck 0 pulse({{ck_hi}} {{ck_lo}} {timing})
vckb ckb 0 pulse({{ck_lo}} {{ck_hi}} {timing})
.control
set num_threads=1
save qp_m qn_m ck ckb vin
tran 1p {d.stop_ps():g}p 0 4p
write standin.raw
.endc
.end
"""


def _rising_crossings_ps(t, x):
    """Times (ps) where x crosses zero upward, by linear interpolation."""
    i = np.nonzero((x[:-1] < 0) & (x[1:] >= 0))[0]
    return (t[i] - x[i] * (t[i + 1] - t[i]) / (x[i + 1] - x[i])) * 1e12


# The deck's lines that the variant with the middle row and the lone slice alone changes; every
# other line it drops belongs to the low or the top row (_one_tap_deck checks both).
ONE_TAP_EDITS = {
    "foreach r xlo xmid xtop": "foreach r xmid",
    "foreach x lo mid top one": "foreach x mid one",
    "save vdd vdd1 vrx ck ckb vin_lo vin_mid vin_top vinn_lo vinn_mid vinn_top vin1 vvdd1#branch":
        "save vdd vdd1 vrx ck ckb vin_mid vinn_mid vin1 vvdd1#branch",
}
# a name of the low or the top row (the input range's and the clock's low levels, vin_lo and
# ck_lo, are the levels' parameters, not the low row's)
ONE_TAP_DROPS = re.compile(r"\b(?!vin_lo\b|ck_lo\b)(x?lo|x?top|\w+_lo|\w+_top)\b")


def _one_tap_deck(folder):
    """benches/decide.sp without its low and top rows (their sections from '* ---- the low tap'
    and '* ---- the top tap' to the next section, their noise sources' alter lines, their nodes in
    the save lines), written into `folder`. The rows share only ideal sources (VDD, the clock,
    the receiving stages' rail), so the middle row and the lone slice are the same circuit as in
    the whole deck; the noise sizing (.noise of the lone slice) and the power stay."""
    lines = DECK.read_text().splitlines()
    out, skip, dropped = [lines[0] + " (test variant: middle row and lone slice)"], False, []
    for line in lines[1:]:
        if line.startswith("* ---- "):
            skip = line.startswith(("* ---- the low tap", "* ---- the top tap"))
        text = line.strip()
        if skip or text.startswith(("alter @vnz_lo[", "alter @vnz_top[")):
            dropped.append(line)
        elif text in ONE_TAP_EDITS:
            out.append(line.replace(text, ONE_TAP_EDITS[text]))
        else:
            out.append(line)
    cards = [ln for ln in dropped if ln.strip() and not ln.startswith("*")]
    assert len(cards) == 2 * 13 + 2 and all(ONE_TAP_DROPS.search(ln) for ln in cards), cards
    assert sum(ln.strip() in ONE_TAP_EDITS.values() for ln in out) == len(ONE_TAP_EDITS)
    path = Path(folder) / "decide_mid.sp"
    path.write_text("\n".join(out) + "\n")
    return path


def _row_cells():
    """The slice's primitive cells at the point (design/slice_cells.py), then the slice and row."""
    from design import slice_cells
    prims = sorted(set(slice_cells.cell_names(POINT).values()))
    return cells(*prims, "slice", "slice_row5")


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    """The deck's middle row and lone slice at tt (_one_tap_deck) and the stand-in, side by side
    (one ngspice thread each); the deck's run read for its middle row (read's copies)."""
    deck_dir = tmp_path_factory.mktemp("deck")
    sd = tmp_path_factory.mktemp("standin")
    variant = _one_tap_deck(tmp_path_factory.mktemp("variant"))
    with ThreadPoolExecutor(max_workers=2) as pool:
        jobs = [pool.submit(run, variant, deck_dir, _row_cells()),
                pool.submit(kitsim.run, _standin_deck(POINT), sd)]
        for job in jobs:
            job.result()
    figures, details = d.read(deck_dir, POINT, copies=("mid",))
    tran = [p for p in vce.read_raw(sd / "standin.raw") if p.name == "Transient Analysis"][0]
    return figures, details, tran


def test_deck_levels_agree_with_the_stand_in(runs):
    figures, details, tran = runs
    mine = [x for x in details["decisions"] if x.copy == "mid"]
    t = tran.vectors["time"]
    dq = tran.vectors["v(qp_m)"] - tran.vectors["v(qn_m)"]
    clock = tran.vectors["v(ck)"] - tran.vectors["v(ckb)"]
    # the stand-in's strobes: the middle of each CK rise of its own run (not the reader's
    # strobe_ps), the first (the operating point's sample) left out; its sampling edges: the
    # middle of each CK fall
    rises = _rising_crossings_ps(t, clock)
    falls = _rising_crossings_ps(t, -clock)
    assert len(rises) == len(falls) == len(mine) + 1 == d.count() + 1
    other = np.interp(rises[1:] * 1e-12, t, dq)
    levels = np.array([x.level_v for x in mine])
    signs = np.array([x.sample.expected for x in mine])
    # every decision of the row's middle slice has the stand-in's sign and the input's sign
    assert np.all(np.sign(other) == signs)
    assert np.all(levels > 0)
    # levels within tol: the stand-in is the slice's devices, alone (no averaging chain, no
    # neighbours) and without noise. In the run made when this test was written the row's
    # middle slice read 3.8 mV under the stand-in on average, 4.6 mV at most, against levels
    # of 162-187 mV; tol is about three times that. A strobe on the sampling edge read 12 mV
    # for the tests and one on the next sampling edge -130 mV, 150 mV and more away.
    tol = 0.015
    diff = np.abs(levels - other * signs)
    assert diff.max() < tol, f"largest difference {diff.max() * 1e3:.1f} mV"
    # the tolerance catches a strobe read on the sampling edge (there the outputs show the
    # latch still tracking: a test decision reads a few tens of mV) or half a period late on
    # the next sampling edge (the next sample's level: the other sign after most tests)
    tests = np.array([x.sample.kind == "test" for x in mine])
    other_next = np.array([x.sample.nxt == "other" for x in mine])
    for t_edge, which in ((falls[1:], tests), (falls[2:], other_next[:-1])):
        wrong = np.interp(t_edge * 1e-12, t, dq)[:len(which)] * signs[:len(which)]
        assert np.min(np.abs(levels[:len(which)] - wrong)[which]) > 4 * tol
    # and a swapped sign
    assert np.all(np.abs(levels + other * signs) > 4 * tol)


def test_deck_figures_at_tt(runs):
    figures, details, _ = runs
    assert set(figures) == {"errors", "worst_mid_mv", "power_mw", "vce_max_v"}
    assert 0 <= figures["errors"] <= d.count()
    assert 1.0 < figures["power_mw"] < 6.0
    assert 0.8 < figures["vce_max_v"] < 1.6
    # every npn13G2 of the run: the middle row's five slices, the lone one and two receiving pairs
    assert details["devices"] == 6 * _slice_npn() + 2 * 2
    assert set(details["ratios"]) == {"mid", d.LONE}
    assert all(d.NOISE_RMS_RANGE[0] <= r <= d.NOISE_RMS_RANGE[1]
               for r in details["ratios"].values())


def test_whole_deck_netlist_holds_every_npn(tmp_path):
    # the netlist of the whole deck as tests/benchrun.py writes it (not run): every npn13G2 of
    # 16 slices (three rows of five and the lone one) and 4 receiving pairs, as the reader counts
    # them in signoff's run
    (tmp_path / "run.sp").write_text(deck_text(DECK, _row_cells()))
    assert len(vce.parse_netlist(tmp_path / "run.sp")) == 16 * _slice_npn() + 4 * 2


def test_one_tap_deck_keeps_every_other_line(tmp_path):
    # the variant's lines are the deck's, less the low and top rows' and with ONE_TAP_EDITS
    deck = DECK.read_text().splitlines()
    mine = _one_tap_deck(tmp_path).read_text().splitlines()
    assert mine[0].startswith(deck[0])
    edited = set(ONE_TAP_EDITS.values())
    assert all(ln in deck or ln.strip() in edited for ln in mine[1:])
    assert not any(ONE_TAP_DROPS.search(ln) for ln in mine[1:]
                   if ln.strip() and not ln.startswith("*"))
    # the middle row, the lone slice, the noise sizing and the supply lines stay whole
    for head in ("vvin_mid ", "xmid ", "vnz_one ", "xone ", "vvdd1 ", "noise v(xone.op",
                 "alter @vnz_mid[", "alter @vnz_one[", "tran 1p "):
        assert [ln for ln in deck if ln.startswith(head)] == \
            [ln for ln in mine if ln.startswith(head)] != [], head
