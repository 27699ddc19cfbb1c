"""Tests of study/averaging.py: the network model against a closed form and against ngspice on
the schematic cells, each limit the study decides on with a case just past it, the choices with
unequal values in both orders, and missing or garbled inputs, which must fail."""
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import slice_point  # noqa: E402
from study import averaging as av  # noqa: E402
from study import kitsim, standin  # noqa: E402

NVT = av.nvt(27.0)
# the closed-form cases at the slice's point (any positive values would do), R1 = R0 / 2
I, R0, LSB = av.I_TAIL, av.R0_OHM, av.LSB
R1 = R0 / 2


# ---- the network against a closed form -------------------------------------------------------

def test_two_slices_one_link_closed_form():
    # Two slices, taps LSB apart, one link R1 per polarity, tanh pair. Per line the load matrix
    # is Z = [[g0 + g1, -g1], [-g1, g0 + g1]]^-1, so V(ON_0) - V(OP_0) = I (Zs t0 + Zm t1) with
    # Zs = (g0 + g1) / (g0 (g0 + 2 g1)), Zm = g1 / (g0 (g0 + 2 g1)). At slice 0's trip
    # u = tanh(x0 / 2nVT) = -a tanh((x0 - LSB) / 2nVT), a = Zm / Zs = g1 / (g0 + g1); with
    # s = tanh(LSB / 2nVT): s u^2 - (1 + a) u + a s = 0.
    g0, g1 = 1 / R0, 1 / R1
    zs, zm = (g0 + g1) / (g0 * (g0 + 2 * g1)), g1 / (g0 * (g0 + 2 * g1))
    a, s = zm / zs, math.tanh(LSB / (2 * NVT))
    u = ((1 + a) - math.sqrt((1 + a) ** 2 - 4 * a * s * s)) / (2 * s)
    net = av.network(2, LSB, I, R0, R1, NVT, centre=2.0)
    assert av.trip(net, 0) - net.taps[0] == pytest.approx(2 * NVT * math.atanh(u), rel=1e-9)
    gain = I / (2 * NVT) * (zs * (1 - u * u) + zm * (1 - u * u / (a * a)))
    assert av.gain(net, 0, av.trip(net, 0)) == pytest.approx(gain, rel=1e-9)
    # mirror image: slice 1 trips as far below its tap as slice 0 above its own
    assert av.trip(net, 1) - net.taps[1] == pytest.approx(-2 * NVT * math.atanh(u), rel=1e-9)


def test_lone_slice_gain_and_degenerated_slope():
    net = av.network(1, LSB, I, R0, R1, NVT)
    assert av.trip(net, 0) == pytest.approx(net.taps[0], abs=1e-12)
    assert av.gain(net, 0, net.taps[0]) == pytest.approx(I * R0 / (2 * NVT), rel=1e-12)
    # x = 2 nVT atanh(t) + I RE t: at t = 0.5 the input is known exactly
    i_re = 3e-3
    x = 2 * NVT * math.atanh(0.5) + i_re * 0.5
    assert float(av.transfer(x, NVT, i_re)) == pytest.approx(0.5, rel=1e-12)
    assert float(av.transfer_slope(0.0, NVT, i_re)) == pytest.approx(1 / (2 * NVT + i_re))


def test_weights_sum_to_one_and_mc_matches_linearised():
    net = av.row5(LSB, I, R0, R1, NVT)
    w = av.weights(net, 2)
    assert w.sum() == pytest.approx(1.0, abs=1e-12)
    assert w[1] == pytest.approx(w[3], rel=1e-9)           # the row is symmetric
    # small sigma: the Monte Carlo sigma ratio meets the linearised one (2000 draws: ~1.6 %)
    assert av.reduction_mc(net, 2, 0.3e-3) == pytest.approx(av.reduction_linear(net, 2), rel=0.04)


def test_vectorised_trips_match_brentq():
    net = av.row5(LSB, I, R0, R1, NVT, i_re=2.9e-3)
    vos = np.random.default_rng(7).normal(0, 3e-3, size=(5, 5))
    many = av.trips(net, 2, vos, span=0.3)
    for row, v in zip(vos, many):
        assert v == pytest.approx(av.trip(net, 2, row), abs=1e-12)


