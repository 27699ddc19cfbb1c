"""Tests of study/kickback.py: the kick's pickers, the hand checks' card reader, the bank's
transfer resistances and estimate, the decks' inputs and the committed records.

Two tests run ngspice (about 10 s together on one core): the hand check at one point (tt, no
stage, VIN at the middle tap -2 mV, R_tap 8 ohm): the card's base-collector capacitance times the
measured rate of the input device's collector times R_tap against the simulated kick, both
senses. A test that needs ngspice or the kit fails when either is missing.
"""
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import slice_point  # noqa: E402
from study import kickback, standin  # noqa: E402

CASES = ROOT / "tests" / "cases" / "kickback"
CORNERS = ("tt", "slow_hot", "fast_cold")
HAND_LO, HAND_HI = 0.67, 1.5   # the hand check's band: a factor of 2 either way falls outside


# ---- pickers

@pytest.mark.parametrize("up, down, expect", [(0.3, -0.5, ("down", 0.5)),
                                              (0.5, -0.3, ("up", 0.5)),
                                              (0.2, 0.1, ("up", 0.2)),        # both above zero
                                              (-0.1, -0.4, ("down", 0.4))])
def test_peak_takes_the_larger_magnitude_and_names_it(up, down, expect):
    assert kickback.peak(up, down) == expect


def test_peak_fails_on_garbled_values():
    with pytest.raises(RuntimeError, match="garbled"):
        kickback.peak(-0.5, 0.3)
    for bad in (float("nan"), float("inf"), "0.1", None):
        with pytest.raises(RuntimeError):
            kickback.peak(bad, -0.1)


def test_worst_in_either_order():
    a = {"klo": 0.2, "khi": 0.5, "flo": 0.3}
    assert kickback.worst(a) == ("khi", 0.5)
    assert kickback.worst(dict(reversed(list(a.items())))) == ("khi", 0.5)
    for bad in ({}, {"a": float("nan")}, {"a": True}):
        with pytest.raises(ValueError):
            kickback.worst(bad)


def test_levels_come_from_the_point():
    p = slice_point.load(slice_point.START)
    lev = kickback.levels(p)
    lo, hi = slice_point.full_scale(p)
    mid = slice_point.tap(p, "mid")
    assert lev == {"klo": mid - 0.002, "khi": mid + 0.002, "flo": lo, "fhi": hi}


def _figures(**over):
    f = {}
    for x, (hi, lo) in dict(klo=(0.3, -1.0), khi=(0.3, -1.1), flo=(0.4, -0.9),
                            fhi=(0.2, -1.2)).items():
        f[f"kick_{x}_max_mv"], f[f"kick_{x}_min_mv"] = hi, lo
    f.update(feed_up_max_mv=2.3, feed_up_min_mv=-0.2, feed_up_left_mv=-0.01,
             feed_down_max_mv=0.03, feed_down_min_mv=-0.8, feed_down_left_mv=-0.03,
             tap_static_shift_mv=-0.005, vce_st_clk_b_v=1.45, vce_fhi_clk_b_v=1.58,
             vcs_st_clk_b_v=1.16, vcs_fhi_rx_a_v=1.22)
    f.update(over)
    return f


def test_point_takes_the_worst_level_sense_and_step_in_either_order():
    p = kickback.point_from_figures(_figures())
    assert (p["kick_level"], p["kick_sense"], p["kick_mv"]) == ("fhi", "down", 1.2)
    assert (p["feed_way"], p["feedthrough_mv"]) == ("down", 0.03)
    assert p["feed_peak_mv"] == 2.3
    assert (p["vce_device"], p["vce_max_v"]) == ("fhi_clk_b", 1.58)
    assert (p["vce_steady_device"], p["vce_steady_v"]) == ("fhi_rx_a", 1.22)
    # swap: an up peak at klo becomes the largest, the up step leaves more, the down step peaks
    q = kickback.point_from_figures(_figures(kick_fhi_min_mv=-0.5, kick_klo_max_mv=1.3,
                                             feed_up_left_mv=-0.05, feed_down_max_mv=3.0))
    assert (q["kick_level"], q["kick_sense"], q["kick_mv"]) == ("klo", "up", 1.3)
    assert (q["feed_way"], q["feedthrough_mv"]) == ("up", 0.05)
    assert q["feed_peak_mv"] == 3.0


