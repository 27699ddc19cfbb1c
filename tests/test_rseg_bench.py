"""The segment bench's own measurements (benches/rseg.sp), run on the schematic segments in plain
ngspice: each resistance against the kit's sheet and head resistance (tests/rppd_card.py), the
chain against four segments, a planted series resistance read with its size, and a missing or
garbled DUT, which must fail the run."""
import pytest

import rppd_card
from benchrun import ROOT, cells, run

DECK = ROOT / "benches" / "rseg.sp"
SEG, LADDER, CHAIN = "pl_rseg_w2p00_l0p50", "pl_rseg_w4p00_l0p50", "pl_rseg_chain4_w2p00_l0p50"
# the sized slice's half segment R1/2, the bench's fourth DUT (figure r150_ohm)
HALF = "pl_rseg_w2p00_l0p89"
SEGS = cells(SEG, LADDER, CHAIN, HALF)


@pytest.fixture(scope="module")
def plain(tmp_path_factory):
    values, _ = run(DECK, tmp_path_factory.mktemp("plain"), SEGS)
    return values


def test_segments_are_the_cards(plain):
    # 260 ohm/sq x 0.5 / 2.012 + 2 x 35 / 2 = 99.6 ohm; 260 x 0.5 / 4.012 + 2 x 35 / 4 = 49.9 ohm
    assert plain["r_ohm"] == pytest.approx(rppd_card.segment_ohm(2.0, 0.5), rel=2e-3)
    assert plain["r_ladder_ohm"] == pytest.approx(rppd_card.segment_ohm(4.0, 0.5), rel=2e-3)
    # 260 x 0.89 / 2.012 + 2 x 35 / 2 = 150.0 ohm
    assert plain["r150_ohm"] == pytest.approx(rppd_card.segment_ohm(2.0, 0.89), rel=2e-3)


def test_chain_is_four_segments(plain):
    assert plain["r_chain_ohm"] == pytest.approx(4 * plain["r_ohm"], rel=1e-4)


def _planted(cell, ohm):
    """The committed cell renamed `core`, and `cell` redefined as `ohm` in series with it."""
    return cells(cell).replace(cell, "core") + f"""
.subckt {cell} A B VSS
Rplant A Ai {ohm}
Xcore Ai B VSS core
.ends
"""


def test_a_planted_series_resistance_is_read(plain, tmp_path):
    # 10 ohm more in the 100 ohm segment: r_ohm moves by 10 ohm, the others not at all
    planted = _planted(SEG, 10) + cells(LADDER, CHAIN, HALF)
    values, _ = run(DECK, tmp_path, planted)
    assert values["r_ohm"] - plain["r_ohm"] == pytest.approx(10.0, rel=1e-3)
    assert values["r_ladder_ohm"] == pytest.approx(plain["r_ladder_ohm"], rel=1e-6)
    assert values["r150_ohm"] == pytest.approx(plain["r150_ohm"], rel=1e-6)
    # the chain is built of the same cell, so it carries the plant four times
    assert values["r_chain_ohm"] - plain["r_chain_ohm"] == pytest.approx(40.0, rel=1e-3)


def test_a_planted_series_resistance_in_the_half_segment_is_read(plain, tmp_path):
    # 2 ohm more in the 150 ohm segment: r150_ohm moves by 2 ohm, the others not at all
    planted = cells(SEG, LADDER, CHAIN) + _planted(HALF, 2)
    values, _ = run(DECK, tmp_path, planted)
    assert values["r150_ohm"] - plain["r150_ohm"] == pytest.approx(2.0, rel=1e-3)
    for other in ("r_ohm", "r_ladder_ohm", "r_chain_ohm"):
        assert values[other] == pytest.approx(plain[other], rel=1e-6)


@pytest.mark.parametrize("present", [(SEG, LADDER), (SEG, LADDER, CHAIN)],
                         ids=["chain_and_half_missing", "half_missing"])
def test_missing_dut_fails_the_run(tmp_path, present):
    with pytest.raises(RuntimeError):
        run(DECK, tmp_path, cells(*present))


def test_garbled_dut_fails_the_run(tmp_path):
    with pytest.raises(RuntimeError):
        run(DECK, tmp_path, SEGS.replace("XR1 A B VSS rppd", "XR1 A B VSS nokit_rppd", 1))
