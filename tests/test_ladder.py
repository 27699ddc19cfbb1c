"""Tests of study/ladder.py: the ladder tap's resistance, the segment choice from the bank's kick,
the feedthrough and the ladder's current, and its records.

No test here runs ngspice (the decks are study/kickback.py's, run by tests/test_kickback.py); the
module's number functions on made-up figures, its committed records and its report section.
"""
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import slice_point  # noqa: E402
from study import kickback, ladder  # noqa: E402

CASES = ROOT / "tests" / "cases" / "ladder"
CORNERS = ("tt", "slow_hot", "fast_cold")


# ---- the ladder

def _nodal_thevenin(r_seg, a, n):
    """Resistance at tap a of n segments between two grounded ideal sources, by a nodal solve."""
    g = np.zeros((n - 1, n - 1))
    for k in range(n):            # segment k joins node k and node k + 1 (0 and n are sources)
        for i in (k - 1, k):
            if 0 <= i < n - 1:
                g[i, i] += 1 / r_seg
        if 1 <= k <= n - 2:
            g[k - 1, k] -= 1 / r_seg
            g[k, k - 1] -= 1 / r_seg
    i = np.zeros(n - 1)
    i[a - 1] = 1.0
    return np.linalg.solve(g, i)[a - 1]


@pytest.mark.parametrize("a, n", [(1, 2), (10, 20), (3, 20), (8, 16), (1, 5)])
def test_thevenin_against_a_nodal_solve(a, n):
    assert ladder.thevenin(50.0, a, n) == pytest.approx(_nodal_thevenin(50.0, a, n), rel=1e-9)


def test_thevenin_closed_forms_and_limits():
    assert ladder.thevenin(100.0, 1, 2) == 50.0          # two segments in parallel
    assert ladder.middle_tap(2) == (10, 20)               # 16 signal segments at the point
    assert ladder.thevenin(1.0, *ladder.middle_tap(2)) == 5.0
    for a in (0, 20):
        with pytest.raises(ValueError):
            ladder.thevenin(1.0, a, 20)
    with pytest.raises(ValueError):
        ladder.thevenin(-1.0, 10, 20)
    with pytest.raises(ValueError):
        ladder.middle_tap(-1)


def test_ladder_cost_from_the_point():
    # the point's range (512 mV) over 16 segments of 2 ohm: 16 mA; all 20 segments (40 ohm,
    # 0.64 V) carry it: 10.24 mW
    lo, hi = slice_point.full_scale(slice_point.load(slice_point.START))
    current, power = ladder.ladder_cost(2.0, n_dummy=2)
    assert current == pytest.approx((hi - lo) / 32 * 1e3)
    assert power == pytest.approx((current * 1e-3) ** 2 * 40 * 1e3)
    with pytest.raises(ValueError):
        ladder.ladder_cost(0.0)


def test_common_kick_factor_is_n_over_2():
    # sum_j min(a, j) (n - max(a, j)) over the n - 1 interior taps, at a = n / 2, is n a^2 / 2;
    # divided by a (n - a) = a^2: n / 2
    assert ladder.common_kick_factor(2) == pytest.approx(10.0)
    assert ladder.common_kick_factor(0) == pytest.approx(8.0)


# ---- the largest R and the segment choice

def test_largest_r_interpolates_log_log():
    pts = [(1, 0.1), (2, 0.2), (4, 0.4), (8, 0.8), (16, 1.6)]
    assert ladder.largest_r(pts, 0.5) == pytest.approx(5.0)
    assert ladder.largest_r(list(reversed(pts)), 0.5) == pytest.approx(5.0)


def test_interp_at():
    pts = [(1, 0.1), (2, 0.2), (4, 0.4)]
    assert ladder.interp_at(pts, 3.0) == pytest.approx(0.3)
    assert ladder.interp_at(list(reversed(pts)), 2) == 0.2
    for r in (0.5, 5.0):
        with pytest.raises(ValueError):
            ladder.interp_at(pts, r)


def test_largest_r_limits():
    with pytest.raises(RuntimeError, match="downward"):
        ladder.largest_r([(1, 0.6), (2, 0.7)], 0.5)
    assert ladder.largest_r([(1, 0.1), (2, 0.2)], 0.5) == math.inf
    for bad in ([(1, 0.1)], [(1, 0.1), (1, 0.2)], [(0, 0.1), (1, 0.2)],
                [(1, float("nan")), (2, 0.2)], [(1, -0.1), (2, 0.2)]):
        with pytest.raises(ValueError):
            ladder.largest_r(bad, 0.5)


def _rows(feed_per_ohm, r_taps=(4, 8, 16, 32, 64, 128, 256)):
    """Lone-slice rows whose feedthrough rises in proportion to R_tap, per corner."""
    return [dict(corner=c, r_tap=float(r), feedthrough_mv=feed_per_ohm[c] * r, kick_mv=0.0)
            for c in CORNERS for r in r_taps]


def _bank(per_ohm, down=None):
    """Bank rows: {corner: up mV/ohm} at VIN khi, the down peaks a third of it (or `down`)."""
    return [dict(corner=c, vin="khi", bank_up=v, bank_down=-(v / 3 if down is None else down[c]))
            for c, v in per_ohm.items()]


def _same(v):
    return {c: v for c in CORNERS}


@pytest.mark.parametrize("bank_per_ohm, expect", [(0.05, 10.0), (0.05 * (1 + 1e-6), None)])
def test_choice_at_and_just_past_the_bank_kick_limit(bank_per_ohm, expect):
    pick = ladder.choose(_rows(_same(1e-5)), _bank(_same(bank_per_ohm)))
    assert pick["binding"][1] == "bank kick"
    if expect is not None:
        assert pick["r_seg"] == pytest.approx(expect, rel=1e-12)   # 0.5 mV at 10 ohm exactly
    else:
        assert pick["r_seg"] < 10.0                                   # just past: below 10
    assert pick["current_ma"] == pytest.approx(ladder.ladder_cost(pick["r_seg"])[0])


