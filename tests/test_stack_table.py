"""Tests of design/stack_table.py: the slice's stack table (architecture 3.1; design review F1,
F11, K1, K2).

The ngspice tests rebuild the whole table of the committed point (design/slice_sizes.json) at
tt, slow_hot and fast_cold, operating points and clocked runs (nine ngspice runs, one thread, in
about 35 s on one core), and hold the committed design/stack_table.csv to it within 30 mV; one
more operating-point run at fast_cold with ngspice's default gmin shows why gmin is pinned. The
rest read the committed table, the kit's card and test inputs in tests/cases/stack_table/. A test
that needs ngspice or the kit fails when either is missing.
"""
import copy
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import slice_point  # noqa: E402
from design import stack_table as st  # noqa: E402
from measure import vce as vce_meter  # noqa: E402
from study import kitsim  # noqa: E402

CASES = ROOT / "tests" / "cases" / "stack_table"
CORNERS = ("tt", "slow_hot", "fast_cold")
NODES = ("vdd", "xs.op", "xs.on", "xs.cn", "xs.cp", "xs.ep", "xs.lp", "xs.ln", "xs.ca", "xs.cb",
         "xs.etl", "qp_s", "qn_s", "ibias", "rxca_s", "rxcb_s", "rxe_s", "vrx")
NPN = ("xpre.a", "xpre.b", "xcbn", "xcbp", "xtrk.a", "xtrk.b", "xcrs.a", "xcrs.b", "xclk.a",
       "xclk.b", "xfp", "xfn", "xrxa_s", "xrxb_s")
LEGS = ("xmir.xmr", "xmir.xm1", "xmir.xm2", "xmir.xm3", "xmir.xm4")


@pytest.fixture(scope="module")
def committed():
    return st.read()


@pytest.fixture(scope="module")
def fresh(tmp_path_factory):
    """The whole table rebuilt by ngspice at the three corners."""
    return st.build(slice_point.load(), CORNERS, jobs=1,
                    folder=tmp_path_factory.mktemp("stack_table"))


def _moved(rows, key, dv):
    out = copy.deepcopy(rows)
    for r in out:
        if (r["corner"], r["case"], r["kind"], r["name"]) == key:
            r["value_v"] += dv
            return out
    raise AssertionError(f"no entry {key}")


# ---- the committed table against a fresh schematic .op (ngspice)

def test_committed_table_holds_against_a_fresh_run(committed, fresh):
    assert st.compare(committed, fresh) == []
    assert len(committed) == len(fresh)


@pytest.mark.parametrize("dv", [0.040, -0.040])
@pytest.mark.parametrize("key", [("fast_cold", "tap_top/vin_lo", "node", "xs.cn"),
                                 ("slow_hot", "tap_lo/vin_hi", "vbc", "xcbn"),
                                 ("tt", "tap_mid/vin_hi", "vce_ckhi", "xclk.b")])
def test_an_entry_moved_by_40_mv_fails_against_the_fresh_run(committed, fresh, key, dv):
    diffs = st.compare(_moved(committed, key, dv), fresh)
    assert len(diffs) == 1 and diffs[0].startswith(" ".join(key) + ":")


def test_the_fresh_run_refuses_nothing(fresh):
    assert st.refusals(fresh) == []
    assert st.refuse(fresh) is None


def test_default_gmin_moves_the_off_sides_stage_emitter(committed, tmp_path):
    # architecture 3.1: the off side's stage emitter floats; with ngspice's default gmin it
    # reads tens of mV lower, past the table's 30 mV, which is why the table pins gmin
    rows = st.static_rows(slice_point.load(), "fast_cold", tmp_path, gmin="1e-12")
    mine = [r for r in committed if r["corner"] == "fast_cold" and r["kind"] != "trip"
            and r["kind"] not in st.PHASES]
    diffs = st.compare(mine, [r for r in rows if r["kind"] != "trip"])
    assert any(d.startswith("fast_cold tap_top/vin_lo node xs.cn:") for d in diffs)
    assert any(d.startswith("fast_cold tap_lo/vin_hi node xs.cp:") for d in diffs)


# ---- the comparison

