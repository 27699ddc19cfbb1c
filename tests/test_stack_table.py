"""Tests of design/stack_table.py: the slice's stack table (architecture 3.1; design review F1,
F11, K1, K2).

The ngspice tests rebuild the whole table of the committed point (design/slice_sizes.json) at
tt, slow_hot and fast_cold, operating points and clocked runs (nine ngspice runs), and hold the
committed design/stack_table.csv to it within 30 mV; one more run of the operating points at
fast_cold with ngspice's default gmin (no trip sweeps) shows why gmin is pinned. The ten runs go
side by side, once for the whole file, one thread each, as many at a time as this process has
cores. The rest read the committed table, the kit's card and test inputs in
tests/cases/stack_table/. A test that needs ngspice or the kit fails when either is missing.
"""
import concurrent.futures
import copy
import math
import os
import re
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


# issue 22 item 3: at the committed point the cross pair, held off by the clock in track, is
# forward-biased base-collector by the latch's swing (0.19-0.22 V) at 71 nA a unit at slow_hot,
# past its limit at that current (0.158 V). A finding for the design, kept as a strict xfail
CROSS_PAIR_FINDING = pytest.mark.xfail(
    strict=True, reason="issue 22 item 3 finding: the cross pair (xcrs.a, xcrs.b), off in track, "
    "is 59 mV past its saturation limit at slow_hot (V(B) - V(C) 0.217 V against 0.158 V at "
    "71 nA a unit)")


def _jobs(runs):
    """ngspice runs side by side: one a core this process may use, at most `runs`."""
    return max(1, min(runs, len(os.sched_getaffinity(0))))


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    """(the whole table rebuilt by ngspice at the three corners, the fast_cold operating points
    at ngspice's default gmin without trip sweeps), the runs side by side: build's nine on the
    cores this process may use, the gmin run beside them."""
    folder = tmp_path_factory.mktemp("stack_table")
    p = slice_point.load()
    with concurrent.futures.ThreadPoolExecutor(max_workers=1) as side:
        gmin = side.submit(st.static_rows, p, "fast_cold", folder / "gmin", None, "1e-12",
                           False)
        rows = st.build(p, CORNERS, jobs=_jobs(9), folder=folder / "table")
        return rows, gmin.result()


@pytest.fixture(scope="module")
def fresh(runs):
    return runs[0]


def _moved(rows, key, dv, field="value_v"):
    """A copy of rows with the entry `key` (corner, case, kind, name) moved by dv in `field`."""
    out = copy.deepcopy(rows)
    for r in out:
        if (r["corner"], r["case"], r["kind"], r["name"]) == key:
            r[field] += dv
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


@CROSS_PAIR_FINDING
def test_the_fresh_run_refuses_nothing(fresh):
    assert st.refusals(fresh) == []
    assert st.refuse(fresh) is None


def test_the_fresh_runs_limits_follow_each_units_current(fresh):
    # every vbc row's limit is unit_limit at the unit current the run read for it, and that
    # current is the unit's own: the VIN side at full scale carries the whole preamp tail over
    # its units (alpha and the tail leg's VDS move it by a few %, a factor of 2 would not pass)
    p = slice_point.load()
    vbc = [r for r in fresh if r["kind"] == "vbc"]
    assert len(vbc) == len(CORNERS) * 9 * len(NPN)
    for corner in CORNERS:
        c = kitsim.corners()[corner]
        card = st.npn_card(c["hbt"])
        for r in (r for r in vbc if r["corner"] == corner):
            assert r["limit_v"] == pytest.approx(
                st.unit_limit(card, c["temp"], r["ic_a"], st.vce_limit()), abs=1e-6)
    on = {(r["corner"], r["name"]): r["ic_a"] for r in vbc if r["case"] == "tap_mid/vin_hi"}
    per_unit = p["currents_a"]["preamp_tail"] / p["units"]["preamp"]
    for corner in CORNERS:
        assert on[(corner, "xpre.a")] == pytest.approx(per_unit, rel=0.03)
        assert on[(corner, "xpre.b")] < 1e-3 * per_unit          # the off side
        assert on[(corner, "xcbn")] == pytest.approx(per_unit * p["units"]["preamp"]
                                                     / p["units"]["stage"], rel=0.03)