def test_gain_ratio_is_one_without_a_chain_effect():
    # with every link open the slice is a lone preamp: L = 1, F = 1
    opened = (0, 1, 2, 3)
    net = av.row5(LSB, I, R0, R1, NVT, open_p=opened, open_n=opened)
    assert av.gain_ratio(net, 2, I, R0) == pytest.approx(1.0, rel=1e-12)
    assert av.reduction_linear(net, 2) == pytest.approx(1.0, rel=1e-12)


# ---- the ngspice check -----------------------------------------------------------------------

@pytest.fixture(scope="module")
def check(tmp_path_factory):
    sim = av.run_check(tmp_path_factory.mktemp("averaging_check"))
    i_re = av.I_TAIL * av.re_side(av.PREAMP_UNITS, 27.0, "hbt_typ")
    return av.check_figures(sim), av.check_model(sim["r0_ohm"], sim["r1_ohm"], 27.0, i_re=i_re), sim


@pytest.mark.parametrize("name", ["gain_chain", "gain_alone", "weight_right", "open_p_shift",
                                  "open_both_shift"])
def test_model_meets_ngspice_within_10_percent(check, name):
    # 10 % of each figure: a factor of 2 or a swapped sign fails
    sim, model, _ = check
    assert model[name] == pytest.approx(sim[name], rel=0.10)


def test_ngspice_gain_ratio_and_cells(check):
    sim, model, raw = check
    assert model["gain_chain"] / model["gain_alone"] == pytest.approx(
        sim["gain_chain"] / sim["gain_alone"], rel=0.10)
    # the cells' values at tt: R0 the point's (400 ohm), R1 (two 100 ohm half segments) 200 ohm
    assert raw["r0_ohm"] == pytest.approx(av.R0_OHM, rel=0.05)
    assert raw["r1_ohm"] == pytest.approx(200, rel=0.05)
    # the intact row's middle slice trips at its tap; the lone slice too
    assert raw["trip_a"] == pytest.approx(av.MIDDLE_TAP, abs=0.1e-3)
    assert raw["trip_b"] == pytest.approx(av.MIDDLE_TAP, abs=0.1e-3)


def test_study_takes_the_slices_point():
    p = slice_point.load(slice_point.START)
    assert av.MIDDLE_TAP == slice_point.tap(p, "mid") == pytest.approx(1.656)
    assert av.LOW_END == slice_point.full_scale(p)[0] == pytest.approx(1.4)
    assert (av.I_TAIL, av.R0_OHM, av.LSB) == (p["currents_a"]["preamp_tail"],
                                              p["loads_ohm"]["r0"], p["input"]["lsb_v"])
    assert av.N_REAL == p["input"]["lsb_count"] - 1 == 15
    # the row's and the bank's middle slices sit on the middle tap
    assert av.row5(LSB, I, R0, R1, NVT).taps[2] == pytest.approx(av.MIDDLE_TAP, abs=1e-12)
    bank = av.bank(2, LSB, I, R0, R1, NVT)
    assert bank.taps[2 + av.MID_REAL] == pytest.approx(av.MIDDLE_TAP, abs=1e-12)
    assert bank.taps[2] == pytest.approx(slice_point.tap(p, "low"), abs=1e-12)
    assert bank.taps[2 + av.N_REAL - 1] == pytest.approx(slice_point.tap(p, "top"), abs=1e-12)


def test_check_cells_are_the_points():
    """The check deck names its cells; they must be the point's preamp pair (the stand-in's name
    for it) and a 4-segment R0 cell within 2 % of the point's R0 by the kit's card, and the deck
    takes its levels from the levels file."""
    import re
    from study import kitcard
    p = slice_point.load(slice_point.START)
    assert av.CHECK_CELLS[0] == standin.pair(p["units"]["preamp"])[0]
    m = re.fullmatch(r"pl_rload_w1p00_l(\d+)p(\d+)_u4", av.CHECK_CELLS[1])
    assert m, av.CHECK_CELLS[1]
    r0_cell = kitcard.segment_ohm(1.0, float(f"{m[1]}.{m[2]}")) / 4
    assert r0_cell == pytest.approx(p["loads_ohm"]["r0"], rel=0.02)
    deck = av.check_deck()
    assert ".include $ROOT/study/start_levels.inc" in deck
    for cell in av.CHECK_CELLS:
        assert f".subckt {cell}" in deck
    assert "Vin vin 0 {tap_mid}" in deck and "It E VSS {itail_pre}" in deck


def test_garbled_check_deck_fails(tmp_path):
    deck = av.check_deck().replace(".subckt pl_rseg_w2p00_l0p50", ".subckt nokit_rseg")
    with pytest.raises(RuntimeError):
        kitsim.run(deck, tmp_path)