def test_compare_agrees_with_itself_and_within_tolerance(committed):
    assert st.compare(committed, committed) == []
    key = ("tt", "tap_mid/trip", "node", "xs.op")
    assert st.compare(committed, _moved(committed, key, 0.029)) == []
    assert st.compare(committed, _moved(committed, key, -0.029)) == []


@pytest.mark.parametrize("dv", [0.040, -0.040])
def test_compare_fails_on_an_entry_moved_by_40_mv_either_way(committed, dv):
    key = ("slow_hot", "tap_mid/vin_lo", "vds", "xmir.xm1")
    for a, b in ((committed, _moved(committed, key, dv)), (_moved(committed, key, dv), committed)):
        diffs = st.compare(a, b)
        assert len(diffs) == 1 and diffs[0].startswith("slow_hot tap_mid/vin_lo vds xmir.xm1:")


def test_compare_fails_on_a_missing_or_doubled_entry(committed):
    short = committed[:-1]
    assert st.compare(committed, short) == [" ".join(
        (committed[-1]["corner"], committed[-1]["case"], committed[-1]["kind"],
         committed[-1]["name"])) + ": only in the committed table"]
    assert st.compare(short, committed)[0].endswith("only in the fresh run")
    with pytest.raises(ValueError, match="twice"):
        st.compare(committed + committed[:1], committed)


# ---- the committed table: complete, within its limits, read back as written

def test_committed_table_is_complete(committed):
    lv = st.levels(slice_point.load(), "tt")
    assert st.vce_limit() == 1.5
    for corner in CORNERS:
        mine = [r for r in committed if r["corner"] == corner]
        static = {(r["case"], r["kind"], r["name"]) for r in mine}
        for case, vref, vin in st.cases(slice_point.load(), corner):
            for n in NODES:
                assert (case, "node", n) in static
            for n in NPN:
                assert (case, "vce", n) in static
            for n in LEGS:
                assert (case, "vds", n) in static
            for n in ("xcbn", "xcbp"):
                assert (case, "vbc", n) in static
        for kind in st.PHASES:
            got = {(r["case"], r["name"]) for r in mine if r["kind"] == kind}
            assert got == {(f"tap_mid/{i}", n) for i in st.INPUTS for n in NPN}
        trips = [r for r in mine if r["kind"] == "trip"]
        assert [r["case"] for r in trips] == [f"{t}/trip" for t in st.TAPS]
        assert all(abs(r["value_v"]) < 1e-4 for r in trips)
    # the cases' levels are the point's
    r = next(r for r in committed if r["case"] == "tap_top/vin_lo")
    assert (r["vref_v"], r["vin_v"]) == (pytest.approx(lv["tap_top"]), pytest.approx(lv["vin_lo"]))


def test_committed_table_refuses_nothing_and_names_its_tightest(committed):
    assert st.refusals(committed) == []
    tight = st.tightest(committed)
    assert set(tight) == set(CORNERS)
    for corner, r in tight.items():
        others = [x["margin_v"] for x in committed
                  if x["corner"] == corner and x["margin_v"] is not None]
        assert r["margin_v"] == min(others) and r["margin_v"] > 0


def test_write_then_read_gives_the_rows_back(committed, tmp_path):
    path = tmp_path / "table.csv"
    st.write(committed, path)
    again = st.read(path)
    assert st.compare(committed, again, tol=1e-6) == []
    assert path.read_text().splitlines()[0].startswith(f"# Generated by `{st.COMMAND}`")


@pytest.mark.parametrize("name", ["bad_number.csv", "unknown_kind.csv", "short_row.csv",
                                  "no_header.csv", "no_command.csv", "limit_without_margin.csv",
                                  "not_finite.csv", "no_rows.csv", "garbled.csv",
                                  "hand_written.csv"])
def test_a_garbled_table_fails(name):
    with pytest.raises((ValueError, RuntimeError)):
        st.read(CASES / name)


def test_a_missing_table_fails(tmp_path):
    with pytest.raises(FileNotFoundError, match="stack table"):
        st.read(tmp_path / "stack_table.csv")


# ---- refusals: a case just past each limit, the entry named