def test_default_gmin_moves_the_off_sides_stage_emitter(committed, runs):
    # architecture 3.1: the off side's stage emitter floats; with ngspice's default gmin it
    # reads tens of mV lower, past the table's 30 mV, which is why the table pins gmin
    rows = runs[1]
    assert not any(r["kind"] == "trip" for r in rows) and len(rows) > 0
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
def test_compare_fails_on_a_limit_moved_by_40_mv_either_way(committed, dv):
    # a saturation limit follows its unit's current, so the comparison holds limits too
    key = ("slow_hot", "tap_top/vin_lo", "vbc", "xpre.b")
    moved = _moved(committed, key, dv, field="limit_v")
    for a, b in ((committed, moved), (moved, committed)):
        diffs = st.compare(a, b)
        assert len(diffs) == 1 and diffs[0].startswith(
            "slow_hot tap_top/vin_lo vbc xpre.b: limit committed")
    assert st.compare(committed, _moved(committed, key, 0.029 * dv / 0.040, field="limit_v")) == []
    gone = copy.deepcopy(committed)
    next(r for r in gone if r["kind"] == "vce")["limit_v"] = None
    assert len(st.compare(committed, gone)) == 1 and "fresh none" in st.compare(committed, gone)[0]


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
            for n in NPN:
                assert (case, "vbc", n) in static
        for kind in st.PHASES:
            got = {(r["case"], r["name"]) for r in mine if r["kind"] == kind}
            assert got == {(f"tap_mid/{i}", n) for i in st.INPUTS for n in NPN}
        trips = [r for r in mine if r["kind"] == "trip"]
        assert [r["case"] for r in trips] == [f"{t}/trip" for t in st.TAPS]
        assert all(abs(r["value_v"]) < 1e-4 for r in trips)
        # a unit current on every vbc row and on no other
        assert all((r["ic_a"] is not None) == (r["kind"] == "vbc") for r in mine)
    # the cases' levels are the point's
    r = next(r for r in committed if r["case"] == "tap_top/vin_lo")
    assert (r["vref_v"], r["vin_v"]) == (pytest.approx(lv["tap_top"]), pytest.approx(lv["vin_lo"]))


@CROSS_PAIR_FINDING
def test_committed_table_refuses_nothing(committed):
    assert st.refusals(committed) == []
    assert all(r["margin_v"] > 0 for r in st.tightest(committed).values())


def test_committed_table_names_its_tightest(committed):
    tight = st.tightest(committed)
    assert set(tight) == set(CORNERS)
    for corner, r in tight.items():
        others = [x["margin_v"] for x in committed
                  if x["corner"] == corner and x["margin_v"] is not None]
        assert r["margin_v"] == min(others)


def test_committed_table_refuses_only_the_cross_pair_finding(committed):
    # what the strict xfails above stand for, and nothing else: every refusal is the cross pair
    # at slow_hot, off in track, base-collector forward by the latch's swing
    found = st.refusals(committed)
    assert found and all(re.match(r"slow_hot tap_\w+/vin_\w+ vbc xcrs\.[ab] ", f) for f in found)


def test_write_then_read_gives_the_rows_back(committed, tmp_path):
    path = tmp_path / "table.csv"
    st.write(committed, path)
    again = st.read(path)
    assert st.compare(committed, again, tol=1e-6) == []
    got = [(r["ic_a"] is None, r["ic_a"] or 0.0) for r in again]
    assert got == [(r["ic_a"] is None, pytest.approx(r["ic_a"] or 0.0, rel=1e-6))
                   for r in committed]
    assert path.read_text().splitlines()[0].startswith(f"# Generated by `{st.COMMAND}`")


@pytest.mark.parametrize("name, why", [
    ("bad_number.csv", "is not a number"), ("unknown_kind.csv", "unknown kind"),
    ("short_row.csv", "fields"), ("no_header.csv", "not a stack table"),
    ("no_command.csv", "not a stack table"), ("limit_without_margin.csv", "a limit without"),
    ("not_finite.csv", "not finite"), ("no_rows.csv", "holds no rows"),
    ("garbled.csv", "not a stack table"), ("hand_written.csv", "does not name the command"),
    ("vbc_without_current.csv", "unit current"), ("current_on_vce.csv", "unit current"),
    ("old_header.csv", "not a stack table")])
