"""The load-pair bench's own measurements (benches/rload.sp), run on the schematic load pairs in
plain ngspice: the capacitance imbalance against a known capacitor at either node (just inside
and just past the 2 % bar, each side the larger), the signed mismatch against a planted series
resistance on either side, the resistance and the mismatch sigma against the kit's rppd card
(tests/rppd_card.py), and a missing or garbled DUT, which must fail the run."""
import math
import os
from concurrent.futures import ThreadPoolExecutor

import pytest

import rppd_card
from benchrun import ROOT, cells, run

DECK = ROOT / "benches" / "rload.sp"
R0, RL = "pl_rload_w1p00_l5p86_u4", "pl_rload_w1p00_l7p42_u4_abba"
# the sized slice's preamp load, the bench's third DUT (figures *_r300*)
R300 = "pl_rload_w1p00_l4p33_u4"
LOADS = cells(R0, RL, R300)


@pytest.fixture(scope="module")
def plain(tmp_path_factory):
    values, _ = run(DECK, tmp_path_factory.mktemp("plain"), LOADS)
    return values


def test_plain_loads_are_balanced(plain):
    # no mismatch, a symmetric schematic: equal node capacitances and resistances
    for figure in ("cimb_pct", "cimb_rl_pct", "cimb_r300_pct", "mismatch_pct", "mismatch_rl_pct",
                   "mismatch_r300_pct"):
        assert abs(plain[figure]) < 1e-6, figure
    assert 0.5 < plain["ca0_ff"] < 50


def test_resistance_a_side_is_the_cards(plain):
    # four segments in parallel: sheet resistance over the widened width, plus two heads
    assert plain["r0_ohm"] == pytest.approx(rppd_card.segment_ohm(1.0, 5.86) / 4, rel=1e-3)
    assert plain["rl_ohm"] == pytest.approx(rppd_card.segment_ohm(1.0, 7.42) / 4, rel=1e-3)
    assert plain["r300_ohm"] == pytest.approx(rppd_card.segment_ohm(1.0, 4.33) / 4, rel=1e-3)


def extra_for(plain, figure, pct):
    """The capacitance in fF that, added to one node of a balanced pair, makes it pct % larger
    than its twin as the bench measures it (difference over the mean)."""
    c = plain[figure]
    return 2 * c * pct / (200 - pct)


@pytest.mark.parametrize("node,figure,cimb", [
    ("a0", "ca0_ff", "cimb_pct"), ("b0", "cb0_ff", "cimb_pct"),
    ("al", "cal_ff", "cimb_rl_pct"), ("bl", "cbl_ff", "cimb_rl_pct"),
    ("as", "cas_ff", "cimb_r300_pct"), ("bs", "cbs_ff", "cimb_r300_pct")])
@pytest.mark.parametrize("pct,over", [(1.9, False), (2.1, True)])
def test_known_capacitor_at_either_node_either_side_of_the_bar(plain, tmp_path, node, figure,
                                                               cimb, pct, over):
    x = extra_for(plain, figure, pct)
    values, _ = run(DECK, tmp_path, LOADS, extra=f"Cknown {node} 0 {x:.5f}f")
    assert values[figure] - plain[figure] == pytest.approx(x, rel=0.01)
    assert values[cimb] == pytest.approx(pct, abs=0.02)
    assert (values[cimb] > 2.0) is over


def planted(side, ohms, cell=R0):
    """The three pairs, `cell` with `ohms` in series with one side's output, inside the cell."""
    core = cells(cell).replace(cell, "core0")
    a, b = ("Ai", "B") if side == "A" else ("A", "Bi")
    inner = "A Ai" if side == "A" else "B Bi"
    return core + f"""
.subckt {cell} A B TOP VSS
Rplant {inner} {ohms}
Xcore {a} {b} TOP VSS core0
.ends
""" + cells(*[c for c in (R0, RL, R300) if c != cell])


# each pair's figures: (cell, its resistance, its mismatch, the other pairs' mismatches)
PLANTED = [(R0, "r0_ohm", "mismatch_pct", ("mismatch_rl_pct", "mismatch_r300_pct")),
           (R300, "r300_ohm", "mismatch_r300_pct", ("mismatch_pct", "mismatch_rl_pct"))]


@pytest.mark.parametrize("cell,r_fig,fig,others", PLANTED, ids=["r0", "r300"])
@pytest.mark.parametrize("side,sign", [("A", 1), ("B", -1)])
def test_mismatch_returns_a_planted_resistance_with_its_sign(plain, tmp_path, side, sign,
                                                             cell, r_fig, fig, others):
    ohms = 4.0
    values, _ = run(DECK, tmp_path, planted(side, ohms, cell))
    r = plain[r_fig]
    # 200 (R + 4 - R) / (2 R + 4), with the sign of the side that carries it
    assert values[fig] == pytest.approx(sign * 200 * ohms / (2 * r + ohms), rel=1e-3)
    for other in others:
        assert abs(values[other]) < 1e-6


SEEDS = range(1, 121)


def sample(seed, folder):
    values, _ = run(DECK, folder / f"s{seed}", LOADS, seed=seed)
    return values["mismatch_pct"], values["mismatch_rl_pct"], values["mismatch_r300_pct"]


def test_mismatch_sigma_is_the_cards(tmp_path):
    # 120 mismatch samples (fixed seeds, one ngspice thread each): the sigma of a 120-sample
    # estimate scatters by about 6.5 %, so 20 % is three of those and still catches a factor of
    # sqrt(2) (a side counted as one segment, or the difference not doubled in variance)
    with ThreadPoolExecutor(max_workers=min(4, os.cpu_count() or 1)) as pool:
        got = list(pool.map(lambda s: sample(s, tmp_path), SEEDS))
    for k, (w, l) in enumerate([(1.0, 5.86), (1.0, 7.42), (1.0, 4.33)]):
        xs = [g[k] for g in got]
        mean = sum(xs) / len(xs)
        sigma = math.sqrt(sum((x - mean) ** 2 for x in xs) / (len(xs) - 1))
        hand = rppd_card.pair_mismatch_sigma_pct(w, l, 4)
        assert sigma == pytest.approx(hand, rel=0.20), (w, l, sigma, hand)


@pytest.mark.parametrize("present", [(R0,), (R0, RL), (R0, R300), (RL, R300)],
                         ids=["only_r0", "r300_missing", "rl_missing", "r0_missing"])
def test_missing_dut_fails_the_run(tmp_path, present):
    with pytest.raises(RuntimeError):
        run(DECK, tmp_path, cells(*present))


@pytest.mark.xfail(strict=True, reason="listed miss: ngspice reads 'l=' with no value as the "
                   "rppd subcircuit's own default and runs; the run does not fail, though the "
                   "figures show it (mismatch_pct 28.6 %, r0_ohm 460 ohm in a run made here)")
def test_garbled_parameter_fails_the_run(tmp_path):
    garbled = LOADS.replace("rppd w=1u l=5.86u", "rppd w=1u l=", 1)
    with pytest.raises(RuntimeError):
        run(DECK, tmp_path, garbled)


def test_garbled_device_fails_the_run(tmp_path):
    garbled = LOADS.replace("rppd w=1u l=5.86u", "nokit_rppd w=1u l=5.86u", 1)
    with pytest.raises(RuntimeError):
        run(DECK, tmp_path, garbled)
