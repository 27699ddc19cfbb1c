"""The pair bench's own measurements (benches/pair.sp), run on the schematic pairs in plain
ngspice: the capacitance method against known capacitors, the larger-of pick in both orders (for
the 8-unit pair and the abba cell), the VBE difference against a planted offset of each sign, and
a missing or unbalanceable DUT. Every run of the file is made once: the plain pairs first (the
known capacitances are sized from its figures), then all the others side by side, one ngspice
thread each; each test reads its run."""
import os
from concurrent.futures import ThreadPoolExecutor

import pytest

from benchrun import ROOT, cells, run

DECK = ROOT / "benches" / "pair.sp"
PAIRS = cells("pl_diffpair_n8_nx1", "pl_diffpair_n4_nx1", "pl_diffpair_n4_nx1_abba")


@pytest.fixture(scope="module")
def plain(tmp_path_factory):
    values, _ = run(DECK, tmp_path_factory.mktemp("plain"), PAIRS)
    return values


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
KNOWN = [("c18", "cc1_ff"), ("b18", "cb1_ff"), ("c28", "cc2_ff"), ("c24a", "cc2a_ff"),
         ("b14a", "cb1a_ff")]
BAR_NODES = ["c28", "c14a"]
BAR = [(1.9, False), (2.1, True)]
ORDERS = [("c18", "b28"), ("b28", "c18"), ("c24a", "b14a"), ("b14a", "c24a")]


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


def cases(plain):
    """{case: (cells, extra lines)} of every run but the plain one."""
    out = {}
    for node, _ in KNOWN:
        out[("known", node)] = (PAIRS, f"Cknown {node} 0 20f")
    for node in BAR_NODES:
        for pct, _ in BAR:
            x = imbalance_for(plain, NODE[node][0], pct)
            out[("bar", node, pct)] = (PAIRS, f"Cknown {node} 0 {x:.4f}f")
    for first, second in ORDERS:
        big = imbalance_for(plain, NODE[first][0], 3.0)
        small = imbalance_for(plain, NODE[second][0], 1.0)
        out[("order", first, second)] = (PAIRS, f"Cbig {first} 0 {big:.4f}f\n"
                                                 f"Csmall {second} 0 {small:.4f}f")
    for mv in (0.6, -0.6):
        out[("dvbe", mv)] = (planted(f"{mv}m"), "")
    out[("dvbe", 50)] = (planted("50m"), "")
    out[("missing", "n8")] = (cells("pl_diffpair_n4_nx1", "pl_diffpair_n4_nx1_abba"), "")
    out[("missing", "abba")] = (cells("pl_diffpair_n8_nx1", "pl_diffpair_n4_nx1"), "")
    return out


@pytest.fixture(scope="module")
def runs(plain, tmp_path_factory):
    """{case: the run's figures, or the RuntimeError that failed it}, side by side."""
    root = tmp_path_factory.mktemp("pair_runs")
    todo = cases(plain)

    def one(k, key):
        text, extra = todo[key]
        try:
            return run(DECK, root / f"run{k}", text, extra=extra)[0]
        except RuntimeError as exc:
            return exc

    with ThreadPoolExecutor(max_workers=len(os.sched_getaffinity(0))) as pool:
        jobs = {key: pool.submit(one, k, key) for k, key in enumerate(todo)}
        return {key: job.result() for key, job in jobs.items()}


def values_of(runs, key):
    """The figures of the run `key`; its RuntimeError raised again when it failed."""
    got = runs[key]
    if isinstance(got, RuntimeError):
        raise got
    return got


def test_plain_pair_is_balanced(plain):
    # no mismatch, a symmetric schematic: equal node capacitances, no VBE difference
    assert abs(plain["dvbe_mv"]) < 0.01
    assert plain["cimb_pct"] < 0.01
    assert plain["cimb4_abba_pct"] < 0.01
    assert 5 < plain["cc1_ff"] < 500


@pytest.mark.parametrize("node,figure", KNOWN)
def test_known_capacitor_is_read_within_1pct(plain, runs, node, figure):
    values = values_of(runs, ("known", node))
    assert values[figure] - plain[figure] == pytest.approx(20.0, rel=0.01)


@pytest.mark.parametrize("node", BAR_NODES)
@pytest.mark.parametrize("pct,over", BAR)
def test_just_inside_and_past_the_2pct_bar(runs, node, pct, over):
    figure = NODE[node][1]
    values = values_of(runs, ("bar", node, pct))
    assert values[figure] == pytest.approx(pct, abs=0.03)
    assert (values[figure] > 2.0) is over


@pytest.mark.parametrize("first,second", ORDERS)
def test_cimb_is_the_larger_of_collectors_and_bases_in_both_orders(runs, first, second):
    # the first node gets 3 % worth, the second 1 % (both of one cell): that cell's figure must be
    # the 3 % one either way, and the other cells' figures stay balanced
    figure = NODE[first][1]
    values = values_of(runs, ("order", first, second))
    assert values[figure] == pytest.approx(3.0, abs=0.05)
    others = {"cimb_pct", "cimb4_pct", "cimb4_abba_pct"} - {figure}
    assert all(values[f] < 0.01 for f in others), values


@pytest.mark.parametrize("offset_mv", [0.6, -0.6])
def test_dvbe_returns_a_planted_offset_with_its_sign(runs, offset_mv):
    values = values_of(runs, ("dvbe", offset_mv))
    assert values["dvbe_mv"] == pytest.approx(offset_mv, abs=0.01)
    assert abs(values["dvbe4_mv"]) < 0.01


def test_offset_outside_the_sweep_fails_the_run(runs):
    # 50 mV is past the +-30 mV sweep: no balance point, so no figure may come out
    with pytest.raises(RuntimeError):
        values_of(runs, ("dvbe", 50))


def test_missing_dut_fails_the_run(runs):
    with pytest.raises(RuntimeError):
        values_of(runs, ("missing", "n8"))


def test_missing_abba_dut_fails_the_run(runs):
    with pytest.raises(RuntimeError):
        values_of(runs, ("missing", "abba"))