def test_a_garbled_table_fails(name, why):
    with pytest.raises((ValueError, RuntimeError), match=why):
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
    c = kitsim.corners()["slow_hot"]
    limit = st.unit_limit(st.npn_card(c["hbt"]), c["temp"], 0.2e-3, st.vce_limit())
    past = _one("vbc", limit + 0.001, limit, "max", "xcbn", "vdd xs.on")
    past["ic_a"] = 0.2e-3
    found = st.refusals([past])
    assert len(found) == 1 and found[0].startswith("slow_hot tap_top/vin_lo vbc xcbn (vdd xs.on)")
    assert found[0].endswith(f"over the limit {limit:.4f} V at 0.0002 A a unit")
    assert st.refusals([_one("vbc", limit - 0.001, limit, "max", "xcbn", "vdd xs.on")]) == []


def _pushed(rows, key, dv):
    """A copy of rows with the entry `key` set dv (V) past its own limit (dv < 0: inside it),
    its margin recomputed as the table computes it."""
    out = copy.deepcopy(rows)
    for k, r in enumerate(out):
        if (r["corner"], r["case"], r["kind"], r["name"]) == key:
            moved = st.entry(r["corner"], r["case"], r["vref_v"], r["vin_v"], r["kind"],
                             r["name"], r["nodes"], r["limit_v"] + dv, r["limit_v"], "max")
            out[k] = dict(r, value_v=moved["value_v"], margin_v=moved["margin_v"])
            return out
    raise AssertionError(f"no entry {key}")


@pytest.mark.parametrize("key", [("slow_hot", "tap_lo/vin_hi", "vbc", "xpre.a"),
                                 ("slow_hot", "tap_top/vin_lo", "vbc", "xpre.b"),
                                 ("slow_hot", "tap_lo/vin_hi", "vbc", "xtrk.a"),
                                 ("tt", "tap_top/vin_lo", "vbc", "xtrk.b"),
                                 ("fast_cold", "tap_mid/trip", "vbc", "xrxa_s")])
def test_a_vbc_entry_other_than_the_stage_just_past_its_limit_is_refused(committed, key):
    # issue 22 item 3: the input pair's VIN side at the top of the range and the track pair's
    # on side are forward-biased base-collector; every npn13G2 side has its own limit now. The
    # device's rows at every corner and case, one of them moved 1 mV past its limit or inside it
    mine = [r for r in committed if r["name"] == key[-1]]
    past = st.refusals(_pushed(mine, key, 0.001))
    assert len(past) == 1 and past[0].startswith(" ".join(key) + " (")
    with pytest.raises(st.Refused, match=re.escape(" ".join(key))):
        st.refuse(_pushed(mine, key, 0.001))
    assert st.refusals(_pushed(mine, key, -0.001)) == []
    assert st.refuse(_pushed(mine, key, -0.001)) is None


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


def test_least_margins_pick_each_devices_least_in_either_order():
    a = _one("vbc", 0.20, 0.40, "max", "xtrk.a")                     # margin 0.20
    b = dict(_one("vbc", 0.25, 0.40, "max", "xtrk.a"), case="tap_lo/vin_hi")   # margin 0.15
    d = dict(_one("vbc", 0.10, 0.50, "max", "xtrk.a"), corner="tt")  # margin 0.40
    e = _one("vbc", 0.30, 0.40, "max", "xpre.a")                     # margin 0.10
    v = _one("vce", 1.45, 1.5, "max", "xtrk.a")                      # another kind
    for rows in ([a, b, d, e, v], [v, e, d, b, a]):
        per = st.least_margins(rows)
        assert per["xtrk.a"]["slow_hot"] is b and per["xtrk.a"]["tt"] is d
        assert per["xpre.a"] == {"slow_hot": e}
        assert st.least_of(per["xtrk.a"]) is b
    assert st.least_of({"tt": d, "slow_hot": b}) is b
    assert st.least_of({"slow_hot": b, "tt": d}) is b
    with pytest.raises(ValueError):
        st.least_margins([v])
    with pytest.raises(ValueError):
        st.least_of({})


