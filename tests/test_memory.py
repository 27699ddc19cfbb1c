"""Tests of study/memory.py: the memory study's decision reading, worst-case picks, records,
waveform reader, thermal hand check and one short ngspice run.

The ngspice test runs the stand-in of design/start_sizes.json at tt for 8 samples (about 3 s on
one core). The hand check reads the committed record study/memory/step.csv. A test that needs
ngspice or the kit fails when either is missing.
"""
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import slice_point  # noqa: E402
from study import memory as m  # noqa: E402

CASES = ROOT / "tests" / "cases" / "memory"
VALID = slice_point.load(slice_point.START)["receiver"]["valid_v"]


# ---- the decision's limit: sign and the receiver's valid level

@pytest.mark.parametrize("expected", [1, -1])
def test_valid_level_just_past_each_side(expected):
    assert VALID == pytest.approx(0.125)
    assert not m.is_correct(expected * 0.1249, expected, VALID)
    assert m.is_correct(expected * 0.1251, expected, VALID)


def test_wrong_sign_with_large_level_is_wrong():
    assert not m.is_correct(-0.3, 1, VALID)
    assert not m.is_correct(0.3, -1, VALID)
    with pytest.raises(ValueError):
        m.is_correct(0.3, 0, VALID)


def _wave(samples, dq, dop=0.0):
    """A synthetic run: QP - QN = dq[k - 1] around sample k's strobe, OP - ON = dop."""
    t_end = m.strobe_ps(len(samples)) + 50
    t = np.arange(0.0, t_end, 1.0)
    q = np.zeros_like(t)
    for k, v in enumerate(dq, start=1):
        q[np.abs(t - m.strobe_ps(k)) <= 20] = v
    return {"time": t * 1e-12, "qp_m": 1.5 + q / 2, "qn_m": 1.5 - q / 2,
            "xs.op": np.full_like(t, 2.4 + dop / 2), "xs.on": np.full_like(t, 2.4 - dop / 2),
            "xs.lp": np.full_like(t, 2.3 + dop), "xs.ln": np.full_like(t, 2.3 - dop)}


def test_decisions_read_at_the_strobe_with_sign_and_level():
    p = dict(slice_point.load(slice_point.START), tap=1.656)
    samples = [s + ("hi",) for s in m.pattern("hi", 2, p)]   # fs, tap-2mV, fs, tap-0.5mV
    # the tests expect -1: -0.1251 right, -0.1249 wrong; the full-scale samples expect +1
    dec = m.decisions(_wave(samples, [0.3, -0.1251, 0.3, -0.1249], dop=0.001), samples, VALID)
    assert [d["correct"] for d in dec] == [True, True, True, False]
    assert dec[1]["level_v"] == pytest.approx(0.1251)
    assert dec[3]["level_v"] == pytest.approx(0.1249)
    # OP - ON and LP - LN at the sampling instant, times the expected sign (mV)
    assert dec[0]["op_mv"] == pytest.approx(1.0) and dec[1]["op_mv"] == pytest.approx(-1.0)
    assert dec[1]["lat_mv"] == pytest.approx(-2.0)
    # the first test is followed by full scale of the other sign; the last by nothing
    assert [d["junction"] for d in dec] == [False, False, False, False]
    # a wrong sign reads as a negative level
    dec = m.decisions(_wave(samples, [0.3, 0.3, 0.3, -0.3]), samples, VALID)
    assert dec[1]["level_v"] == pytest.approx(-0.3) and not dec[1]["correct"]


def test_junction_is_a_test_followed_by_its_own_sign():
    p = dict(slice_point.load(slice_point.START), tap=1.656)
    samples = [s + ("hi",) for s in m.pattern("hi", 2, p)]
    samples += [s + ("lo",) for s in m.pattern("lo", 2, p)]
    dec = m.decisions(_wave(samples, [0.3, -0.3, 0.3, -0.3, -0.3, 0.3, -0.3, 0.3]), samples,
                      VALID)
    # only the last test of block hi (tap - 0.5 mV, then full scale low) is a junction
    assert [d["k"] for d in dec if d["junction"]] == [4]
    assert m.worst_tests(dec, "hi", junction=True)[4] == 1
    assert m.worst_tests(dec, "hi", 2.0)[4] == 1
    assert m.worst_tests(dec, "lo", 0.5)[4] == 1 and m.worst_tests(dec, "lo", 2.0)[4] == 1
    for order, d, junction in (("hi", 0.5, False), ("lo", None, True)):
        with pytest.raises(RuntimeError):
            m.worst_tests(dec, order, d, junction)


