"""The follower bench's own measurements (benches/follower.sp), run on the schematic follower in
plain ngspice at tt: the level shift against one kit npn13G2's VBE at the same bias, both latch
levels in the written plots (which the VCE meter reads), a planted base offset read with its size
and sign, and a missing or garbled DUT, which must fail the run."""
import sys

import pytest

from benchrun import ROOT, cells, run

sys.path.insert(0, str(ROOT))
from measure import slice_point  # noqa: E402
from measure import vce  # noqa: E402

DECK = ROOT / "benches" / "follower.sp"
ONE_DEVICE = ROOT / "tests" / "cases" / "follower" / "vbe.sp"
CELL = "pl_follower_u1_nx1"
FOLLOWER = cells(CELL)
# benches/lib/slice_levels.inc at vdd = 2.5 V (benchrun's header): the latch's high and low levels,
# RL x the latch tail apart, from the slice's point (the inc is generated from it)
_POINT = slice_point.load()
VQ_HI = 2.5
VQ_LO = VQ_HI - _POINT["loads_ohm"]["rl"] * _POINT["currents_a"]["latch_tail"]


def bench(folder, cells_text, extra=""):
    """The bench deck in `folder` (tests/benchrun.py writes $ROOT out as signoff inlines the
    include)."""
    return run(DECK, folder / "run", cells_text, extra)


@pytest.fixture(scope="module")
def plain(tmp_path_factory):
    folder = tmp_path_factory.mktemp("plain")
    values, _ = bench(folder, FOLLOWER)
    return values, folder / "run"


def test_shift_is_the_vbe_of_one_device_at_the_sink_current(plain, tmp_path):
    values, _ = plain
    one, _ = run(ONE_DEVICE, tmp_path / "run", "")
    assert 600 < one["vbe_mv"] < 1000
    # 0.5 mV: a factor of 2, a swapped sign or another bias current is far outside
    assert values["shift_mv"] == pytest.approx(one["vbe_mv"], abs=0.5)


def test_both_latch_levels_are_in_the_written_plots(plain):
    values, folder = plain
    plots = vce.read_raw(folder / "follower.raw")
    assert [p.name.strip().lower() for p in plots] == ["operating point"] * 2
    vb = [float(p.vectors["v(b)"][0]) for p in plots]
    ve = [float(p.vectors["v(e)"][0]) for p in plots]
    assert vb == pytest.approx([VQ_HI, VQ_LO], abs=1e-9)
    assert values["shift_mv"] == pytest.approx(1000 * (vb[0] - ve[0]), abs=1e-3)
    assert values["shift_lo_mv"] == pytest.approx(1000 * (vb[1] - ve[1]), abs=1e-3)
    # the meter's figure, as the post script reads the run: VDD - V(E), largest at the low level
    vmax, where = vce.vce_max(vce.parse_netlist(folder / "run.sp"), plots)
    assert vmax == pytest.approx(2.5 - ve[1], abs=1e-9)
    assert where.index == 2


def test_a_planted_base_offset_is_read_with_its_sign(plain, tmp_path):
    # 10 mV in series with the base inside the cell: V(E) falls by 10 mV, shift_mv rises by 10 mV
    values, _ = plain
    core = FOLLOWER.replace(CELL, "core")
    planted = core + f"""
.subckt {CELL} B E VDD VSS
Vplant B Bi dc 10m
Xcore Bi E VDD VSS core
.ends
"""
    got, _ = bench(tmp_path, planted)
    assert got["shift_mv"] - values["shift_mv"] == pytest.approx(10.0, abs=0.1)
    assert got["shift_lo_mv"] - values["shift_lo_mv"] == pytest.approx(10.0, abs=0.1)


def test_missing_dut_fails_the_run(tmp_path):
    with pytest.raises(RuntimeError, match="unknown subckt"):
        bench(tmp_path, "")


def test_garbled_dut_fails_the_run(tmp_path):
    # the cell with three ports where the bench connects four
    garbled = FOLLOWER.replace(f".subckt {CELL} B E VDD VSS", f".subckt {CELL} B E VDD", 1)
    assert garbled != FOLLOWER
    with pytest.raises(RuntimeError, match="Too many parameters for subcircuit"):
        bench(tmp_path, garbled)