def test_point_fails_on_missing_or_garbled_figures():
    f = _figures()
    del f["kick_khi_min_mv"]
    with pytest.raises(RuntimeError, match="no figure"):
        kickback.point_from_figures(f)
    with pytest.raises(RuntimeError, match="nan"):
        kickback.point_from_figures(_figures(feed_up_left_mv=float("nan")))
    with pytest.raises(RuntimeError, match="garbled"):
        kickback.point_from_figures(_figures(feed_up_left_mv=5.0))      # outside [min, max]
    with pytest.raises(RuntimeError, match="garbled"):
        kickback.point_from_figures(_figures(kick_klo_max_mv=-2.0))     # max below min
    f = {k: v for k, v in _figures().items() if not k.startswith("vcs_")}
    with pytest.raises(RuntimeError, match="no vcs_"):
        kickback.point_from_figures(f)


def test_mechanism_figures_fail_when_garbled():
    names = ("klo",)
    f = {"i_klo_max_ua": 5.0, "i_klo_min_ua": -9.0, "q_klo_fall_max_fc": 0.02,
         "q_klo_fall_min_fc": -0.03, "q_klo_rise_max_fc": 0.02, "q_klo_rise_min_fc": -0.04,
         "cm_klo_pp_mv": 100.0, "cm_klo_rate_max": 6.0, "cm_klo_rate_min": -14.0,
         "ir_klo_pp_mv": 9.0, "ir_klo_rate_max": 1.0, "ir_klo_rate_min": -1.0,
         "col_klo_pp_mv": 3.7, "col_klo_rate_max": 0.6, "col_klo_rate_min": -0.2,
         "ep_klo_pp_mv": 3.6, "ep_klo_rate_max": 0.45, "ep_klo_rate_min": -0.2,
         "st_klo_pp_mv": 3.7, "st_klo_rate_max": 0.6, "st_klo_rate_min": -0.2,
         "vbc_klo_v": -0.05, "c_tap_klo_ff": 18.0, "vce_klo_clk_b_v": 1.3,
         "vcs_klo_clk_b_v": 1.2}
    got = kickback.mechanism_from_figures(f, names, n_stage=2)
    assert got["klo"]["i_min_ua"] == -9.0 and got["vce"]["vce_max_v"] == 1.3
    assert math.isnan(kickback.mechanism_from_figures(f, names, n_stage=0)["klo"]["st_pp_mv"])
    with pytest.raises(RuntimeError, match="not positive"):
        kickback.mechanism_from_figures(dict(f, c_tap_klo_ff=0.0), names, 2)
    with pytest.raises(RuntimeError, match="garbled"):
        kickback.mechanism_from_figures(dict(f, cm_klo_rate_max=-20.0), names, 2)
    with pytest.raises(RuntimeError, match="no figure"):
        kickback.mechanism_from_figures({k: v for k, v in f.items() if k != "vbc_klo_v"},
                                        names, 2)


# ---- the card and the hand sum

def test_card_reads_the_kit_and_the_corner():
    tt = kickback.card_cbc_params("tt")
    sh = kickback.card_cbc_params("slow_hot")
    # the card's Nx = 1 values (x 0.25 of its Nx = 4 numbers), cjc and cjep scaled by vbic_cjc
    assert tt["cbco"] == pytest.approx(2.36e-15 * 0.25)
    assert tt["cjc"] == pytest.approx(1.53e-15 * 0.25) and tt["pc"] == 0.558
    assert sh["cjc"] / tt["cjc"] == pytest.approx(sh["cjep"] / tt["cjep"])
    assert sh["cbco"] == tt["cbco"]
    with pytest.raises(ValueError):
        kickback.card_cbc_params("nokit")


def test_card_reads_the_base_emitter_capacitances():
    tt = kickback.card_cbe_params("tt")
    assert tt["cbeo"] == pytest.approx(8.0e-16 * 0.25 ** 0.975)
    assert tt["cje"] == pytest.approx(8.418e-15 * 0.25 ** 0.975) and tt["pe"] == 0.92
    with pytest.raises(ValueError, match="no nosuch"):
        kickback.card_params("tt", ("nosuch",))