def test_the_text_gives_each_devices_least_saturation_margin(committed):
    lines = st.saturation_lines(committed)
    assert len(lines) == 1 + len(NPN)
    per = st.least_margins(committed)
    for name in NPN:
        line = next(ln for ln in lines[1:] if ln.split()[0] == name)
        w = st.least_of(per[name])
        assert f"{w['margin_v'] * 1e3:+.0f} at {w['corner']} {w['case']}" in line
        for c in CORNERS:
            assert f"{c} {per[name][c]['margin_v'] * 1e3:+.0f} ({per[name][c]['case']})" in line
    assert "\n".join(lines) in st.text(committed)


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
    # the VBIC device inside the kit's npn13G2, whose collector current the table saves
    text = (kitsim.MODELS / "sg13g2_hbt_mod.lib").read_text(errors="replace")
    sub = re.search(r"(?ims)^\.subckt\s+npn13G2\s(.*?)^\.ends", text).group(1)
    assert [m.lower() for m in re.findall(r"(?m)^(Q\w+)\s", sub)] == [st.NPN_Q]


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


def _unit_limit(corner, ic):
    c = kitsim.corners()[corner]
    return st.unit_limit(st.npn_card(c["hbt"]), c["temp"], ic, st.vce_limit())


def test_unit_limit_is_lowest_hot_and_highest_cold():
    lim = {c: _unit_limit(c, 0.2e-3) for c in CORNERS}
    assert lim["slow_hot"] < lim["tt"] < lim["fast_cold"]
    # a forward-active unit keeps well below a VBE; a saturated one is near it
    assert 0.3 < lim["slow_hot"] and lim["fast_cold"] < 0.8


@pytest.mark.parametrize("corner", CORNERS)
def test_less_current_lowers_the_limit_and_none_leaves_no_forward_bias(corner):
    lim = [_unit_limit(corner, ic) for ic in (4e-4, 2e-4, 1e-4, 1e-7, 1e-12)]
    assert lim == sorted(lim, reverse=True) and len(set(lim)) == len(lim) and lim[-1] > 0
    # twice the current: about NR Vt ln 2 higher where the reverse transport term sets it
    vt = kitsim.vt(kitsim.corners()[corner]["temp"])
    assert 0.5 * vt * math.log(2) < lim[0] - lim[1] < 1.5 * vt * math.log(2)
    assert _unit_limit(corner, 0.0) == 0.0 and _unit_limit(corner, -1e-9) == 0.0
    for bad in (float("nan"), None, True):
        with pytest.raises(ValueError):
            _unit_limit(corner, bad)
    with pytest.raises(ValueError):
        st.unit_limit(st.npn_card("hbt_typ"), 27, 1e-4, 0.0)


def _hand_limit(ic):
    """The saturation limit of one npn13G2 unit (Nx = 1) at tt carrying ic, worked from the
    kit's card as typed here from sg13g2_hbt_mod.lib (hbt_typ: every vbic_* scale 1):
    T = 27 C + rth ic 1.5 V; each saturation current mapped to T as VBIC maps it,
    I(T) = I (rT^X exp(-EA (1 - rT) / Vt))^(1/N); VBE = NF Vt ln(ic / IS + 1);
    IB = IBEI (exp(VBE / (NEI Vt)) - 1) + IBEN (exp(VBE / (NEN Vt)) - 1); the limit is the VBC
    where IBCI (exp(VBC / (NCI Vt)) - 1) + IBCN (exp(VBC / (NCN Vt)) - 1)
    + IS (exp(VBC / (NR Vt)) - 1) = 0.1 IB (bisection)."""
    q_over_k = 1.602176634e-19 / 1.380649e-23
    rth = 3.26e3 * 4 ** 0.9                   # K/W at Nx = 1
    dt = rth * ic * 1.5
    t0 = 300.15
    t = t0 + dt
    vt = t / q_over_k
    rt = t / t0

    def at(i, x, ea, n):
        return i * (rt ** x * math.exp(-ea * (1 - rt) / vt)) ** (1 / n)

    nf, nr = 1.018 * (1 + 1.5e-4 * dt), 1.01 * (1 + 1.5e-4 * dt)
    i_s = at(4.81e-17 * 0.25, 2.30, 1.056, 1.018)
    ibei, iben = at(1.9e-19 * 0.25, 3.30, 1.056, 1.066), at(4.0e-16 * 0.25, 3.30, 1.12, 2.00)
    ibci, ibcn = at(1.5e-20 * 0.25, 3.30, 1.12, 1.103), at(1.0e-15 * 0.25, 3.30, 1.12, 1.96)
    vbe = nf * vt * math.log(ic / i_s + 1)
    ib = ibei * math.expm1(vbe / (1.066 * vt)) + iben * math.expm1(vbe / (2.00 * vt))

    def excess(v):
        return (ibci * math.expm1(v / (1.103 * vt)) + ibcn * math.expm1(v / (1.96 * vt))
                + i_s * math.expm1(v / (nr * vt)) - 0.1 * ib)

    lo, hi = 0.0, 1.0
    for _ in range(60):
        mid = (lo + hi) / 2
        lo, hi = (mid, hi) if excess(mid) < 0 else (lo, mid)
    return (lo + hi) / 2


