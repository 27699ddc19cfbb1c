"""Tests of study/standin.py: the slice stand-in at any size. Each generated part is held to the
committed schematic of the primitive cell at that size (device lines; comments aside), the sizes'
checks at and just past their limits, and one operating point with the common-base stage
against a hand estimate (about 1 s of ngspice at tt)."""
import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import slice_point  # noqa: E402
from study import kitcard, kitsim, standin as sa  # noqa: E402


def _lines(text):
    return [ln.split() for ln in text.splitlines() if ln.strip() and not ln.startswith("*")]


def _cell(name):
    return _lines((ROOT / "cells" / f"{name}.spice").read_text())


@pytest.mark.parametrize("made, cell", [
    (lambda: sa.pair(4), "pl_diffpair_n4_nx1"),
    (lambda: sa.pair(8), "pl_diffpair_n8_nx1"),
    (lambda: sa.follower(1), "pl_follower_u1_nx1"),
    (lambda: sa.stage(2), "pl_follower_u2_nx1_cb"),
    (lambda: sa.rload(5.86), "pl_rload_w1p00_l5p86_u4"),
])
def test_parts_are_the_committed_cells(made, cell):
    name, text = made()
    assert name == cell
    assert _lines(text) == _cell(cell)


def test_mirror_is_the_committed_cell_but_for_its_name():
    name, text = sa.mirror([8, 12, 3, 3])
    cell = _cell("pl_tailmirror_w10p00_l1p50_r1_8_12_3_3")
    mine = _lines(text)
    assert name.endswith("r1_8_12_3_3")
    assert [ln[1:] for ln in mine[1:-1]] == [ln[1:] for ln in cell[1:-1]]
    assert mine[0][2:] == cell[0][2:]


def test_clockpair_is_the_committed_cell_without_its_signal_wire():
    cell = [ln for ln in _cell("pl_clockpair_n2_nx1_sig")]
    mine = _lines(sa.clockpair(2)[1])
    assert mine[0][2:] == [p for p in cell[0][2:] if p != "SIG"]
    assert mine[1:-1] == cell[1:-1]


def test_load_length_gives_the_resistance_by_the_card():
    for r in (300.0, 400.0, 500.0):
        seg = kitcard.segment_ohm(sa.RPPD_W, sa.load_length(r)) / sa.LOAD_SEGMENTS
        assert seg == pytest.approx(r, rel=2e-3)


def test_sizes_come_from_the_point_and_overrides():
    p = slice_point.load(slice_point.START)
    s = sa.sizes(p)
    assert (s["n_pre"], s["n_stage"], s["i_pre"], s["r0"]) == (
        p["units"]["preamp"], p["units"]["stage"], p["currents_a"]["preamp_tail"],
        p["loads_ohm"]["r0"])
    assert sa.sizes(p, n_stage=0, r0=300.0)["n_stage"] == 0


@pytest.mark.parametrize("over, match", [
    (dict(n_stage=4), "must be one of"),
    (dict(n_stage=-1), "whole number >= 0"),
    (dict(n_pre=0), "whole number >= 1"),
    (dict(n_trk=2.5), "whole number >= 1"),
    (dict(r0=0.0), "must be > 0"),
    (dict(i_pre=float("nan")), "not a number"),
    (dict(units=3), "unknown sizes"),
])
def test_bad_sizes_fail(over, match):
    with pytest.raises(ValueError, match=match):
        sa.sizes(**over)


def test_tails_must_be_whole_mirror_units():
    sa.standin(i_pre=0.8e-3)                       # 16 units
    with pytest.raises(ValueError, match="whole number of"):
        sa.standin(i_pre=0.42e-3)
    with pytest.raises(ValueError, match="whole unit counts"):
        sa.mirror([])


def test_stage_is_in_only_when_asked():
    with_stage = sa.standin(n_stage=3)
    assert "xcbn vdd cn on vss pl_follower_u3_nx1_cb" in with_stage
    assert "xpre cn cp vin vref ep vss" in with_stage
    plain = sa.standin(n_stage=0)
    assert "xcbn" not in plain and "xpre on op vin vref ep vss" in plain
    assert set(sa.devices(2)) - set(sa.devices(0)) == {"cb_a", "cb_b"}
    assert sa.devices(0)["pre_a"] == ("on", "ep")


def test_balanced_operating_point_with_the_stage(tmp_path):
    # Hand estimate: each stage side carries half the preamp tail, so its emitter (the input
    # pair's collector) sits one VBE under VDD and the input pair's VCE is VDD - VIN plus the
    # difference of the two VBEs; the outputs sit R0 x half the tail under VDD.
    p = slice_point.load(slice_point.START)
    s = sa.sizes(p)
    tap = slice_point.tap(p, "mid")
    deck = f"""stand-in operating point with the common-base stage
{kitsim.header("tt")}.include $ROOT/benches/lib/slice_levels.inc
.option gmin=1e-15
{sa.standin(p)}
vvdd vdd 0 dc {{vdd}}
vck ck 0 dc {{ck_hi}}
vckb ckb 0 dc {{ck_lo}}
vvref vref 0 dc {tap}
vvin vin 0 dc {tap}
xs vin vref ck ckb qp qn vdd 0 slice_standin
{sa.nodesets(2.5, tap, point=p)}
.control
set num_threads=1
op
let vcn = v(xs.cn)
let vop = v(xs.op)
let vep = v(xs.ep)
echo "vcn = $&vcn"
echo "vop = $&vop"
echo "vep = $&vep"
.endc
.end
"""
    f, _ = kitsim.run(deck, tmp_path)
    vt = kitsim.vt(27)
    assert f["vop"] == pytest.approx(2.5 - s["r0"] * s["i_pre"] / 2, abs=3e-3)
    vbe_stage = 2.5 - f["vcn"]
    vbe_pair = tap - f["vep"]
    # stage units carry i/2/n_stage, pair units i/2/n_pre: VBEs differ by VT ln(n_pre/n_stage)
    assert vbe_stage - vbe_pair == pytest.approx(vt * math.log(s["n_pre"] / s["n_stage"]),
                                                 abs=3e-3)
    assert 0.75 < vbe_stage < 0.95
