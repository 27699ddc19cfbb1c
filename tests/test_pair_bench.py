"""The pair bench's own measurements (benches/pair.sp), run on the schematic pairs in plain
ngspice: the capacitance method against known capacitors, the larger-of pick in both orders (for
the 8-unit pair and the abba cell), the VBE difference against a planted offset of each sign, and
a missing or unbalanceable DUT."""
import pytest

from benchrun import ROOT, cells, run

DECK = ROOT / "benches" / "pair.sp"
PAIRS = cells("pl_diffpair_n8_nx1", "pl_diffpair_n4_nx1", "pl_diffpair_n4_nx1_abba")


@pytest.fixture(scope="module")
def plain(tmp_path_factory):
    values, _ = run(DECK, tmp_path_factory.mktemp("plain"), PAIRS)
    return values


def test_plain_pair_is_balanced(plain):
    # no mismatch, a symmetric schematic: equal node capacitances, no VBE difference
    assert abs(plain["dvbe_mv"]) < 0.01
    assert plain["cimb_pct"] < 0.01
    assert plain["cimb4_abba_pct"] < 0.01
    assert 5 < plain["cc1_ff"] < 500


@pytest.mark.parametrize("node,figure", [("c18", "cc1_ff"), ("b18", "cb1_ff"), ("c28", "cc2_ff"),
                                         ("c24a", "cc2a_ff"), ("b14a", "cb1a_ff")])
def test_known_capacitor_is_read_within_1pct(plain, tmp_path, node, figure):
    values, _ = run(DECK, tmp_path, PAIRS, extra=f"Cknown {node} 0 20f")
    assert values[figure] - plain[figure] == pytest.approx(20.0, rel=0.01)


def imbalance_for(plain, figure, pct):
    """The capacitance in fF that, added to one node of a balanced pair, makes it pct % larger
    than its twin, measured as the bench does (difference over the mean)."""
    c = plain[figure]
    # 200 (c + x - c) / (2c + x) = pct  ->  x = 2 c pct / (200 - pct)
    return 2 * c * pct / (200 - pct)


# node -> the figure that reads its capacitance, and the bench figure that node's cell sets
NODE = {"c28": ("cc2_ff", "cimb_pct"), "c18": ("cc1_ff", "cimb_pct"), "b28": ("cb2_ff", "cimb_pct"),
        "c14a": ("cc1a_ff", "cimb4_abba_pct"), "c24a": ("cc2a_ff", "cimb4_abba_pct"),
        "b14a": ("cb1a_ff", "cimb4_abba_pct")}


@pytest.mark.parametrize("node", ["c28", "c14a"])
@pytest.mark.parametrize("pct,over", [(1.9, False), (2.1, True)])
def test_just_inside_and_past_the_2pct_bar(plain, tmp_path, node, pct, over):
    cap, figure = NODE[node]
    x = imbalance_for(plain, cap, pct)
    values, _ = run(DECK, tmp_path, PAIRS, extra=f"Cknown {node} 0 {x:.4f}f")
    assert values[figure] == pytest.approx(pct, abs=0.03)
    assert (values[figure] > 2.0) is over


@pytest.mark.parametrize("first,second", [("c18", "b28"), ("b28", "c18"), ("c24a", "b14a"), ("b14a", "c24a")])
def test_cimb_is_the_larger_of_collectors_and_bases_in_both_orders(plain, tmp_path, first, second):
    # the first node gets 3 % worth, the second 1 % (both of one cell): that cell's figure must be
    # the 3 % one either way, and the other cells' figures stay balanced
    figure = NODE[first][1]
    big = imbalance_for(plain, NODE[first][0], 3.0)
    small = imbalance_for(plain, NODE[second][0], 1.0)
    extra = f"Cbig {first} 0 {big:.4f}f\nCsmall {second} 0 {small:.4f}f"
    values, _ = run(DECK, tmp_path, PAIRS, extra=extra)
    assert values[figure] == pytest.approx(3.0, abs=0.05)
    others = {"cimb_pct", "cimb4_pct", "cimb4_abba_pct"} - {figure}
    assert all(values[f] < 0.01 for f in others), values


def planted(offset):
    """The 8-unit pair with a source in series with its A-side bases: V(B1 inside) = V(B1) - offset,
    so the A side needs `offset` more VBE at its pins: VBE_A - VBE_B = +offset at equal currents."""
    core = cells("pl_diffpair_n8_nx1").replace("pl_diffpair_n8_nx1", "core8")
    return core + f"""
.subckt pl_diffpair_n8_nx1 C1 C2 B1 B2 E VSS
Vplant B1 B1i {offset}
Xcore C1 C2 B1i B2 E VSS core8
.ends
""" + cells("pl_diffpair_n4_nx1", "pl_diffpair_n4_nx1_abba")


@pytest.mark.parametrize("offset_mv", [0.6, -0.6])
def test_dvbe_returns_a_planted_offset_with_its_sign(tmp_path, offset_mv):
    values, _ = run(DECK, tmp_path, planted(f"{offset_mv}m"))
    assert values["dvbe_mv"] == pytest.approx(offset_mv, abs=0.01)
    assert abs(values["dvbe4_mv"]) < 0.01


def test_offset_outside_the_sweep_fails_the_run(tmp_path):
    # 50 mV is past the +-30 mV sweep: no balance point, so no figure may come out
    with pytest.raises(RuntimeError):
        run(DECK, tmp_path, planted("50m"))


def test_missing_dut_fails_the_run(tmp_path):
    with pytest.raises(RuntimeError):
        run(DECK, tmp_path, cells("pl_diffpair_n4_nx1", "pl_diffpair_n4_nx1_abba"))


def test_missing_abba_dut_fails_the_run(tmp_path):
    with pytest.raises(RuntimeError):
        run(DECK, tmp_path, cells("pl_diffpair_n8_nx1", "pl_diffpair_n4_nx1"))