def test_cbe_form_and_its_limit():
    par = dict(cbeo=1e-15, cje=2e-15, pe=1.0, me=0.5)
    assert kickback.cbe_ff(0.0, par, units=2) == pytest.approx(6.0)
    assert kickback.cbe_ff(0.75, par) == pytest.approx(1 + 2 * 2)
    assert kickback.cbe_ff(0.8 * (1 - 1e-9), par) > 0                 # just inside
    with pytest.raises(ValueError):
        kickback.cbe_ff(0.8 * (1 + 1e-9), par)                         # just past
    # 10 fF carrying 20 V/ns through 8 ohm: 200 uA, 1.6 mV
    assert kickback.hand_feed_mv(10.0, 20.0, 8.0) == pytest.approx(1.6)


def test_cbc_form_and_its_limit():
    par = dict(cbco=1e-15, cjc=1e-15, cjep=2e-15, pc=0.5, mc=0.5)
    assert kickback.cbc_ff(0.0, par) == pytest.approx(4.0)
    assert kickback.cbc_ff(-1.5, par, units=4) == pytest.approx(4 * (1 + 3 / 2))
    assert kickback.cbc_ff(0.4 * (1 - 1e-9), par) > kickback.cbc_ff(0.0, par)   # just inside
    with pytest.raises(ValueError):
        kickback.cbc_ff(0.4 * (1 + 1e-9), par)                                   # just past
    with pytest.raises(ValueError):
        kickback.cbc_ff(-0.5, par, units=0)


def test_hand_kick_follows_the_collector_in_both_senses():
    # 10 fF, 10 V/ns rising and -5 V/ns falling: 100 uA and -50 uA; through 100 ohm the tap
    # follows: 10 mV up, 5 mV down
    assert kickback.hand_kick_mv(10.0, 10.0, -5.0, 100.0) == pytest.approx((10.0, -5.0))


# ---- the bank

def _nodal(n, a, j):
    """Voltage at tap a per ampere drawn out of tap j of n 1-ohm segments, by a nodal solve."""
    g = np.zeros((n - 1, n - 1))
    for k in range(n):
        for i in (k - 1, k):
            if 0 <= i < n - 1:
                g[i, i] += 1
        if 1 <= k <= n - 2:
            g[k - 1, k] -= 1
            g[k, k - 1] -= 1
    i = np.zeros(n - 1)
    i[j - 1] = 1.0
    return np.linalg.solve(g, i)[a - 1]


@pytest.mark.parametrize("a, j, n", [(10, 10, 20), (10, 3, 20), (3, 10, 20), (1, 19, 20)])
def test_transfer_against_a_nodal_solve(a, j, n):
    assert kickback.transfer(a, j, n) == pytest.approx(_nodal(n, a, j), rel=1e-9)


def test_bank_taps_and_size_from_the_point():
    p = slice_point.load(slice_point.START)
    taps = kickback.bank_taps(2, p)
    a, n = kickback.ladder_size(2, p)
    assert (a, n) == (10, 20) and sorted(taps) == list(range(1, 20))
    assert taps[a] == pytest.approx(slice_point.tap(p, "mid"))
    lo, hi = slice_point.full_scale(p)
    assert taps[2] == pytest.approx(lo) and taps[18] == pytest.approx(hi)
    assert [taps[j] for j in range(3, 18)] == pytest.approx(slice_point.taps(p))
    with pytest.raises(ValueError):
        kickback.transfer(0, 3, 20)


def test_bank_estimate_weights_and_senses():
    t = np.linspace(0, 1e-9, 101)
    spike, dip = np.zeros_like(t), np.zeros_like(t)
    spike[70] = 1e-6                                         # 1 uA drawn at 700 ps
    dip[80] = -2e-6                                          # 2 uA given back at 800 ps
    up, down = kickback.bank_estimate(t, [spike, dip], [5.0, 2.0], 0.6e-9, 1e-9)
    assert (up, down) == pytest.approx((4e-6, -5e-6))        # 2 x 2 uA up, 5 x 1 uA down
    up, down = kickback.bank_estimate(t, [dip, spike], [2.0, 5.0], 0.6e-9, 1e-9)
    assert (up, down) == pytest.approx((4e-6, -5e-6))
    assert kickback.bank_estimate(t, [spike], [5.0], 0.75e-9, 1e-9) == (0.0, 0.0)  # outside
    with pytest.raises(ValueError):
        kickback.bank_estimate(t, [spike], [1.0, 2.0])
    with pytest.raises(ValueError):
        kickback.bank_estimate(t, [spike[:-1]], [1.0])
    with pytest.raises(ValueError):
        kickback.bank_estimate(t, [spike], [1.0], 2e-9, 3e-9)


