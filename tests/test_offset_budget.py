"""study/offset_budget.py and study/kitcard.py's npn13G2 and sg13_hv_nmos readers: the pure
functions against closed-form cases, the budget's limit and the scatter band from both sides,
bad inputs that must fail; the ngspice runners against estimates from the card's numbers
(one point each, tight enough to catch a factor of 2); and the budget's one-point check against the
40-seed track-mode Monte Carlo of study/slice_track.py (its recorded trips)."""
import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from study import kitcard, kitsim  # noqa: E402
from study import offset_budget as ob  # noqa: E402

CASES = ROOT / "tests" / "cases" / "offset_budget"


# ---- the kit's cards -------------------------------------------------------------------------

def test_card_values_are_the_kits():
    assert kitcard.npn_area_sigma() == 0.1
    assert kitcard.npn_nf() == pytest.approx(1.018)
    assert kitcard.hvnmos_mismatch() == (0.007, 0.005)


@pytest.mark.parametrize("name", ["hbt_no_qarea.lib", "hbt_sigma_not_fraction.lib"])
def test_garbled_area_card_fails(name):
    with pytest.raises(ValueError):
        kitcard.npn_area_sigma(CASES / name)


def test_card_without_nf_fails():
    with pytest.raises(ValueError):
        kitcard.npn_nf(CASES / "hbt_no_nf.lib")


def test_missing_card_fails():
    with pytest.raises(FileNotFoundError):
        kitcard.npn_area_sigma(CASES / "no_such.lib")


def test_segment_length_round_trip_and_refusals():
    length = kitcard.segment_length(1.0, 1600.0)
    assert kitcard.segment_ohm(1.0, length) == pytest.approx(1600.0, rel=1e-9)
    with pytest.raises(ValueError):
        kitcard.segment_length(1.0, 20.0)        # below the two heads (2 x 17.5 ohm at 1 um)
    with pytest.raises(ValueError):
        kitcard.segment_length(0.0, 400.0)


# ---- pure functions --------------------------------------------------------------------------

def test_pair_sigma_closed_form():
    assert ob.pair_sigma_mv(26.33, 2, 0.1) == pytest.approx(2.633)
    assert ob.pair_sigma_mv(26.33, 8, 0.1) == pytest.approx(1.3165)
    # four times the units halve the sigma, whichever is asked first
    assert ob.pair_sigma_mv(30.0, 8, 0.1) / ob.pair_sigma_mv(30.0, 2, 0.1) == pytest.approx(0.5)
    assert ob.pair_sigma_mv(30.0, 2, 0.1) / ob.pair_sigma_mv(30.0, 8, 0.1) == pytest.approx(2.0)


@pytest.mark.parametrize("args", [(0.0, 4, 0.1), (26.0, 0, 0.1), (26.0, 2.5, 0.1),
                                  (math.nan, 4, 0.1), (26.0, 4, -0.1), ("26", 4, 0.1)])
def test_pair_sigma_refuses_bad_inputs(args):
    with pytest.raises(ValueError):
        ob.pair_sigma_mv(*args)


def test_load_sigma_closed_form():
    # 0.5 % of 0.2 mA x 400 ohm = 0.4 mV at the output, over a gain of 2
    assert ob.load_sigma_mv(0.005, 0.2e-3, 400.0, 2.0) == pytest.approx(0.2)
    with pytest.raises(ValueError):
        ob.load_sigma_mv(0.005, 0.2e-3, 400.0, 0.0)


def contrib():
    return {"pre_pair": 3.0, "pre_load": 4.0, "track": 1.2, "latch_load": 0.0, "cross": 0.5,
            "followers": 0.0, "mirror": 0.0}