def test_the_limit_at_one_point_against_a_hand_calculation(committed):
    # tt, middle tap, VIN at vin_hi: the VIN side's units carry the whole preamp tail, 80 uA
    # each. The hand calculation (_hand_limit): T = 27 + 11.35 kK/W x 80 uA x 1.5 V = 28.36 C,
    # VBE 0.776 V, IB 85 nA (beta 943), and at the limit the reverse transport term IS exp(VBC / (NR Vt))
    # carries nearly all of the 8.5 nA (IBCN 9 pA, IBCI 0.5 pA): 0.530 V. Twice the current
    # moves it by 15 mV, a swapped heating sign by 4.5 mV
    p = slice_point.load()
    ic = p["currents_a"]["preamp_tail"] / p["units"]["preamp"]
    hand = _hand_limit(ic)
    assert 0.50 < hand < 0.56
    assert _unit_limit("tt", ic) == pytest.approx(hand, abs=1e-4)
    assert abs(_hand_limit(2 * ic) - hand) > 0.010
    r = next(r for r in committed if (r["corner"], r["case"], r["kind"], r["name"])
             == ("tt", "tap_mid/vin_hi", "vbc", "xpre.a"))
    assert r["ic_a"] == pytest.approx(ic, rel=0.03)
    assert r["limit_v"] == pytest.approx(_hand_limit(r["ic_a"]), abs=2e-4)
    assert r["limit_v"] == pytest.approx(hand, abs=1e-3)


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
    npn, mos, junctions, units, nodes = st.devices(deck_path)
    assert set(npn) == set(NPN) and set(mos) == set(LEGS) and set(junctions) == set(NPN)
    assert junctions["xcbn"] == ("vdd", "xs.on") and junctions["xcbp"] == ("vdd", "xs.op")
    assert junctions["xpre.a"] == ("vin", "xs.cn") and junctions["xtrk.a"] == ("xs.op", "xs.ln")
    assert junctions["xcrs.a"] == ("xs.ln", "xs.lp") and junctions["xfp"] == ("xs.lp", "vdd")
    assert junctions["xrxa_s"] == ("qp_s", "rxca_s")
    assert units["xpre.a"] == [f"xs.xpre.xqa{k}" for k in range(1, 11)]
    assert {g: len(u) for g, u in units.items()} == {
        "xpre.a": 10, "xpre.b": 10, "xcbn": 2, "xcbp": 2, "xtrk.a": 3, "xtrk.b": 3, "xcrs.a": 2,
        "xcrs.b": 2, "xclk.a": 2, "xclk.b": 2, "xfp": 1, "xfn": 1, "xrxa_s": 1, "xrxb_s": 1}
    assert st.current_vector("xs.xpre.xqa1") == "@q.xs.xpre.xqa1.qnpn13g2[ic]"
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
        st.devices(bad)


def test_unit_currents_read_each_units_saved_current_and_fail_without_one():
    units = ["xs.xtrk.xqa1", "xs.xtrk.xqa2"]
    vecs = {f"i({st.current_vector(u)})": np.array([ic]) for u, ic in zip(units, (2e-4, 1e-4))}
    plot = vce_meter.Plot("Operating Point", "real", vecs, {k: "current" for k in vecs},
                          next(iter(vecs)))
    assert st.unit_currents(plot, units) == [2e-4, 1e-4]
    assert st.unit_currents(plot, units[::-1]) == [1e-4, 2e-4]
    with pytest.raises(ValueError, match="no collector current of xs.xtrk.xqa3"):
        st.unit_currents(plot, units + ["xs.xtrk.xqa3"])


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
    assert ".control\nset num_threads=1\nsave all @CURRENTS@\n" in op
    bare = st.deck(p, "fast_cold", "op", trips=False)
    assert bare.count("\nop\n") == 9 and "\ndc " not in bare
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