def test_missing_check_figure_fails():
    with pytest.raises(RuntimeError):
        kitsim.figure({"trip_a": av.MIDDLE_TAP}, "trip_b")
    with pytest.raises(RuntimeError):
        kitsim.figure({"trip_a": float("nan")}, "trip_a")


# ---- limits the study decides on -------------------------------------------------------------

def test_systematic_limit_just_past():
    assert av.within([0.2e-3, -1.0e-3, 0.5e-3])
    assert not av.within([0.2e-3, -1.001e-3, 0.5e-3])
    # the worst anywhere in the list, first or last
    assert not av.within([1.001e-3, 0.1e-3])
    assert not av.within([0.1e-3, 1.001e-3])


def test_dummy_count_just_past_the_limit():
    worst = {1: [0.5e-3] * 3, 2: [0.9e-3, 1.0e-3, 0.3e-3], 3: [0.2e-3] * 3}
    assert av.dummy_count(worst) == 2                      # D = 1 passes but is below 2
    worst[2] = [0.9e-3, 1.001e-3, 0.3e-3]
    assert av.dummy_count(worst) == 3
    assert av.dummy_count(dict(reversed(list(worst.items())))) == 3
    assert av.dummy_count({2: [1.5e-3], 3: [1.2e-3]}) is None


def test_open_link_limit_just_past():
    assert not av.open_link_moves(1.0e-3)
    assert av.open_link_moves(1.001e-3)
    assert av.open_link_moves(-1.001e-3)


def test_open_link_in_the_row_moves_the_trip_and_every_slice_open_does_not():
    base_net = av.row5(LSB, I, R0, R1, NVT)
    base = av.trip(base_net, 2)
    one = av.trip(av.row5(LSB, I, R0, R1, NVT, open_p=(2,)), 2) - base
    assert av.open_link_moves(one)
    every = av.trip(av.row5(LSB, I, R0, R1, NVT, open_p=(0, 1, 2, 3)), 2) - base
    assert abs(every) < 1e-9


def test_choose_ratio_unequal_values_both_orders():
    # ratio 2 has the lower total; listed first or last it wins
    f, l_ = {1.0: 0.7, 2.0: 0.55}, {1.0: 0.8, 2.0: 0.75}
    for order in ([1.0, 2.0], [2.0, 1.0]):
        got = av.choose_ratio(order, [f[r] for r in order], [l_[r] for r in order], 2.6, 1.1)
        assert got[0] == 2.0
    # the other way round: ratio 1 lower
    f = {1.0: 0.55, 2.0: 0.7}
    for order in ([1.0, 2.0], [2.0, 1.0]):
        got = av.choose_ratio(order, [f[r] for r in order], [l_[r] for r in order], 2.6, 1.1)
        assert got[0] == 1.0


def test_choose_ratio_tie_goes_to_the_smaller_and_just_past_does_not():
    for order in ([3.0, 2.0], [2.0, 3.0]):
        assert av.choose_ratio(order, [0.5, 0.5], [0.8, 0.8], 2.6, 1.1)[0] == 2.0
    # ratio 3 lower by 1e-6 of the total: past the tie, it wins in either order
    t2 = av.offset_total(2.6, 1.1, 0.5, 0.8)
    f3 = math.sqrt((t2 * (1 - 1e-6)) ** 2 - (1.1 / 0.8) ** 2) / 2.6
    for order, fs in (([2.0, 3.0], [0.5, f3]), ([3.0, 2.0], [f3, 0.5])):
        assert av.choose_ratio(order, fs, [0.8, 0.8], 2.6, 1.1)[0] == 3.0


def test_choose_ratio_worst_takes_the_larger_total_in_either_row_order():
    ratios = [1.0, 2.0]
    row_a = ([0.5, 0.45], [0.8, 0.8])      # prefers 2
    row_b = ([0.5, 0.5], [0.8, 0.6])       # prefers 1 (ratio 2 loses gain)
    assert av.choose_ratio(ratios, *row_a, 2.6, 1.1)[0] == 2.0
    assert av.choose_ratio(ratios, *row_b, 2.6, 1.1)[0] == 1.0
    for rows in ([row_a, row_b], [row_b, row_a]):
        r, total = av.choose_ratio_worst(ratios, rows, 2.6, 1.1)
        assert r == 1.0
        assert total == pytest.approx(av.offset_total(2.6, 1.1, 0.5, 0.8))