def test_sums_without_and_with_averaging():
    lone = ob.sums(contrib(), gain_pre=2.5)
    assert lone["pre"] == pytest.approx(5.0)
    assert lone["latch"] == pytest.approx(1.3)
    assert lone["rss"] == pytest.approx(math.hypot(5.0, 1.3))
    assert lone["linear"] == pytest.approx(6.3)
    assert lone["track_mode"] == pytest.approx(math.hypot(5.0, 1.2))
    chain = ob.sums(contrib(), gain_pre=2.5, factor=0.5, gain_ratio=0.8)
    assert chain["pre"] == pytest.approx(2.5)
    assert chain["latch"] == pytest.approx(1.3 / 0.8)
    assert chain["linear"] == pytest.approx(2.5 + 1.3 / 0.8)


def test_sums_refuse_a_nan_term():
    bad = contrib()
    bad["track"] = math.nan
    with pytest.raises(ValueError):
        ob.sums(bad, gain_pre=2.5)


def test_budget_limit_from_both_sides():
    assert ob.meets_budget(1.6)
    assert ob.meets_budget(1.599)
    assert not ob.meets_budget(1.6 * (1 + 1e-6))
    for bad in (math.nan, -0.1, None, "1.0"):
        with pytest.raises(ValueError):
            ob.meets_budget(bad)


def test_scatter_band_of_40_samples():
    assert ob.sigma_scatter(40) == pytest.approx(0.1132, abs=1e-4)
    assert ob.within_scatter(1.22, 1.0, 40)
    assert ob.within_scatter(0.78, 1.0, 40)
    assert not ob.within_scatter(1.23, 1.0, 40)
    assert not ob.within_scatter(0.77, 1.0, 40)
    assert not ob.within_scatter(2.0, 1.0, 40)       # a factor of 2 either way is caught
    assert not ob.within_scatter(0.5, 1.0, 40)
    with pytest.raises(ValueError):
        ob.sigma_scatter(1)


def test_mirror_leg_sigma_closed_form():
    area = 16 * 10.0 * 1.5
    hand = math.hypot(7.0 * 0.007 / math.sqrt(area), 0.005 / math.sqrt(area))
    assert ob.mos_leg_sigma(7.0, 16, 0.007, 0.005) == pytest.approx(hand)
    with pytest.raises(ValueError):
        ob.mos_leg_sigma(7.0, 0, 0.007, 0.005)


@pytest.mark.parametrize("field,value", [("units_pre", 0), ("units_track", 2.0),
                                         ("units_stage", 0), ("vce_pre", -0.8),
                                         ("itail_pre", -0.4e-3), ("r0", math.nan)])
def test_point_refuses_bad_sizes(field, value):
    with pytest.raises(ValueError):
        ob.Point(**{field: value}).check()


def test_point_is_the_slices():
    """The budget's default point and its input level are design/start_sizes.json's."""
    from measure import slice_point
    p = slice_point.load(slice_point.START)
    b = ob.Point()
    assert (b.itail_pre, b.itail_latch, b.isink, b.iref) == (
        p["currents_a"]["preamp_tail"], p["currents_a"]["latch_tail"],
        p["currents_a"]["follower_sink"], p["currents_a"]["ref"])
    assert (b.r0, b.rl) == (p["loads_ohm"]["r0"], p["loads_ohm"]["rl"])
    assert (b.units_pre, b.units_stage, b.units_track, b.units_cross, b.units_fol) == (
        p["units"]["preamp"], p["units"]["stage"], p["units"]["track"], p["units"]["cross"],
        p["units"]["follower"])
    assert ob.VCM_IN == slice_point.tap(p, "mid") == pytest.approx(1.656)


