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
