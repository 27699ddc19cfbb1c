"""Tests of study/slice_track.py: the slice stand-in's track-mode trips.

The ngspice tests run study/standin.py's stand-in at the starting point (design/start_sizes.json) at tt
(about 2 s a run on one core, seven runs): the trip without mismatch, a known offset of each sign
in series with VIN, a seed twice and a second seed, a sweep too small to hold the crossing. The
rest are the module's number functions and the deck's text. A test that needs ngspice or the kit
fails when either is missing.
"""
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import slice_point  # noqa: E402
from study import slice_track as st  # noqa: E402
from study import standin  # noqa: E402

CASES = ROOT / "tests" / "cases" / "slice_track"


@pytest.fixture(scope="module")
def nominal(tmp_path_factory):
    folder = tmp_path_factory.mktemp("nominal")
    return dict(st.trip_one("tt", None, folder), folder=folder)


# ---- ngspice on the stand-in

def test_trip_without_mismatch_is_near_zero(nominal):
    # The stand-in is symmetric, so both trips are zero but for the solver's residue: reltol
    # 1e-4 and vntol 1 uV on nodes near 2.4 V, divided by the preamp's gain of about 2.9,
    # leave well under 0.001 mV (2e-5 and 5e-5 mV in the trial run).
    assert abs(nominal["trip_pre_mv"]) < 1e-3
    assert abs(nominal["trip_lat_mv"]) < 1e-3
    assert nominal["interp_mv"] < 1e-3
    # the largest VCE in track mode: the clock pair's off side (1.09 V in the lead's .op at tt);
    # under the 1.5 V limit and above the input pair's VDD - tap
    assert nominal["vce_device"] == "clk_b"
    assert 0.9 < nominal["vce_max_v"] < 1.5


def test_nominal_sweep_reads_the_stage_and_the_middle_tap(nominal):
    # the sweep file holds the stage's emitters, and the input pair's VCE at the trip is about
    # VDD - tap less the stage's extra VBE (half the preamp's units: n VT ln 2), 0.82 V at tt
    sweep = st.read_sweep(nominal["folder"] / "tt_nominal" / "sweep.dat")
    i = min(range(len(sweep["x"])), key=lambda k: abs(sweep["x"][k]))
    vce_in = sweep["cn"][i] - sweep["ep"][i]
    tap = slice_point.tap(slice_point.load(slice_point.START), "mid")
    assert tap == pytest.approx(1.656)
    assert vce_in == pytest.approx(2.5 - tap - 1.018 * 0.02587 * math.log(2), abs=0.03)


@pytest.mark.parametrize("vos", [0.6, -0.6])
def test_known_offset_moves_both_trips(nominal, tmp_path, vos):
    moved = st.trip_one("tt", None, tmp_path, vos_mv=vos)
    for kind in ("pre", "lat"):
        shift = moved[f"trip_{kind}_mv"] - nominal[f"trip_{kind}_mv"]
        assert abs(shift - vos) <= 0.05, (kind, shift)


def test_seed_repeats_and_two_seeds_differ(tmp_path):
    a = st.trip_one("tt", 1, tmp_path / "a")
    b = st.trip_one("tt", 1, tmp_path / "b")
    c = st.trip_one("tt", 2, tmp_path / "c")
    assert a["trip_pre_mv"] == b["trip_pre_mv"] and a["trip_lat_mv"] == b["trip_lat_mv"]
    assert abs(a["trip_pre_mv"] - c["trip_pre_mv"]) > 0.01
    assert abs(a["trip_pre_mv"]) > 0.01        # a mismatch sample is drawn at all
    st.check_samples([a, c])
    with pytest.raises(RuntimeError, match="same trip"):
        st.check_samples([a, dict(c, trip_pre_mv=a["trip_pre_mv"])])


def test_missing_crossing_fails(tmp_path):
    # a +3 mV offset against a +-1 mV sweep: neither node pair crosses
    with pytest.raises(RuntimeError, match="no trip crossing"):
        st.trip_one("tt", None, tmp_path, vos_mv=3.0, span_mv=1.0)


# ---- the crossing and the sweep file

def test_crossing_of_a_line_is_exact():
    x = np.arange(-1.0, 1.01, 0.25)
    x0, err = st.crossing(x, 2.0 * (x - 0.3))
    assert x0 == pytest.approx(0.3, abs=1e-12) and err == pytest.approx(0.0, abs=1e-12)


