"""Tests of study/review2/bisection_budget.py (review 2, case 3). Run: python3 -m pytest -q tests"""
import math
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "study", "review2"))
import bisection_budget as bb  # noqa: E402


@pytest.mark.parametrize("span, stop, steps", [
    (4.0, 0.05, 7),     # +-2 mV to 0.05 mV: log2(80) = 6.32
    (64.0, 0.05, 11),   # +-32 mV to 0.05 mV: log2(1280) = 10.32
    (4.0, 0.5, 3),      # exactly 8 = 2**3: must not round up to 4
    (64.0, 0.5, 7),     # exactly 128 = 2**7
    (4.0, 0.1, 6),      # +-0.05 mV read as the final bracket: one step fewer
])
def test_bisection_steps(span, stop, steps):
    assert bb.bisection_steps(span, stop) == steps


def test_bisection_steps_just_past_a_power_of_two():
    assert bb.bisection_steps(4.0, 0.4999) == 4
    assert bb.bisection_steps(4.0, 0.5001) == 3


def test_bisect_midpoint_agrees_with_step_count_and_error_bound():
    for trip in (-31.3, -0.6, 0.6, 1.234, 17.0):
        mid, steps = bb.bisect_midpoint(trip, -32.0, 32.0, 0.5)
        assert steps == bb.bisection_steps(64.0, 0.5)
        assert abs(mid - trip) <= 0.25 + 1e-12


def test_run_seconds_matches_the_claim():
    # 7 steps a trip, 2 trips, 0.5 ns a step, 5 s per ns = 35 s
    assert bb.run_seconds(7) == pytest.approx(35.0)
    assert bb.run_seconds(3) == pytest.approx(15.0)


def test_sigma_with_rounding_quadrature_both_orders():
    s = bb.sigma_with_rounding(1.6, 0.5)
    assert s == pytest.approx(math.sqrt(1.6 ** 2 + 0.25 / 12))
    assert bb.sigma_with_rounding(2.0, 0.5) > bb.sigma_with_rounding(1.6, 0.5)
    assert bb.sigma_with_rounding(1.6, 0.5, 2) < bb.sigma_with_rounding(1.6, 0.5, 1)


def test_mc_ratio_close_to_quadrature():
    ratio, _ = bb.mc_sigma_ratio(1.6, 0.5, repeats=400, seed=3)
    expected = bb.sigma_with_rounding(1.6, 0.5) / 1.6
    assert abs(ratio - expected) < 0.01


@pytest.mark.parametrize("args", [(0.0, 0.5), (4.0, 0.0), (-4.0, 0.5)])
def test_bad_input_fails(args):
    with pytest.raises(ValueError):
        bb.bisection_steps(*args)


def test_trip_outside_bracket_fails():
    with pytest.raises(ValueError):
        bb.bisect_midpoint(40.0, -32.0, 32.0, 0.5)


# ---- case 2's deck (study/review2/preamp_recovery_tt.sp): its levels come from the point

DECK = os.path.join(os.path.dirname(__file__), "..", "study", "review2", "preamp_recovery_tt.sp")
ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))


def _case_levels(tmp_path, deck_text):
    """{sel: (tap, v0, v1)} as ngspice evaluates the deck's case parameters, from the deck's own
    `.param` lines and the levels file (an op of ideal sources, no kit device)."""
    sys.path.insert(0, ROOT)
    from study import kitsim
    params = [ln for ln in deck_text.splitlines()
              if ln.startswith((".param sel", ".param tap", ".param v0", ".param v1"))]
    assert len(params) == 4, params
    text = "\n".join(["case levels of preamp_recovery_tt.sp", ".param vdd = 2.5",
                      ".include $ROOT/study/start_levels.inc", *params,
                      "vt t 0 {tap}", "va a 0 {v0}", "vb b 0 {v1}",
                      "rt t 0 1k", "ra a 0 1k", "rb b 0 1k", ".control",
                      "foreach k 1 2 3 4", "alterparam sel = $k", "reset", "op",
                      "let t = v(t)", "let a = v(a)", "let b = v(b)",
                      'echo "tap_$k = $&t"', 'echo "v0_$k = $&a"', 'echo "v1_$k = $&b"',
                      "end", ".endc", ".end", ""])
    figs, _ = kitsim.run(text, tmp_path)
    return {k: tuple(kitsim.figure(figs, f"{n}_{k}") for n in ("tap", "v0", "v1"))
            for k in (1, 2, 3, 4)}


def test_recovery_deck_takes_its_levels_from_the_point(tmp_path):
    """Case 2's four cases: mid_fall, low_fall (the lowest tap after full-scale high), mid_rise,
    top_rise (the top tap after full-scale low), each test level 2 mV on the other side of the
    tap from the full-scale sample; the levels are the point's, read through study/start_levels.inc."""
    sys.path.insert(0, ROOT)
    from measure import slice_point
    p = slice_point.load(slice_point.START)
    low, high = slice_point.full_scale(p)
    lo, mid, top = (slice_point.tap(p, w) for w in ("low", "mid", "top"))
    text = open(DECK).read()
    assert ".include ../start_levels.inc" in text
    got = _case_levels(tmp_path, text)
    want = {1: (mid, high, mid - 2e-3), 2: (lo, high, lo - 2e-3),
            3: (mid, low, mid + 2e-3), 4: (top, low, top + 2e-3)}
    for k, levels in want.items():
        assert got[k] == pytest.approx(levels, abs=1e-9), k
    assert got[2][0] == pytest.approx(1.432) and got[4][0] == pytest.approx(1.880)


def test_recovery_deck_levels_check_fails_on_a_swapped_tap(tmp_path):
    """The same reading of a deck with the low and top taps swapped: the check must see it."""
    text = open(DECK).read().replace("{sel == 2 ? tap_lo : (sel == 4 ? tap_top : tap_mid)}",
                                     "{sel == 2 ? tap_top : (sel == 4 ? tap_lo : tap_mid)}")
    got = _case_levels(tmp_path, text)
    assert got[2][0] == pytest.approx(1.880) and got[4][0] == pytest.approx(1.432)