def _one(kind, value, limit, rule, name="xpre.a", nodes="xs.cn xs.ep"):
    return st.entry("slow_hot", "tap_top/vin_lo", 1.88, 1.4, kind, name, nodes, value, limit,
                    rule)


@pytest.mark.parametrize("kind", ["vce", "vce_ckhi", "vce_cklo"])
def test_vce_just_past_the_limit_is_refused(kind):
    limit = st.vce_limit()
    found = st.refusals([_one(kind, 1.501, limit, "max")])
    assert len(found) == 1
    assert found[0].startswith(f"slow_hot tap_top/vin_lo {kind} xpre.a (xs.cn xs.ep): 1.5010 V")
    assert "over the limit 1.5000 V" in found[0]
    assert st.refusals([_one(kind, 1.499, limit, "max")]) == []
    assert st.refusals([_one(kind, 1.5, limit, "max")]) == []      # on the limit passes
    with pytest.raises(st.Refused, match="xpre.a"):
        st.refuse([_one(kind, 1.499, limit, "max"), _one(kind, 1.501, limit, "max")])


def test_vds_just_under_the_limit_is_refused():
    found = st.refusals([_one("vds", 0.299, st.VDS_MIN_V, "min", "xmir.xm1", "xs.ep 0")])
    assert len(found) == 1
    assert "vds xmir.xm1 (xs.ep 0): 0.2990 V, under the limit 0.3000" in found[0]
    assert st.refusals([_one("vds", 0.301, st.VDS_MIN_V, "min", "xmir.xm1", "xs.ep 0")]) == []


def test_stage_forward_bias_just_past_its_limit_is_refused():
    limit = st.stage_limit(slice_point.load(), "slow_hot")
    past = _one("vbc", limit + 0.001, limit, "max", "xcbn", "vdd xs.on")
    found = st.refusals([past])
    assert len(found) == 1 and found[0].startswith("slow_hot tap_top/vin_lo vbc xcbn (vdd xs.on)")
    assert st.refusals([_one("vbc", limit - 0.001, limit, "max", "xcbn", "vdd xs.on")]) == []


def test_an_entry_needs_a_rule_with_its_limit():
    with pytest.raises(ValueError):
        st.entry("tt", "c", 1, 1, "vce", "x", "a b", 1.0, 1.5)
    with pytest.raises(ValueError):
        st.entry("tt", "c", 1, 1, "vce", "x", "a b", 1.0, None, "max")


# ---- picks in both orders

def test_tightest_picks_the_least_margin_in_either_order():
    a = _one("vce", 1.40, 1.5, "max", "xclk.b")           # margin 0.10
    b = _one("vds", 0.45, 0.3, "min", "xmir.xm1")         # margin 0.15
    c = st.entry("slow_hot", "x", 1, 1, "node", "xs.op", "xs.op", 2.4)   # no limit
    assert st.tightest([a, b, c])["slow_hot"] is a
    assert st.tightest([c, b, a])["slow_hot"] is a
    d = dict(_one("vce", 1.2, 1.5, "max"), corner="tt")
    assert st.tightest([a, d]) == {"slow_hot": a, "tt": d}
    with pytest.raises(ValueError):
        st.tightest([c])


def test_largest_picks_the_largest_clocked_vce_in_either_order():
    a = _one("vce_ckhi", 1.31, 1.5, "max", "xclk.b")
    b = _one("vce_cklo", 1.29, 1.5, "max", "xclk.a")
    s = _one("vce", 1.45, 1.5, "max", "xrxa_s")           # a static row: not a clocked run
    assert st.largest([a, b, s]) is a
    assert st.largest([s, b, a]) is a
    with pytest.raises(ValueError):
        st.largest([s])


# ---- the saturation criterion from the kit's VBIC card

def test_card_reads_the_kits_npn13g2_unit():
    card = st.npn_card("hbt_typ")
    assert card["is"] == pytest.approx(4.81e-17 * 0.25)
    assert card["re"] == pytest.approx(7.13 * 4)
    assert card["rth"] == pytest.approx(3.26e3 * 4 ** 0.9)
    assert st.npn_card("hbt_wcs")["is"] == pytest.approx(4.81e-17 * 0.25 * 0.74)
    # at the card's own temperature the mapping changes nothing
    m = st.vbic_at(card, card["tnom"])
    assert m["is"] == pytest.approx(card["is"]) and m["ibci"] == pytest.approx(card["ibci"])
    assert st.vbic_at(card, 125)["is"] > 1e3 * card["is"]