def test_pattern_and_its_timing():
    p = dict(slice_point.load(slice_point.START), tap=1.656)
    low, high = slice_point.full_scale(p)
    hi = m.pattern("hi", 4, p)
    assert [s[0] for s in hi[::2]] == [high] * 4
    assert [round(s[0], 6) for s in hi[1::2]] == [1.654, 1.6555, 1.654, 1.6555]
    assert all(s[3] == -1 for s in hi[1::2]) and all(s[3] == 1 for s in hi[::2])
    lo = m.pattern("lo", 2, p)
    assert [round(s[0], 6) for s in lo] == [low, 1.658, low, 1.6565]
    # each level ramps from the end of the previous sampling edge; the strobe is 125 ps on
    pts = m.pwl([1.9, 1.6], 1.656)
    assert pts[1] == (m._sample_ps(0) + m.EDGE_PS / 2, 1.656)
    assert pts[2] == (m._sample_ps(0) + 1.5 * m.EDGE_PS, 1.9)
    assert m.strobe_ps(3) - m._sample_ps(3) == 125.0
    with pytest.raises(ValueError):
        m.pattern("up", 2, p)
    with pytest.raises(ValueError):
        m.pattern("hi", 3, p)


def test_phase_names():
    assert m.phase(0) == "op"
    assert m.phase(m._sample_ps(0)) == "edge 0"
    assert m.phase(m._sample_ps(2) + 50) == "hold 2"
    assert m.phase(m.strobe_ps(2)) == "rise 2"
    assert m.phase(m.strobe_ps(2) + 30) == "track 3"


# ---- worst picks, unequal values in both orders

@pytest.mark.parametrize("hi,lo,want", [(0.20, 0.25, "hi"), (0.25, 0.20, "lo")])
def test_case_worst_picks_the_lesser_block(hi, lo, want):
    row = dict(lvl_hi_2=hi, lvl_lo_2=lo, lvl_hi_05=lo, lvl_lo_05=hi,
               wrong_hi_2=0, wrong_lo_2=1, wrong_hi_05=2, wrong_lo_05=0)
    w = m.case_worst(row)
    assert w[2.0][:2] == (0.20, want)
    assert w[0.5][:2] == (0.20, "lo" if want == "hi" else "hi")
    assert w[2.0][2] == 1 and w[0.5][2] == 2


def test_point_worst_over_taps_from_the_record():
    rows, notes = m.read_records(CASES / "pattern_small.csv", m.PATTERN_FIELDS)
    assert notes[0].startswith("# test input")
    key, level, block, wrong = m.point_worst(rows, "sizes", 2.0)
    assert (key, level, block, wrong) == (("tt", "low"), 0.24, "lo", 0)
    key, level, block, wrong = m.point_worst(rows, "sizes", 0.5)
    assert (key, level, block, wrong) == (("tt", "top"), 0.1249, "lo", 3)
    # the same rows in the other order pick the same cases
    rev = list(reversed(rows))
    assert m.point_worst(rev, "sizes", 2.0)[0] == ("tt", "low")
    assert m.point_worst(rev, "sizes", 0.5)[0] == ("tt", "top")
    with pytest.raises(RuntimeError):
        m.point_worst(rows, "p3322", 2.0)


@pytest.mark.parametrize("hi,lo,want", [(1.2, 0.9, "hi"), (0.9, 1.2, "lo")])
def test_thermal_tail_takes_the_larger_sign(hi, lo, want):
    assert m.case_tail({"tail_hi_mv": hi, "tail_lo_mv": lo}) == (want, 1.2)


@pytest.mark.parametrize("order", [0, 1])
def test_vce_max_picks_the_larger_device_in_either_order(order):
    t = np.array([0.0, 1e-12, 2e-12])
    wave = {"time": t, "a": np.array([1.0, 1.3, 1.0]), "b": np.array([1.0, 1.1, 1.25]),
            "e": np.zeros(3)}
    devs = [("xa", "a", "0"), ("xb", "b", "e")]
    if order:
        devs.reverse()
    assert m.vce_max(wave, devs) == ("xa", 1.3, pytest.approx(1.0))
    with pytest.raises(RuntimeError):
        m.vce_max(wave, [])


def test_worst_and_largest_fail_on_empty_or_nonfinite():
    for f in (m.worst_of, m.largest_of):
        with pytest.raises(ValueError):
            f({})
        with pytest.raises(ValueError):
            f({"a": math.nan})


def test_same_verdicts():
    def row(n, w2, w05):
        return dict(n_2=n, n_05=n - 2, lvl_hi_2=0.2, lvl_lo_2=0.2, lvl_hi_05=0.2, lvl_lo_05=0.2,
                    wrong_hi_2=w2, wrong_lo_2=0, wrong_hi_05=w05, wrong_lo_05=0)
    assert m.same_verdicts(row(18, 0, 0), row(50, 0, 0))
    assert not m.same_verdicts(row(18, 0, 0), row(50, 0, 1))
    assert m.same_verdicts(row(18, 0, 16), row(50, 0, 48))
    assert not m.same_verdicts(row(18, 0, 16), row(50, 0, 47))