def test_wrdata_reader(tmp_path):
    f = tmp_path / "bank.dat"
    f.write_text("0 1 0 2\n1e-12 3 1e-12 4\n")
    t, cur = kickback.read_wrdata(f, 2)
    assert list(t) == [0, 1e-12] and list(cur[1]) == [2, 4]
    with pytest.raises(RuntimeError):
        kickback.read_wrdata(f, 3)
    f.write_text("0 1 0 nan\n1e-12 3 1e-12 4\n")
    with pytest.raises(RuntimeError):
        kickback.read_wrdata(f, 2)
    with pytest.raises(OSError):
        kickback.read_wrdata(tmp_path / "none.dat", 2)


# ---- decks

def test_decks_refuse_bad_inputs():
    with pytest.raises(ValueError):
        kickback.clocked_deck(0, "tt")
    with pytest.raises(ValueError):
        kickback.clocked_deck(100, "tt", names=("klo",))          # the step needs flo, fhi
    with pytest.raises(ValueError):
        kickback.clocked_deck(100, "tt", names=("klo", "klo"), step=False)
    with pytest.raises(ValueError):
        kickback.clocked_deck(100, "nokit")
    with pytest.raises(ValueError):
        kickback.clocked_deck(100, "tt", n_stage=4)
    with pytest.raises(ValueError):
        kickback.bank_deck("tt", 1.6, 5.0, [0, 3])                 # tap 0 is a reference
    with pytest.raises(ValueError):
        kickback.bank_deck("tt", 1.6, 5.0, [3, 3])


def test_decks_take_the_point_and_count_every_device():
    deck = kickback.clocked_deck(64, "tt", n_stage=2)
    assert "vvsrc vsrc 0 dc {tap_mid}" in deck and "start_levels.inc" in deck
    assert "pulse({ck_hi} {ck_lo}" in deck
    for x in ("klo", "khi", "flo", "fhi", "st"):
        for d in list(standin.devices(2)) + ["rx_a", "rx_b"]:
            assert f"vce_{x}_{d}_v" in deck
    assert "xcbp vdd cp op" in kickback.clocked_deck(64, "tt", n_stage=1)
    assert "xcbp" not in kickback.clocked_deck(64, "tt", n_stage=0)


# ---- records

def test_records_missing_or_garbled_fail():
    rows, notes = kickback.read_rows(CASES / "table_small.csv", kickback.TABLE_FIELDS, "t")
    assert len(rows) == 2 and rows[1]["kick_sense"] == "up" and rows[0]["n_stage"] == 0
    with pytest.raises(FileNotFoundError):
        kickback.read_rows(CASES / "none.csv", kickback.TABLE_FIELDS, "t")
    with pytest.raises(RuntimeError, match="not a number"):
        kickback.read_rows(CASES / "table_garbled.csv", kickback.TABLE_FIELDS, "t")
    with pytest.raises(RuntimeError, match="not a t"):
        kickback.read_rows(CASES / "table_no_header.csv", kickback.TABLE_FIELDS, "t")
    with pytest.raises(RuntimeError, match="fields"):
        kickback.read_rows(CASES / "table_short_row.csv", kickback.TABLE_FIELDS, "t")


def _records():
    rows, notes = kickback.read_rows(kickback.TABLE, kickback.TABLE_FIELDS, "kickback table")
    mech, _ = kickback.read_rows(kickback.MECHANISM, kickback.MECH_ROW, "mechanism")
    return rows, notes, mech