def test_card_that_does_not_read_fails(tmp_path):
    with pytest.raises(ValueError, match="no is"):
        st.npn_card("hbt_typ", path=CASES / "card_no_is.lib")
    with pytest.raises(ValueError, match="no section"):
        st.npn_card("hbt_nokit")
    text = (kitsim.MODELS / "sg13g2_hbt_mod.lib").read_text(errors="replace")
    bad = tmp_path / "card.lib"
    bad.write_text(text.replace("+ is = '4.81E-17*(Nx*0.25)*vbic_is'",
                                "+ is = '4.81E-17*open(Nx)'", 1))
    with pytest.raises(ValueError, match="not an expression"):
        st.npn_card("hbt_typ", path=bad)


@pytest.mark.parametrize("corner", CORNERS)
def test_vbc_limit_is_where_the_junction_takes_a_tenth_of_the_base_current(corner):
    c = kitsim.corners()[corner]
    m = st.vbic_at(st.npn_card(c["hbt"]), c["temp"])
    ib = st.base_current(m, 0.2e-3)
    v = st.vbc_limit(m, ib)
    assert st.bc_current(m, v) == pytest.approx(0.1 * ib, rel=1e-4)
    assert st.bc_current(m, v - 0.001) < 0.1 * ib < st.bc_current(m, v + 0.001)
    with pytest.raises(ValueError):
        st.vbc_limit(m, -ib)


@pytest.mark.parametrize("section", ["hbt_typ", "hbt_wcs", "hbt_bcs"])
def test_a_hotter_junction_lowers_the_limit(section):
    card = st.npn_card(section)
    lim = []
    for t in (-40, 27, 30, 125, 130):
        m = st.vbic_at(card, t)
        lim.append(st.vbc_limit(m, st.base_current(m, 0.2e-3)))
    assert lim == sorted(lim, reverse=True) and len(set(lim)) == len(lim)


def test_stage_limit_is_lowest_hot_and_highest_cold():
    p = slice_point.load()
    lim = {c: st.stage_limit(p, c) for c in CORNERS}
    assert lim["slow_hot"] < lim["tt"] < lim["fast_cold"]
    # a forward-active stage keeps well below a VBE; a saturated one is near it
    assert 0.3 < lim["slow_hot"] and lim["fast_cold"] < 0.8


# ---- the hand check (architecture 8)

def test_hand_check_at_one_point(committed):
    p = slice_point.load()
    h = st.hand_check(p, committed)
    for name in ("on", "ep"):
        hand, table = h[name]
        assert abs(hand - table) <= st.TOLERANCE_V, (name, hand, table)
    # the figures it used: R0 from the card (the schematic's four segments, no vias), VBE of one
    # input unit at the tail over the units
    assert h["r0_ohm"] == pytest.approx(p["loads_ohm"]["r0"], rel=0.03)
    assert 0.75 < h["vbe_v"] < 0.82
    with pytest.raises(ValueError, match="tt only"):
        st.hand_check(p, committed, corner="slow_hot")


# ---- the bench's devices, nodes and deck

@pytest.fixture(scope="module")
def deck_path(tmp_path_factory):
    path = tmp_path_factory.mktemp("deck") / "run.sp"
    path.write_text(st.deck(slice_point.load(), "tt", "op"))
    return path


def test_devices_cover_every_npn13g2_the_vce_meter_finds(deck_path):
    p = slice_point.load()
    npn, mos, stage, nodes = st.devices(deck_path, "pl_follower_u2_nx1_cb")
    assert set(npn) == set(NPN) and set(mos) == set(LEGS) and set(stage) == {"xcbn", "xcbp"}
    assert stage == {"xcbn": ("vdd", "xs.on"), "xcbp": ("vdd", "xs.op")}
    assert npn["xpre.a"] == ("xs.cn", "xs.ep") and mos["xmir.xm1"] == ("xs.ep", "0")
    meter = {(c, e) for _, c, e in vce_meter.parse_netlist(deck_path) if c != e}
    assert meter == set(npn.values())
    assert set(NODES) <= set(nodes) and "0" not in nodes
    assert p["units"]["stage"] == 2