# ---- the edge and its termination ------------------------------------------------------------

def test_r_comp_puts_both_edges_at_their_taps():
    d = 2
    rc = av.r_comp_appendix_d(d, LSB, I, R0, R1, NVT)
    err = av.edge_errors(av.bank(d, LSB, I, R0, R1, NVT, r_comp=rc), d)
    assert abs(err[0]) < 1e-9 and abs(err[-1]) < 1e-9
    opened = av.edge_errors(av.bank(d, LSB, I, R0, R1, NVT), d)
    assert np.max(np.abs(err)) < np.max(np.abs(opened))
    # the open bank's edges are pulled inwards, mirror images of each other
    assert opened[0] > 0 and opened[-1] == pytest.approx(-opened[0], rel=1e-9)


def test_shunt_is_worse_than_open_ends():
    d = 2
    opened = np.max(np.abs(av.edge_errors(av.bank(d, LSB, I, R0, R1, NVT), d)))
    for rs in (100.0, 400.0, 1600.0):
        shunted = av.edge_errors(av.bank(d, LSB, I, R0, R1, NVT, r_shunt=rs), d)
        assert np.max(np.abs(shunted)) > opened


def test_r_comp_without_a_root_fails():
    with pytest.raises(RuntimeError):
        av.r_comp_appendix_d(2, LSB, I, R0, R1, NVT, lo=1e6, hi=1e7)


def test_scholtens_rt_is_eq_3_5():
    rt, ok = av.r_t_scholtens(400.0, 200.0, 2)
    assert rt == pytest.approx(3 * 200 / 2 - 400 / 2) and ok
    assert not av.r_t_scholtens(4000.0, 200.0, 2)[1]        # eq. 3.6: 20 > 3


# ---- missing or garbled inputs ---------------------------------------------------------------

@pytest.mark.parametrize("r0,r1", [(-400.0, 200.0), (400.0, -200.0), (0.0, 200.0),
                                   (400.0, float("nan")), (None, 200.0)])
def test_bad_resistances_fail(r0, r1):
    with pytest.raises(ValueError):
        av.response(5, I, r0, r1)


def test_bad_counts_and_lsb_fail():
    with pytest.raises(ValueError):
        av.re_side(0, 27.0)
    with pytest.raises(ValueError):
        av.sigma_pre_for(0)
    with pytest.raises(ValueError):
        av.row5(0.0, I, R0, R1, NVT)
    with pytest.raises(ValueError):
        av.coupled_count(0.16, 0.0)
    with pytest.raises(ValueError):
        av.bank(-1, LSB, I, R0, R1, NVT)
    with pytest.raises(ValueError):
        av.conductance(0, R0, R1)
    with pytest.raises(ValueError):
        av.conductance(5, R0, R1, open_p=(4,))              # a row of 5 has links 0..3
    with pytest.raises(ValueError):
        av.reduction_mc(av.row5(LSB, I, R0, R1, NVT), 2, 1e-3, draws=1)


def test_nan_inputs_fail():
    with pytest.raises(ValueError):
        av.nvt(float("nan"))
    with pytest.raises(ValueError):
        av.transfer(np.array([0.0, float("nan")]), NVT)
    with pytest.raises(ValueError):
        av.row5(LSB, I, R0, R1, float("nan"))
    net = av.row5(LSB, I, R0, R1, NVT)
    with pytest.raises(ValueError):
        av.trip(net, 2, vos=[0, 0, float("nan"), 0, 0])
    with pytest.raises(ValueError):
        av.within([0.1e-3, float("nan")])
    with pytest.raises(ValueError):
        av.choose_ratio([1.0, 2.0], [0.5, float("nan")], [0.8, 0.8], 2.6, 1.1)


def test_no_crossing_fails():
    net = av.row5(LSB, I, R0, R1, NVT)
    stuck = net._replace(c=net.c + 10.0)                    # 10 V more than the swing
    with pytest.raises(RuntimeError):
        av.trip(stuck, 2)


def test_unknown_corner_fails():
    with pytest.raises(ValueError):
        av.corner_point("nokit_corner")
    with pytest.raises(ValueError):
        av.re_side(4, 27.0, "hbt_nokit")


def test_model_constants_are_the_cards():
    """The model's NF is the kit card's (study/kitcard.py reads it from the card)."""
    from study import kitcard
    assert av.NF == kitcard.npn_nf()