@pytest.mark.parametrize("feed_at_64, expect", [(0.5, 64.0 / 5), (0.5 * (1 + 1e-6), None)])
def test_choice_at_and_just_past_the_feedthrough_limit(feed_at_64, expect):
    pick = ladder.choose(_rows(_same(feed_at_64 / 64)), _bank(_same(1e-5)))
    assert pick["binding"][1] == "feedthrough"
    if expect is not None:
        assert pick["r_seg"] == pytest.approx(expect)      # R_tap 64 over the middle tap's 5
    else:
        assert 32.0 / 5 < pick["r_seg"] < 64.0 / 5


@pytest.mark.parametrize("order", [CORNERS, tuple(reversed(CORNERS))])
def test_choice_takes_the_worst_bank_row_and_sense_in_either_order(order):
    per = {"tt": 0.02, "slow_hot": 0.05, "fast_cold": 0.03}       # slow_hot binds: 10 ohm
    rows = [r for c in order for r in _rows(_same(1e-5)) if r["corner"] == c]
    bank = [r for c in order for r in _bank(per) if r["corner"] == c]
    pick = ladder.choose(rows, bank, corners=order)
    assert pick["bank_at"] == ("slow_hot", "khi", "up") and pick["r_seg"] == pytest.approx(10.0)
    # a down peak larger than every up peak moves the binding row and names its sense
    down = {"tt": 0.0625, "slow_hot": 0.01, "fast_cold": 0.01}
    pick = ladder.choose(rows, _bank(per, down), corners=order)
    assert pick["bank_at"] == ("tt", "khi", "down") and pick["r_seg"] == pytest.approx(8.0)


def test_choice_takes_the_worst_feedthrough_corner_in_either_order():
    feed = {"tt": 0.001, "slow_hot": 0.002, "fast_cold": 0.004}   # fast_cold: R_tap 125 ohm
    for order in (CORNERS, tuple(reversed(CORNERS))):
        pick = ladder.choose(_rows(feed), _bank(_same(1e-5)), corners=order)
        assert pick["binding"] == ("fast_cold", "feedthrough")
        assert pick["r_seg"] == pytest.approx(125.0 / 5)


def test_choice_fails_on_a_missing_corner_or_no_bound():
    rows = [r for r in _rows(_same(0.001)) if r["corner"] != "fast_cold"]
    with pytest.raises(ValueError, match="fast_cold"):
        ladder.choose(rows, _bank(_same(0.01)))
    with pytest.raises(ValueError, match="no bank row"):
        ladder.choose(_rows(_same(0.001)), _bank({"tt": 0.01}))
    with pytest.raises(ValueError, match="no bank rows"):
        ladder.choose(_rows(_same(0.001)), [])
    with pytest.raises(RuntimeError, match="zero"):
        ladder.choose(_rows(_same(0.001)), _bank(_same(0.0), _same(0.0)))
    with pytest.raises(RuntimeError, match="garbled"):                  # up below down
        ladder.choose(_rows(_same(0.001)), [dict(corner=c, vin="khi", bank_up=-0.1,
                                                 bank_down=0.1) for c in CORNERS])


def test_static_bow():
    # one slice at the middle tap drawing 1 uA: the tap falls by R(a, a) = 5 R_seg x 1 uA
    rows = [dict(corner="tt", vin="khi", tap=10.0, i_dc_ua=1.0)]
    assert ladder.static_bow_mv(rows, 2.0, "tt", "khi") == pytest.approx(-0.01)
    with pytest.raises(ValueError):
        ladder.static_bow_mv(rows, 2.0, "tt", "flo")


# ---- records

def test_records_missing_or_garbled_fail():
    rows, notes = ladder.read_table(CASES / "table_small.csv")
    assert len(rows) == 2 and rows[1]["kick_mv"] == 0.16 and rows[1]["kick_sense"] == "up"
    with pytest.raises(FileNotFoundError):
        ladder.read_table(CASES / "no_such_file.csv")
    with pytest.raises(RuntimeError, match="not a number"):
        ladder.read_table(CASES / "table_garbled.csv")
    with pytest.raises(RuntimeError, match="not a ladder table"):
        ladder.read_table(CASES / "table_no_header.csv")
    brows, _ = ladder.read_bank(CASES / "bank_small.csv")
    assert brows[0]["bank_up"] == 0.05 and brows[0]["vin"] == "khi"
    with pytest.raises(RuntimeError, match="fields"):
        ladder.read_bank(CASES / "bank_short_row.csv")


def test_committed_records_read_and_choose():
    rows, notes = ladder.read_table()
    assert notes[0].startswith("# made by: python3 study/ladder.py --record")
    assert {r["corner"] for r in rows} == set(CORNERS)
    assert {int(r["n_stage"]) for r in rows} == {kickback.standin.sizes()["n_stage"]}
    brows, _ = ladder.read_bank()
    assert {(r["corner"], r["vin"]) for r in brows} == {(c, v) for c in CORNERS
                                                         for v in ladder.BANK_VIN}
    text = ladder.report_section()
    assert text.startswith("## Ladder segment resistance") and "**R_seg = " in text
    # the bank's middle tap kicks more than the middle slice alone (every slice on one edge)
    for r in brows:
        assert (kickback.peak(r["bank_up"], r["bank_down"])[1]
                > kickback.peak(r["lone_up"], r["lone_down"])[1])