def test_committed_records_cover_the_study():
    rows, notes, mech = _records()
    assert notes[0].startswith("# made by: python3 study/kickback.py --record")
    assert {(r["corner"], int(r["n_stage"]), r["r_tap"]) for r in rows} == {
        (c, s, float(r)) for c in CORNERS for s in kickback.STAGES for r in kickback.R_TAPS}
    assert {(r["corner"], int(r["n_stage"]), r["level"]) for r in mech
            if r["c_iref_pf"] == 0} == {
        (c, s, x) for c in CORNERS for s in kickback.STAGES for x in kickback.LEVEL_NAMES}
    assert {r["corner"] for r in mech if r["c_iref_pf"] > 0} == set(CORNERS)
    text = kickback.report()
    assert text.startswith("# Kickback at the ladder tap") and "**R_seg = " in text
    assert kickback.REPORT.read_text() == text, "study/kickback.md is stale: rerun the script"


def _within(sim, hand):
    return hand != 0 and HAND_LO <= sim / hand <= HAND_HI


def test_hand_check_from_the_records():
    """The report's hand check (tt, no stage, klo, 8 ohm): C_bc from the card times the
    recorded collector rates times R_tap against the recorded kick, each sense."""
    rows, _, mech = _records()
    h = kickback.hand_check(rows, mech, *kickback.HAND_AT)
    assert _within(h["sim_up_mv"], h["hand_up_mv"]), h
    assert _within(h["sim_down_mv"], h["hand_down_mv"]), h


def test_feedthrough_hand_check_from_the_records():
    """The report's feedthrough check (tt, the point's stage, 8 ohm): the card's base-emitter
    capacitance of the VREF side times VIN's slew times R_tap against the recorded peak."""
    rows, _, _ = _records()
    h = kickback.hand_feed(rows, *kickback.HAND_FEED_AT)
    assert _within(h["sim_mv"], h["hand_mv"]), h


def test_hand_band_catches_a_factor_of_2_and_a_swapped_sense():
    assert _within(1.0, 1.0) and not _within(1.0, 2.0) and not _within(2.0, 1.0)
    assert not _within(-1.0, 1.0)


def test_bank_check_against_the_estimate():
    """The ngspice run of the bank on a ladder (recorded) against the estimate from the slices'
    currents and the transfer resistances: the larger sense within 0.67 to 1.5, same sense."""
    rows, _ = kickback.read_rows(kickback.BANK_CHECK, kickback.BANK_CHECK_FIELDS, "bank check")
    r = rows[0]
    assert r["slices"] >= 5
    sim = kickback.peak(r["kick_up_mv"], r["kick_down_mv"])
    est = kickback.peak(r["est_up_mv"], r["est_down_mv"])
    assert sim[0] == est[0] and HAND_LO <= sim[1] / est[1] <= HAND_HI, (sim, est)


# ---- ngspice: the hand check at one point, run here

def test_hand_check_runs(tmp_path):
    """tt, no stage, VIN at the middle tap -2 mV: the tap's kick through 8 ohm (R C about 0.2 ps)
    against the card's C_bc x the collector's rates x 8 ohm, both senses."""
    corner, stage, level, r_tap = kickback.HAND_AT
    m = kickback.mechanism_from_figures(
        kitsim_run(kickback.source_deck(corner, stage, (level,)), tmp_path / "src"),
        (level,), stage)[level]
    k = kickback.point_from_figures(
        kitsim_run(kickback.clocked_deck(r_tap, corner, stage, (level,), False),
                   tmp_path / "kick"), (level,), False)
    c = kickback.cbc_ff(m["vbc_v"], kickback.card_cbc_params(corner),
                        standin.sizes()["n_pre"])
    up, down = kickback.hand_kick_mv(c, m["col_rate_max"], m["col_rate_min"], r_tap)
    assert _within(k[f"kick_{level}_up_mv"], up), (k, up)
    assert _within(k[f"kick_{level}_down_mv"], down), (k, down)


def kitsim_run(deck, folder):
    from study import kitsim
    return kitsim.run(deck, folder)[0]


# ---- the gate-filter lever (record_levers, lever_summary)

def _lever(kind, corner, r_gate, level, up, down, feed=0.01):
    return dict(kind=kind, corner=corner, r_gate=r_gate, level=level, up_mv=up, down_mv=down,
                feedthrough_mv=feed if kind == "lone" else float("nan"), vce_max_v=1.3,
                vce_device="flo_clk_b")