def test_input_vce_closed_form_and_refusals():
    # VDD - tap - n VT ln(units_pre / units_stage): 2.5 - 1.656 - 1.018 VT(27 C) ln 2
    hand = 2.5 - 1.656 - 1.018 * kitsim.vt(27.0) * math.log(2)
    assert ob.input_vce(2.5, 1.656, 4, 2, 27.0) == pytest.approx(hand, rel=1e-12)
    assert hand == pytest.approx(0.826, abs=1e-3)
    # more stage units than preamp units raise it; equal units give VDD - tap
    assert ob.input_vce(2.5, 1.656, 2, 4, 27.0) > ob.input_vce(2.5, 1.656, 4, 4, 27.0) > hand
    assert ob.input_vce(2.5, 1.656, 4, 4, 27.0) == pytest.approx(0.844, rel=1e-12)
    for bad in ((2.5, 1.656, 4, 0, 27.0), (2.5, 1.656, 0, 2, 27.0), (2.5, 2.6, 4, 2, 27.0),
                (2.5, math.nan, 4, 2, 27.0)):
        with pytest.raises(ValueError):
            ob.input_vce(*bad)
    # the point's corner values: vce_pre None means input_vce; a set vce_pre wins
    assert ob.Point().vce_input("tt") == pytest.approx(hand, abs=1e-4)
    assert ob.Point(vce_pre=1.2).vce_input("slow_hot") == 1.2


@pytest.fixture(scope="module")
def standin_sweep(tmp_path_factory):
    """The slice stand-in's track-mode sweep at tt, no mismatch (study/slice_track.py)."""
    from study import slice_track
    folder = tmp_path_factory.mktemp("standin")
    slice_track.trip_one("tt", None, folder)
    return slice_track.read_sweep(folder / "tt_nominal" / "sweep.dat")


def test_input_vce_against_the_standin(standin_sweep):
    """The estimate against the stand-in (with its 2-unit stage, on the middle tap) at its
    balanced point, tt: within 30 mV (the lead's .op read 0.82 V). Without the stage the input
    pair would sit near 1.6 V, far outside."""
    s = standin_sweep
    i = min(range(len(s["x"])), key=lambda k: abs(s["x"][k]))
    for side in ("cn", "cp"):
        assert s[side][i] - s["ep"][i] == pytest.approx(ob.Point().vce_input("tt"), abs=0.03)


def test_pair_gain_against_the_standin(standin_sweep, tmp_path):
    """The budget's preamp gain (pair straight into rppd loads, ideal tail) against the
    stand-in's d(OP - ON)/d(VIN - VREF) at its trip (stage, mirror tail), tt: within 5 %."""
    import numpy as np
    s = standin_sweep
    x = np.asarray(s["x"])
    d = np.asarray(s["op"]) - np.asarray(s["on"])
    i = int(np.argmin(np.abs(x)))
    slope = (d[i + 2] - d[i - 2]) / (x[i + 2] - x[i - 2])
    b = ob.Point()
    gain, _ = ob.pair_gain("tt", b.units_pre, b.itail_pre, b.r0, ob.VCM_IN, tmp_path)
    assert slope == pytest.approx(gain, rel=0.05)


def test_unknown_corner_fails():
    with pytest.raises(ValueError):
        kitsim.header("nokit")


# ---- ngspice runners, one point each -----------------------------------------------------------

def test_unit_sensitivity_against_the_card(tmp_path):
    """S at 25 uA, tt: n VT + Ic x RE, with the card's NF = 1.018 and RE = 7.13 x 4 ohm (Nx = 1);
    the base resistance over beta and the self-heating add a few tenths of a mV."""
    s = ob.unit_sensitivity_mv("tt", 25e-6, 1.0, tmp_path)
    hand = 1.018 * kitsim.vt(27) * 1e3 + 25e-6 * 7.13 * 4 * 1e3
    assert s == pytest.approx(hand, rel=0.03)


def test_pair_gain_against_the_card(tmp_path):
    """Gain of 4 units a side at 0.4 mA with 400 ohm rppd loads, tt: R0 / (n VT / Ic + RE / N)."""
    gain, r_load = ob.pair_gain("tt", 4, 0.4e-3, 400.0, ob.VCM_IN, tmp_path)
    assert r_load == pytest.approx(400.0, rel=0.01)
    hand = r_load / (1.018 * kitsim.vt(27) / 0.2e-3 + 7.13 * 4 / 4)
    assert gain == pytest.approx(hand, rel=0.03)