# ---- records and waveforms: missing or garbled input fails

@pytest.mark.parametrize("name", ["pattern_garbled.csv", "pattern_no_header.csv",
                                  "pattern_unknown_point.csv", "pattern_short_row.csv",
                                  "no_such_file.csv"])
def test_bad_records_fail(name):
    with pytest.raises((RuntimeError, FileNotFoundError)):
        m.read_records(CASES / name, m.PATTERN_FIELDS)


@pytest.mark.parametrize("name", ["wave_garbled.dat", "wave_missing_column.dat",
                                  "wave_short_row.dat", "wave_time_back.dat", "no_such.dat"])
def test_bad_waves_fail(name):
    with pytest.raises(RuntimeError):
        m.read_wave(CASES / name, ["qp_m", "qn_m"])


def test_good_wave_and_reading_just_past_its_end():
    w = m.read_wave(CASES / "wave_good.dat", ["qp_m", "qn_m"])
    assert m.at(w, "qp_m", 2.0) == pytest.approx(1.7)
    assert m.at(w, "qp_m", 0.5) == pytest.approx(1.55)
    with pytest.raises(RuntimeError):
        m.at(w, "qp_m", 2.01)


def test_gain_with_the_wrong_sense_fails():
    t = np.array([0.0, m.GAIN_PS - 10, m.GAIN_PS + m.GAIN_READ_PS]) * 1e-12
    wave = {"time": t}
    for c in ("s_hi", "s_lo"):
        for a, b, sign in (("op", "on", -1), ("lp", "ln", 1)):
            wave[f"x{c}.{a}"] = np.array([2.4, 2.4, 2.4 + sign * 1.5e-3])
            wave[f"x{c}.{b}"] = np.full(3, 2.4)
    with pytest.raises(RuntimeError, match="sense"):
        m.step_gain(wave)


def test_selft_off_touches_every_npn_and_fails_without_one():
    text = m.standin.standin() + m.standin.receiver("m")
    off = m._selft_off(text)
    assert off.count("selft=0") == text.count(m.standin.NPN) > 10
    with pytest.raises(RuntimeError):
        m._selft_off("* no transistor here\n")


def test_report_builds_from_the_records():
    text = m.report()
    assert text.startswith("# Memory after a full-scale sample")
    assert "thermal_tail" in text and "Largest VCE" in text


# ---- the thermal figure against a hand calculation (the committed record)

def test_card_rth_is_the_cards_expression():
    # 3.26e3 * (4 / Nx) ** 0.9: 11.35 kK/W at Nx = 1 (architecture 3.1.1), halved near Nx = 2.16
    assert m.card_rth(1) == pytest.approx(3.26e3 * 4 ** 0.9, rel=1e-9)
    assert m.card_rth(4) == pytest.approx(3.26e3, rel=1e-9)


def test_hand_tail_limits():
    assert m.hand_tail_mv(1e-4, 0.5, -1.0, 1e4) == pytest.approx(0.5)
    with pytest.raises(ValueError):
        m.hand_tail_mv(1e-4, 0.5, 0.01, 1e4)       # dVBE/dT must fall with temperature
    with pytest.raises(ValueError):
        m.hand_tail_mv(0.0, 0.5, -1.0, 1e4)


@pytest.mark.parametrize("sign", m.SIGNS)
def test_thermal_tail_against_the_hand_calculation(sign):
    rows, _ = m.read_records(m.STEP_CSV, m.STEP_FIELDS)
    name, corner, tap = m.HAND_CASE
    on = m.cases(rows, name, 1)[(corner, tap)]
    off = m.cases(rows, name, 0)[(corner, tap)]
    rth = m.card_rth(1)
    # the model's own temperature node agrees with rth x Ic x VCE of the heated unit
    assert on[f"tnode_{sign}_k"] == pytest.approx(rth * on[f"ic_{sign}_a"] * on[f"vce_{sign}_v"],
                                                  rel=0.1)
    h = m.thermal_check(on, off, sign, rth)
    # a factor of 2 either way (or a swapped sign) fails this bound
    assert 0.75 < h["ratio"] < 1.33, h
    assert 0.75 < h["tail_pre"] / h["hand"] < 1.33, h
    # without self-heating the dwell adds little at this case (0.08 mV of 0.68 in the record:
    # the input device's slow electrical recovery); a swapped split would fail this
    assert abs(off[f"tail_pre_{sign}_mv"]) < 0.2 * h["hand"]
    with pytest.raises(ValueError):
        m.thermal_check(on, on, sign, rth)


# ---- one short ngspice run: the pattern deck end to end