def test_crossing_error_estimate_matches_a_parabola():
    x = np.arange(0.0, 1.001, 0.1)
    x0, err = st.crossing(x, x ** 2 - 0.2)
    true = abs(x0 - math.sqrt(0.2))
    assert err == pytest.approx(true, rel=0.05)


@pytest.mark.parametrize("y, match", [
    ([1.0, 2.0, 3.0, 4.0], "no crossing"),
    ([-1.0, 1.0, -1.0, 1.0], "crossings"),
    ([-1.0, 0.0, 1.0, 2.0], "exactly"),
    ([-1.0, float("nan"), 1.0, 2.0], "finite"),
])
def test_crossing_fails(y, match):
    with pytest.raises((RuntimeError, ValueError), match=match):
        st.crossing([0.0, 1.0, 2.0, 3.0], y)


def test_crossing_fails_on_unequal_steps_or_too_few_points():
    with pytest.raises(ValueError):
        st.crossing([0.0, 1.0, 3.0, 4.0], [-1.0, -0.5, 0.5, 1.0])
    with pytest.raises(ValueError):
        st.crossing([0.0, 1.0, 2.0], [-1.0, 0.5, 1.0])


def _sweep(curv=0.0):
    """A synthetic sweep (volts): preamp and latch outputs linear in x, plus curv * x^2."""
    x = np.arange(-0.004, 0.00401, 0.00025) + 0.0001
    s = {"x": list(x)}
    dp = 3.0 * (x - 0.0012) + curv * x ** 2
    dl = 15.0 * (x - 0.0008) + curv * x ** 2
    s.update(op=list(2.42 + dp / 2), on=list(2.42 - dp / 2), lp=list(2.35 + dl / 2),
             ln=list(2.35 - dl / 2))
    for k, v in dict(ep=0.81, cn=1.65, cp=1.65, ca=1.57, cb=1.97, etl=0.67, qp=1.5, qn=1.5,
                     vdd=2.5).items():
        s[k] = [v] * len(x)
    return s


def test_trips_from_sweep_reads_known_trips_and_vce():
    out = st.trips_from_sweep(_sweep())
    assert out["trip_pre_mv"] == pytest.approx(1.2, abs=1e-9)
    assert out["trip_lat_mv"] == pytest.approx(0.8, abs=1e-9)
    # largest VCE: the clock pair's B side, CB - ETL = 1.30 V
    assert out["vce_device"] == "clk_b" and out["vce_max_v"] == pytest.approx(1.30)


@pytest.mark.parametrize("stage", [2, 0])
def test_trips_from_sweep_picks_the_input_pair_when_it_is_largest(stage):
    # the stage's emitters (or, without the stage, OP/ON) 1.4 V above EP: the input pair's
    # VCE (1.40 V) beats the clock pair's 1.30 V; only with the stage is its own pair listed
    s = _sweep()
    s["ep"] = [0.25 if stage else 1.02] * len(s["x"])
    devices = standin.devices(stage)
    assert ("cb_a" in devices) == bool(stage)
    out = st.trips_from_sweep(s, devices=devices)
    assert out["vce_device"] in ("pre_a", "pre_b")
    assert out["vce_max_v"] == pytest.approx(1.40, abs=0.01)


def test_columns_follow_the_stage():
    assert {"cn", "cp"} <= set(st.columns(2)) and not {"cn", "cp"} & set(st.columns(0))
    assert st.columns(2)["cn"] == "v(xs.cn)" and st.columns(2)["qp"] == "v(qp)"
    with pytest.raises(ValueError):
        st.columns(4)


def test_deck_takes_the_point_and_the_levels_file():
    deck = st.trip_deck("tt")
    assert "vvref vref 0 dc {tap_mid}" in deck
    assert "vck ck 0 dc {ck_hi}" in deck and "vckb ckb 0 dc {ck_lo}" in deck
    assert ".include $ROOT/study/start_levels.inc" in deck
    assert "xcbn vdd cn on vss pl_follower_u2_nx1_cb" in deck     # the point's 2-unit stage
    # the nodeset starts EP one VBE under the middle tap
    assert f"v(xs.ep)={st.VREF - 0.85:.4g}" in deck
    assert "xcbn" not in st.trip_deck("tt", n_stage=0)