def test_mos_gm_over_id_is_between_its_bounds(tmp_path):
    """gm/Id of the mirror unit at 50 uA: under the weak-inversion bound 1/(n VT) (n >= 1) and
    above the square-law value 2/(VGS - VT) for an overdrive under 0.5 V; twice the current
    gives less."""
    one = ob.mos_gm_over_id("tt", 50e-6, tmp_path / "one")
    two = ob.mos_gm_over_id("tt", 100e-6, tmp_path / "two")
    assert 2 / 0.5 < one < 1 / kitsim.vt(27)
    assert two < one


def test_runner_fails_on_a_missing_figure(tmp_path):
    figs, _ = kitsim.run("no figure\nR1 a 0 1k\nV1 a 0 1\n.control\nop\n.endc\n.end\n", tmp_path)
    with pytest.raises(RuntimeError):
        kitsim.figure(figs, "sens_mv")


def test_runner_refuses_a_zero_current(tmp_path):
    with pytest.raises(ValueError):
        ob.unit_sensitivity_mv("tt", 0.0, 1.0, tmp_path)


# ---- the two studies agree with each other -----------------------------------------------------

@pytest.fixture(scope="module")
def slow_hot_plan(tmp_path_factory):
    runs = ob.Runs(folder=tmp_path_factory.mktemp("budget"), jobs=2)
    inp = ob.corner_inputs("slow_hot", ob.Point(), runs)
    return inp, ob.contributors(inp, kitcard.npn_area_sigma())


def test_averaging_inputs_are_the_budgets(slow_hot_plan):
    """study/averaging.py chooses R0/R1 with the budget's slow_hot sigmas (4 units a side)."""
    from study import averaging
    _, con = slow_hot_plan
    assert averaging.SIGMA_PRE_MV == pytest.approx(ob.rss(con["pre_pair"], con["pre_load"]),
                                                   rel=0.02)
    assert averaging.SIGMA_LATCH_IN_MV == pytest.approx(
        ob.rss(con["track"], con["latch_load"], con["cross"]), rel=0.02)


def test_budget_uses_the_averaging_choice():
    """The budget's R0/R1 is what study/averaging.py's rule picks at slow_hot for 4 units
    (linearised F, which the averaging report shows within 1 % of its Monte Carlo)."""
    from study import averaging
    temp, nvt_v, i_re = averaging.corner_point("slow_hot")
    rows = []
    i_tail, r0 = ob.Point().itail_pre, ob.Point().r0
    for make, k in ((lambda r: averaging.row5(ob.LSB, i_tail, r0, r0 / r, nvt_v, i_re), 2),
                    (lambda r: averaging.bank(ob.DUMMIES, ob.LSB, i_tail, r0, r0 / r,
                                              nvt_v, i_re), ob.DUMMIES + ob.BANK_MIDDLE)):
        nets = [make(r) for r in averaging.RATIOS]
        rows.append(([averaging.reduction_linear(n, k) for n in nets],
                     [averaging.gain_ratio(n, k, i_tail, r0) for n in nets]))
    ratio, _ = averaging.choose_ratio_worst(averaging.RATIOS, rows, averaging.SIGMA_PRE_MV,
                                            averaging.SIGMA_LATCH_IN_MV)
    assert ratio == ob.R0_OVER_R1


def test_budget_against_the_recorded_monte_carlo(slow_hot_plan):
    """The one-point check (study/offset_budget.md part 4): at slow_hot the budget's preamp terms
    and its track-mode sum lie within two standard errors of the 40-seed track-mode sigmas that
    study/slice_track.py recorded; a budget off by a factor of 2 either way would not."""
    from study import slice_track
    inp, con = slow_hot_plan
    got = slice_track.recorded_sigmas("slow_hot")
    assert got["n"] == 40
    pre = ob.rss(con["pre_pair"], con["pre_load"])
    track_mode = ob.sums(con, inp["gain_pre"])["track_mode"]
    assert ob.within_scatter(got["sigma_pre_mv"], pre, got["n"])
    assert ob.within_scatter(got["sigma_latch_mv"], track_mode, got["n"])
    for wrong in (2.0, 0.5):
        assert not ob.within_scatter(got["sigma_latch_mv"], track_mode * wrong, got["n"])