def test_a_side_whose_units_differ_fails(deck_path, tmp_path):
    text = deck_path.read_text().replace("XQA2 C1 B1 E VSS", "XQA2 C2 B1 E VSS", 1)
    bad = tmp_path / "run.sp"
    bad.write_text(text)
    with pytest.raises(ValueError, match="do not share their nodes"):
        st.devices(bad, "pl_follower_u2_nx1_cb")


def test_group_names():
    assert st._group_name("xs.xpre.xqa3") == "xpre.a"
    assert st._group_name("xs.xclk.xqb1") == "xclk.b"
    assert st._group_name("xs.xcbn.xq2") == "xcbn"
    assert st._group_name("xs.xmir.xm3") == "xmir.xm3"
    assert st._group_name("xrxa_s") == "xrxa_s"


def test_decks_hold_the_bench_as_described():
    p = slice_point.load()
    lv = st.levels(p, "fast_cold")
    op = st.deck(p, "fast_cold", "op")
    assert ".option gmin=1e-15\n" in op
    assert f"vck ck 0 dc {lv['ck_hi']:.6g}\nvckb ckb 0 dc {lv['ck_lo']:.6g}\n" in op
    assert "xs vin vref ck ckb qp_s qn_s avp avn avp avn ibias vdd 0 slice\n" in op
    assert f"iibias vdd ibias dc {p['currents_a']['ref']:.6g}\n" in op
    assert f"vvrx vrx 0 dc {p['receiver']['load_rail_v']:g}\n" in op
    assert "cornerHBT.lib hbt_bcs\n" in op and ".temp -40\n" in op
    assert op.count("\nop\n") == 9 and op.count("\ndc vvin ") == 3
    hi = st.deck(p, "fast_cold", "vce_ckhi")
    lo = st.deck(p, "fast_cold", "vce_cklo")
    assert f"vck ck 0 pulse({lv['ck_hi']:.6g} {lv['ck_lo']:.6g} 1.125e-10 2.5e-11 2.5e-11 " \
           "1e-10 2.5e-10)" in hi
    assert f"vck ck 0 pulse({lv['ck_lo']:.6g} {lv['ck_hi']:.6g} " in lo
    assert hi.count("\ntran 1e-12 1e-09 0 1e-12\n") == 3
    with pytest.raises(ValueError):
        st.deck(p, "fast_cold", "ac")
    with pytest.raises(ValueError):
        st.deck(p, "nokit", "op")


def test_vce_limit_is_the_specifications_and_fails_without_it():
    assert st.vce_limit() == 1.5
    with pytest.raises(ValueError, match="no vce"):
        st.vce_limit(CASES / "no_vce.toml")


# ---- the trip from a dc sweep

def _sweep(vin, dq):
    vin = np.asarray(vin, float)
    dq = np.asarray(dq, float)
    return vce_meter.Plot("DC transfer characteristic", "real",
                          {"v(v-sweep)": vin, "qp_s": 1.6 + dq / 2, "qn_s": 1.6 - dq / 2},
                          {"v(v-sweep)": "voltage", "qp_s": "voltage", "qn_s": "voltage"},
                          "v(v-sweep)")


@pytest.mark.parametrize("off", [0.0003, -0.0003, 0.0])
def test_trip_offset_reads_the_zero_crossing(off):
    vin = 1.656 + np.arange(-20, 21) * 1e-4
    assert st.trip_offset(_sweep(vin, 3.0 * (vin - 1.656 - off)), 1.656) == \
        pytest.approx(off, abs=1e-9)


def test_trip_offset_fails_without_one_crossing():
    vin = 1.656 + np.arange(-20, 21) * 1e-4
    with pytest.raises(ValueError, match="0 times"):
        st.trip_offset(_sweep(vin, vin - 1.0), 1.656)
    with pytest.raises(ValueError, match="2 times"):
        st.trip_offset(_sweep(vin, np.abs(vin - 1.656) - 1e-3), 1.656)