@pytest.mark.parametrize("order", [1, -1])
def test_lever_summary_takes_the_worst_level_and_bank_row_in_either_order(order):
    rows = [_lever("lone", "tt", 0.0, "klo", 0.30, -0.10), _lever("lone", "tt", 0.0, "flo", 0.20,
                                                                   -0.64),
            _lever("lone", "tt", 5e3, "klo", 0.05, -0.02), _lever("lone", "tt", 5e3, "flo", 0.10,
                                                                   -0.01),
            _lever("bank", "tt", 5e3, "khi", 0.04, -0.02), _lever("bank", "tt", 5e3, "flo", 0.03,
                                                                   -0.10)][::order]
    lone, bank = kickback.lever_summary(rows, kick_max=0.5)
    assert lone[("tt", 0.0)] == ("flo down", pytest.approx(0.64))
    assert lone[("tt", 5e3)] == ("flo up", pytest.approx(0.10))
    assert bank["bank"] == ("flo down", pytest.approx(0.10))
    # 0.5 mV over 0.10 mV per ohm of segment: 5 ohm; 16 x 32 mV over 16 segments of 5 ohm: 6.4 mA
    assert bank["r_seg"] == pytest.approx(5.0)
    assert bank["current_ma"] == pytest.approx(6.4)


def test_lever_summary_just_past_the_margin_moves_the_segment():
    rows = [_lever("lone", "tt", 5e3, "klo", 0.1, -0.1), _lever("bank", "tt", 5e3, "khi", 0.1001,
                                                                -0.05)]
    _, bank = kickback.lever_summary(rows, kick_max=0.5)
    assert bank["r_seg"] < 5.0


def test_lever_summary_needs_both_kinds():
    with pytest.raises(RuntimeError, match="lone and bank"):
        kickback.lever_summary([_lever("lone", "tt", 0.0, "klo", 0.1, -0.1)])
    with pytest.raises(RuntimeError, match="lone and bank"):
        kickback.lever_summary([_lever("bank", "tt", 5e3, "khi", 0.1, -0.1)])


def test_levers_record_missing_or_garbled_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        kickback.read_levers(tmp_path / "none.csv")
    head = "# made by: test\n# note\n" + ",".join(kickback.LEVER_FIELDS) + "\n"
    good = "lone,tt,0,klo,0.3,-0.1,0.01,1.3,flo_clk_b\n"
    for bad, match in (("lone,tt,0,klo,x,-0.1,0.01,1.3,flo_clk_b\n", "not a number"),
                       ("lone,tt,0,klo,0.3,-0.1,nan,1.3,flo_clk_b\n", "not finite"),
                       ("side,tt,0,klo,0.3,-0.1,0.01,1.3,flo_clk_b\n", "not lone or bank"),
                       ("lone,tt,0,klo,0.3,-0.1,0.01\n", "fields")):
        path = tmp_path / "levers.csv"
        path.write_text(head + good + bad)
        with pytest.raises(RuntimeError, match=match):
            kickback.read_levers(path)
    path.write_text(head + good + "bank,tt,5000,khi,0.04,-0.02,nan,1.3,b10_clk_b\n")
    rows, _ = kickback.read_levers(path)
    assert math.isnan(rows[1]["feedthrough_mv"])


def test_gate_resistor_puts_the_preamp_tail_leg_on_its_own_gate():
    text = standin.standin(r_gate=5e3)
    assert "xrg iref irefp vss sa_rgate_w1p00_l" in text
    assert "xmirp irefp ep vss sa_mirrorleg_w10p00_l1p50_u8" in text
    assert "xmir iref etl qp qn vss sa_tailmirror_w10p00_l1p50_r1_12_3_3" in text
    assert "xrg" not in standin.standin()
    with pytest.raises(ValueError, match="r_gate"):
        standin.sizes(r_gate=-1.0)


def test_committed_levers_record_reads():
    rows, notes = kickback.read_levers()
    lone, bank = kickback.lever_summary(rows)
    assert notes[0].startswith("# made by: python3 study/kickback.py --record levers")
    # the filter lowers the lone slice's kick at every corner where both were run
    for (corner, r_gate), (_, v) in lone.items():
        if r_gate > 0:
            assert v < lone[(corner, 0.0)][1]
    assert bank["r_seg"] > 0
