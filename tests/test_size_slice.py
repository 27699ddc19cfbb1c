"""Tests of design/size_slice.py and design/slice_cells.py: the generated point, schematics and
levels file, the cells they may use, and the sizing's own checks (power, budget)."""
import copy
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from design import size_slice, slice_cells  # noqa: E402
from measure import slice_point  # noqa: E402


@pytest.fixture
def point():
    return copy.deepcopy(slice_point.check(size_slice.CHOSEN))


def test_committed_files_are_the_generated_ones():
    done = subprocess.run([sys.executable, "design/size_slice.py", "--check"], cwd=ROOT,
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr


def test_check_fails_on_a_stale_file(tmp_path, monkeypatch):
    stale = tmp_path / "slice.spice"
    stale.write_text(size_slice.SLICE_CELL.read_text().replace("Xtrk", "Xtrack"))
    monkeypatch.setattr(size_slice, "SLICE_CELL", stale)
    monkeypatch.setattr(size_slice, "ROOT", tmp_path)
    with pytest.raises(SystemExit, match="stale"):
        size_slice.check()


def test_the_committed_point_is_the_chosen_one():
    assert slice_point.load() == slice_point.check(size_slice.CHOSEN)


def _instances(text):
    """[(name, cell)] of the X lines inside the subcircuit."""
    out = []
    for line in text.splitlines():
        if line[:1] in "Xx":
            parts = line.split()
            out.append((parts[0], parts[-1]))
    return out


def test_the_slice_is_built_only_from_committed_primitives(point):
    text = slice_cells.slice_text(point, "cmd")
    inst = _instances(text)
    assert len(inst) == 15
    for name, cell in inst:
        assert cell.startswith("pl_"), name
        assert (ROOT / "cells" / f"{cell}.spice").is_file(), cell
    assert re.search(r"^\.subckt slice VIN VREF CK CKB QP QN AVLP AVLN AVRP AVRN IBIAS VDD VSS$",
                     text, re.M)
    # no device line outside the primitives: every element line is an instance
    body = text[text.index(".subckt"):text.index(".ends")].splitlines()[1:]
    assert all(l.startswith(("X", "*")) for l in body if l.strip())


def test_the_cells_follow_the_point(point):
    n = slice_cells.cell_names(point)
    assert n["pre"] == "pl_diffpair_n10_nx1" and n["trk"] == "pl_diffpair_n3_nx1"
    assert n["crs"] == "pl_diffpair_n2_nx1" and n["cb"] == "pl_follower_u2_nx1_cb"
    assert n["mir"] == "pl_tailmirror_w10p00_l1p50_r1_16_10_2_2"
    assert n["r0"] == "pl_rload_w1p00_l4p33_u4" and n["rl"] == "pl_rload_w1p00_l5p86_u4"
    assert n["r1h"] == "pl_rseg_w2p00_l0p89"
    # the mirror's legs in the order the slice wires them: preamp, latch, sink, sink
    assert slice_cells.mirror_units(point) == (16, 10, 2, 2)


@pytest.mark.parametrize("section, key, value, match", [
    ("units", "track", 5, "pl_diffpair_n5_nx1 is not committed"),
    ("units", "preamp_vref", 4, r"pl_diffpair_n10_n4_nx1 is not committed \(cells/pl_diffpair_n10_n4_nx1\.spice\)"),
    ("units", "stage", 0, "common-base stage"),
    ("loads_ohm", "r0", 350.0, "no committed R0 load cell of 350 ohm"),
    ("loads_ohm", "r1_half", 120.0, "no committed half segment cell"),
    ("currents_a", "latch_tail", 5.2e-4, "not a whole number"),
])
def test_sizes_without_a_committed_primitive_fail(point, section, key, value, match):
    point[section][key] = value
    with pytest.raises(ValueError, match=match):
        slice_cells.slice_text(point, "cmd")


def test_the_row_abuts_five_slices():
    text = slice_cells.row5_text("cmd")
    inst = [l.split() for l in text.splitlines() if l.startswith("X")]
    assert [i[0] for i in inst] == ["X1", "X2", "X3", "X4", "X5"]
    assert all(i[-1] == "slice" for i in inst)
    # each slice's right chain nodes are its right neighbour's left ones (ports 7..10)
    for a, b in zip(inst, inst[1:]):
        assert a[9:11] == b[7:9]
    assert inst[0][7:9] == ["AVLP", "AVLN"] and inst[-1][9:11] == ["AVRP", "AVRN"]
    assert inst[2][2] == "VREF3" and inst[2][11] == "IBIAS3"


def test_hand_power_of_the_point(point):
    # 50 uA + 0.8 mA + 0.5 mA + 2 x 0.1 mA = 1.55 mA at 2.5 V
    assert size_slice.power_mw(point) == pytest.approx(3.875)
    assert size_slice.power_mw(point, 2.0) == pytest.approx(3.1)


def test_power_margin_just_either_side():
    assert size_slice.power_ok(3.92)          # 2 % under 4 mW is 3.92 mW
    assert not size_slice.power_ok(3.9201)
    with pytest.raises(ValueError):
        size_slice.power_ok(-1.0)


def test_budget_just_either_side():
    assert size_slice.budget_ok(1.6)
    assert not size_slice.budget_ok(1.6001)
    with pytest.raises(ValueError):
        size_slice.budget_ok(-0.1)


def test_standin_over_gives_the_point(point):
    from study import standin
    s = standin.sizes(slice_point.load(slice_point.START), **size_slice.standin_over(point))
    assert (s["n_pre"], s["n_trk"], s["n_crs"], s["i_pre"], s["r0"]) == (10, 3, 2, 8e-4, 300.0)


def test_the_committed_report_is_the_generated_one():
    import json
    from design import stack_table
    rec = json.loads(size_slice.RECORDS.read_text())
    assert size_slice.REPORT.read_text() == size_slice.report(rec, stack_table.read()), \
        "design/slice_sizing.md is stale: run `python3 design/size_slice.py --report`"


def test_the_report_says_when_the_records_refusals_are_not_the_tables():
    import json
    from design import stack_table
    rec = json.loads(size_slice.RECORDS.read_text())
    rows = stack_table.read()
    note = "the records' stack-table refusals"
    rec["stack_refusals"] = stack_table.refusals(rows)
    assert note not in size_slice.report(rec, rows)
    rec["stack_refusals"] = stack_table.refusals(rows) + ["tt tap_mid/vin_hi vce xtrk.a (lp ca)"]
    assert note in size_slice.report(rec, rows)


def test_the_report_refuses_records_of_another_point():
    import json
    from design import stack_table
    rec = json.loads(size_slice.RECORDS.read_text())
    rec["point"]["units"]["track"] = 4
    with pytest.raises(RuntimeError, match="another point"):
        size_slice.report(rec, stack_table.read())


def _row(corner, tap, **lv):
    r = dict(corner=corner, tap=tap, wrong_jn=0, jn_hi=0.2, jn_lo=0.2)
    for o in ("hi", "lo"):
        for d in ("2", "05"):
            r[f"lvl_{o}_{d}"] = 0.2
            r[f"wrong_{o}_{d}"] = 0
    r.update(lv)
    return r


@pytest.mark.parametrize("order", [0, 1])
def test_least_memory_picks_the_least_in_either_order(order):
    rows = [_row("tt", "low", lvl_hi_05=0.130), _row("slow_hot", "mid", lvl_lo_05=0.126)]
    rows = rows if order == 0 else rows[::-1]
    least, wrong, wrong_jn = size_slice._least_memory(rows)
    assert least["0.5 mV"][0] == pytest.approx(0.126)
    assert least["0.5 mV"][1] == "slow_hot mid after lo"
    rows[0]["jn_hi"] = -0.3           # a wrong sign is the least, whatever its magnitude
    least, _, _ = size_slice._least_memory(rows)
    assert least["junction 0.5 mV"][0] == pytest.approx(-0.3)


def test_attempts_change_only_named_entries():
    q = size_slice.attempt_point({"units": {"cross": 3}})
    assert q["units"]["cross"] == 3 and q["units"]["preamp"] == size_slice.CHOSEN["units"]["preamp"]
    with pytest.raises(ValueError, match="not an entry"):
        size_slice.attempt_point({"units": {"crosss": 3}})


def _records():
    import json
    return json.loads(size_slice.RECORDS.read_text())


@pytest.mark.xfail(strict=True, reason="listed miss (issue 22 item 3): the stack table's saturation "
                   "criterion, applied to every npn13G2, refuses the cross pair at slow_hot in track "
                   "(V(B) - V(C) 0.192-0.217 V against 0.158 V at 71 nA a unit, six rows)")
def test_the_chosen_point_is_not_refused():
    assert size_slice.refusals(size_slice.CHOSEN) == []


def test_refusals_name_their_reason():
    rec = _records()
    other = size_slice.attempt_point({"units": {"track": 4}})
    assert "no records at this point" in size_slice.refusals(other, rec)[0]
    rec["stack_refusals"] = ["tt tap_mid/vin_hi vce xtrk.a (lp ca): 1.5010 V, over the limit 1.5000 V"]
    assert size_slice.refusals(size_slice.CHOSEN, rec) == rec["stack_refusals"]
    rec = _records()
    rec["stack_refusals"] = []     # the budget's own reason alone (the table's: above)
    rec["budget"]["corners"]["slow_hot"]["row5"]["rss"] = 1.6001
    assert "root-sum-square 1.600 mV" in size_slice.refusals(size_slice.CHOSEN, rec)[0]
    rec["budget"]["corners"]["slow_hot"]["row5"]["rss"] = 1.6
    assert size_slice.refusals(size_slice.CHOSEN, rec) == []


def test_write_refuses_a_refused_point(monkeypatch, tmp_path):
    monkeypatch.setattr(size_slice, "RECORDS", tmp_path / "none.json")
    with pytest.raises(SystemExit, match="no records"):
        size_slice.write()


# ---- the rppd vmax note of the report (issue 22 item 5)

def _kit_vmax():
    """(vmax set on the kit's rppd model card or None, the r3_cmc model's default in volts), read
    from the kit's files. Fails on a missing file or a default the reader cannot find."""
    import os
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech"
    lib = (kit / "ngspice" / "models" / "resistors_mod.lib").read_text().lower()
    card = lib[lib.index(".model res_rppd r3_cmc"):]
    card = card[:card.index("\n.ends")]
    m = re.search(r"\bvmax\s*=\s*(\S+)", card)
    va = (kit / "verilog-a" / "r3_cmc" / "r3_cmc.va").read_text()
    d = re.search(r"`MPRoz\(\s*vmax\s*,\s*([0-9.eE+-]+)", va)
    if d is None:
        raise LookupError("no vmax default in r3_cmc.va")
    return (m.group(1) if m else None), float(d.group(1))


def test_the_report_s_vmax_note_holds_for_the_kit():
    card, default = _kit_vmax()
    assert card is None and default == pytest.approx(9.9e9)
    # the largest voltage the note quotes lies far under the bound the warning compares
    assert all(0 < v < 3.0 for v, _ in size_slice.RPPD_MAX.values())
    assert max(v for v, _ in size_slice.RPPD_MAX.values()) < default * 1e-9