def test_short_pattern_run(tmp_path):
    text, samples = m.pattern_deck("sizes", "tt", "mid", n_tests=2)
    figures, wave, devs = m.run_deck(text, tmp_path, m.PATTERN_EXTRA)
    dec = m.decisions(wave, samples, VALID)
    assert len(dec) == 9 and [d["k"] for d in dec if d["junction"]] == [4, 8]
    # every full-scale decision right and near the latch's full swing
    assert all(d["correct"] for d in dec if d["kind"] == "fs")
    assert all(0.2 < d["level_v"] < 0.4 for d in dec if d["kind"] == "fs")
    # the input is at the pattern's level through each sampling edge
    for k, s in enumerate(samples, start=1):
        for dt in (-m.EDGE_PS / 2, m.EDGE_PS / 2 - 0.1):
            assert m.at(wave, "vin", m._sample_ps(k) + dt) == pytest.approx(s[0], abs=1e-6)
    # every npn13G2 of the deck is read, the receiving pair included
    paths = {p for p, _, _ in devs}
    assert {"xrxa_m", "xrxb_m", "xs.xcbn.xq1", "xs.xclk.xqb1"} <= paths
    path, v, t = m.vce_max(wave, devs)
    assert 0.8 < v < 1.6


def test_committed_decks_are_what_the_module_writes():
    for fname, text in m.deck_texts().items():
        path = m.DATA / fname
        assert path.is_file(), f"{path} is missing: run python3 study/memory.py --record"
        assert path.read_text() == text, f"{path} differs from what study/memory.py writes"


def test_preamp_memory_refers_the_output_to_the_input():
    case = dict(point="sizes", corner="tt", tap="mid", selft=1)
    prow = dict(case, op_hi_2=4.0, op_lo_05=-1.0, lat_hi_2=10.0)
    srow = dict(case, gain_pre=2.5, gain_lat=20.0)
    assert m.preamp_memory_mv(prow, srow, "hi", 2.0) == pytest.approx(0.4)
    assert m.preamp_memory_mv(prow, srow, "lo", 0.5) == pytest.approx(0.9)
    assert m.preamp_memory_mv(prow, srow, "hi", 2.0, "lat") == pytest.approx(1.5)
    with pytest.raises(ValueError):
        m.preamp_memory_mv(prow, dict(srow, tap="low"), "hi", 2.0)


def test_retry_only_on_a_convergence_failure():
    seen = []

    def run(t):
        seen.append(t)
        if t == 1:
            raise RuntimeError("ngspice failed: doAnalyses: TRAN:  Timestep too small")
        return t * 10

    assert m._retrying(lambda t: t, run, (1, 2)) == (20, 2) and seen == [1, 2]
    with pytest.raises(RuntimeError, match="too small"):
        m._retrying(lambda t: t, run, (1,))

    def broken(t):
        raise RuntimeError("ngspice failed: Error: unknown subckt")

    with pytest.raises(RuntimeError, match="unknown"):
        m._retrying(lambda t: t, broken, (1, 2))


def test_ngspice_error_fails(tmp_path):
    # two sources forcing one node to different levels: ngspice cannot solve the operating
    # point, and the run must fail, not return figures
    text = ("memory test: a deck ngspice cannot solve\n" + m.kitsim.header("tt")
            + f"xq c b 0 0 {m.standin.NPN}\nvc c 0 dc 1\nvb b 0 dc 0.8\nvb2 b 0 dc 0.9\n"
            ".control\nset num_threads=1\nop\nwrdata wave.dat @VECTORS@\n.endc\n.end\n")
    with pytest.raises(RuntimeError, match="ngspice failed"):
        m.run_deck(text, tmp_path, [])


def test_neutral_pattern_puts_the_tap_after_each_test():
    p = dict(slice_point.load(slice_point.START), tap=1.656)
    blk = m.pattern("hi", 2, p, neutral=True)
    assert [s[1] for s in blk] == ["fs", "test", "tap"] * 2
    assert all(s[0] == 1.656 and s[3] == 0 for s in blk if s[1] == "tap")
    samples = [s + ("hi",) for s in blk]
    dec = m.decisions(_wave(samples, [0.3, -0.3, 0.0, 0.3, -0.3, 0.0]), samples, VALID)
    # the tap samples are not decisions, and no test is a junction
    assert [d["k"] for d in dec] == [1, 2, 4, 5]
    assert not any(d["junction"] for d in dec)


def test_junction_may_be_missing_only_in_a_neutral_row():
    rows, _ = m.read_records(CASES / "pattern_jn_none_neutral.csv", m.PATTERN_FIELDS)
    assert math.isnan(rows[0]["jn_hi"])
    with pytest.raises(RuntimeError, match="garbled"):
        m.read_records(CASES / "pattern_jn_none_short.csv", m.PATTERN_FIELDS)