def test_interpolation_limit_just_past_and_at_it():
    s = _sweep(curv=400.0)
    err = st.trips_from_sweep(s, interp_max_mv=1.0)["interp_mv"]
    assert err > 0
    st.trips_from_sweep(s, interp_max_mv=err)
    with pytest.raises(RuntimeError, match="interpolation error"):
        st.trips_from_sweep(s, interp_max_mv=err * (1 - 1e-6))


def test_garbled_or_disagreeing_figures_fail():
    s = _sweep()
    st.trips_from_sweep(s, {"meas_pre_mv": 1.2, "meas_lat_mv": 0.8})
    with pytest.raises(RuntimeError, match="is nan"):
        st.trips_from_sweep(s, {"meas_pre_mv": float("nan"), "meas_lat_mv": 0.8})
    with pytest.raises(RuntimeError, match="no figure"):
        st.trips_from_sweep(s, {"meas_pre_mv": 1.2})
    with pytest.raises(RuntimeError, match="meas"):
        st.trips_from_sweep(s, {"meas_pre_mv": 1.3, "meas_lat_mv": 0.8})


def test_garbled_sweep_file_fails():
    with pytest.raises(RuntimeError, match="not a number"):
        st.read_sweep(CASES / "sweep_garbled.dat")
    with pytest.raises(RuntimeError, match="lacks"):
        st.read_sweep(CASES / "sweep_missing_column.dat")
    with pytest.raises(FileNotFoundError):
        st.read_sweep(CASES / "no_such_file.dat")


def test_worst_picks_the_largest_in_both_orders():
    assert st.worst({"a": 1.2, "b": 1.4}) == ("b", 1.4)
    assert st.worst({"b": 1.4, "a": 1.2}) == ("b", 1.4)
    with pytest.raises(ValueError):
        st.worst({})
    with pytest.raises(ValueError):
        st.worst({"a": float("nan"), "b": 1.0})


def test_deck_refuses_bad_sweeps():
    with pytest.raises(ValueError):
        st.trip_deck("tt", step_mv=0)
    with pytest.raises(ValueError):
        st.trip_deck("tt", span_mv=0.5, step_mv=0.25)
    with pytest.raises(ValueError):
        st.trip_deck("nokit")


# ---- the recorded run's file and its figures

def test_mean_sigma():
    m, s = st.mean_sigma([1.0, 2.0, 3.0, 4.0])
    assert m == 2.5 and s == pytest.approx(math.sqrt(5 / 3))
    with pytest.raises(ValueError):
        st.mean_sigma([1.0])


def test_trips_file_missing_or_garbled_fails():
    with pytest.raises(FileNotFoundError):
        st.read_trips(CASES / "no_such_file.csv")
    with pytest.raises(RuntimeError, match="garbled"):
        st.read_trips(CASES / "trips_garbled.csv")
    with pytest.raises(RuntimeError, match="not a trips file"):
        st.read_trips(CASES / "trips_no_header.csv")


def test_recorded_sigmas_of_a_small_trips_file():
    g = st.recorded_sigmas("slow_hot", CASES / "trips_small.csv")
    assert g["n"] == 3 and g["sigma_pre_mv"] == pytest.approx(1.0)
    assert g["mean_latch_mv"] == pytest.approx(1.5) and g["sigma_diff_mv"] == pytest.approx(0.0)
    with pytest.raises(RuntimeError, match="two at least"):
        st.recorded_sigmas("tt", CASES / "trips_small.csv")       # no mismatch samples there


def test_report_reads_a_small_trips_file():
    text = st.report_section(CASES / "trips_small.csv")
    # seeds 1..3 at slow_hot: preamp trips 1, 2, 3 mV -> mean +2.00, sigma 1.00
    assert "| slow_hot | 3 (seeds 1..3) | +2.00 / 1.00 |" in text
    assert "| tt | none | not run |" in text


def test_committed_record_reads():
    rows, notes = st.read_trips()
    assert notes[0].startswith("# made by: python3 study/slice_track.py --record")
    assert {r["seed"] for r in rows if r["corner"] == "slow_hot"} == set(st.SEEDS) | {None}
    assert "| slow_hot | 40 (seeds 1..40) |" in st.report_section()
