"""The clock-pair bench's own measurements (benches/clockpair.sp), run on the schematic cell in
plain ngspice at tt: the clock-to-signal capacitance against known capacitors placed inside a
wrapper of the cell, the VCE meter (measure/vce.py) on the run's raw file against the off
collector's V(C) - V(E) that the deck prints, and a missing or garbled DUT."""
import math
import subprocess
import sys

import pytest

from benchrun import ROOT, cells, run

sys.path.insert(0, str(ROOT))
from measure import slice_point  # noqa: E402
from measure import vce  # noqa: E402

DECK = ROOT / "benches" / "clockpair.sp"
CELL = "pl_clockpair_n2_nx1_sig"
PLAIN = cells(CELL)
# slice_levels.inc at vdd = 2.5 V (benchrun's header): vq_hi is VDD, ck_lo from the slice's point
VQ_HI = 2.5
CK_LO = slice_point.clock_levels(slice_point.load(), VQ_HI)[1]
K_OVER_Q = 8.617333e-5


@pytest.fixture(scope="module")
def deck():
    """The deck itself: tests/benchrun.py writes $ROOT out as signoff inlines the include."""
    return DECK


@pytest.fixture(scope="module")
def plain(deck, tmp_path_factory):
    folder = tmp_path_factory.mktemp("plain")
    values, _ = run(deck, folder, PLAIN)
    return values, folder


def with_caps(c_ck_af, c_ckb_af):
    """The cell wrapped with known capacitors (aF; 0 = none) from CK and from CKB to SIG, on its
    own ports, so that they reach SIG only if the deck wires the ports in the documented order."""
    core = PLAIN.replace(CELL, "core_clockpair")
    caps = "".join(f"{name} {port} SIG {c}a\n" for name, port, c in
                   (("Cck", "CK", c_ck_af), ("Cckb", "CKB", c_ckb_af)) if c)
    return core + f"""
.subckt {CELL} CK CKB CA CB E VSS SIG
Xcore CK CKB CA CB E VSS SIG core_clockpair
{caps}.ends
"""


def test_schematic_has_no_clock_to_signal_coupling(plain):
    # no wiring in the schematic and no device on SIG: nothing couples
    values, _ = plain
    for name in ("coupling_af", "c_ck_sig_af", "c_ckb_sig_af"):
        assert abs(values[name]) < 0.01


@pytest.mark.parametrize("c_ck,c_ckb", [(100, 0), (0, 100), (100, 50)])
def test_known_capacitors_are_read_within_1pct(deck, tmp_path, c_ck, c_ckb):
    values, _ = run(deck, tmp_path, with_caps(c_ck, c_ckb))
    # each wire alone lands in its own figure (a swapped wire would move it), and both driven
    # together read the sum (a factor of 2 or a lost wire would not)
    for name, want in (("c_ck_sig_af", c_ck), ("c_ckb_sig_af", c_ckb),
                       ("coupling_af", c_ck + c_ckb)):
        if want:
            assert values[name] == pytest.approx(want, rel=0.01), name
        else:
            assert abs(values[name]) < 0.01, name


def test_tail_node_holds_the_mirror_leg(plain):
    values, _ = plain
    # the mirror leg under E needs 0.3 V; E sits one VBE under the high clock level (1.5 V)
    for name in ("ve_track_v", "ve_hold_v"):
        assert 0.3 < values[name] < 1.5 - 0.6, name


def test_raw_file_holds_the_two_ops_and_the_sweep(plain):
    _, folder = plain
    plots = vce.read_raw(folder / "clockpair.raw")
    assert [p.name for p in plots] == ["Operating Point", "Operating Point",
                                       "DC transfer characteristic"]
    assert all(p.kind == "real" for p in plots)


def test_printed_off_vce_is_the_raw_files_node_difference(plain):
    # op 1 is CK high (the B side off, collector CB), op 2 CKB high (the A side off, CA)
    values, folder = plain
    track, hold = vce.read_raw(folder / "clockpair.raw")[:2]
    v = lambda plot, node: float(plot.vectors[f"v({node})"][0])
    assert v(track, "cb") - v(track, "e") == pytest.approx(values["vce_off_track_v"], abs=1e-5)
    assert v(hold, "ca") - v(hold, "e") == pytest.approx(values["vce_off_hold_v"], abs=1e-5)


def test_off_vce_against_hand_estimate(plain):
    # The off side's collector settles where the stand-in device with the higher base (vq_hi,
    # one unit) carries the off clock side's current (two units), so that
    # VCE(off) = vq_hi - V(off clock) - Vt ln 2. This neglects base currents, the second
    # stand-in device and leakage; the run read 0.7 mV under it when written.
    values, _ = plain
    hand = VQ_HI - CK_LO - K_OVER_Q * (27 + 273.15) * math.log(2)
    assert values["vce_off_track_v"] == pytest.approx(hand, abs=2e-3)
    assert values["vce_off_hold_v"] == pytest.approx(hand, abs=2e-3)


def test_vce_meter_reads_the_off_clock_device(plain):
    values, folder = plain
    done = subprocess.run([sys.executable, str(ROOT / "measure" / "vce.py"),
                           str(folder / "run.sp"), str(folder / "clockpair.raw")],
                          capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stderr
    meter = float(done.stdout.split("=")[1])
    # the largest VCE is an off clock device's V(C) - V(E), at a static state or the sweep's end
    assert meter == pytest.approx(max(values["vce_off_track_v"], values["vce_off_hold_v"]),
                                  abs=1e-3)
    assert meter == pytest.approx(values["vce_clk_v"], abs=1e-3)
    # set by a clock device of the DUT, not by the latch stand-ins
    assert "max set by xdut.xqa" in done.stderr or "max set by xdut.xqb" in done.stderr


def test_missing_dut_fails_the_run(deck, tmp_path):
    with pytest.raises(RuntimeError):
        run(deck, tmp_path, "")


JUNK_RUNS = ("ngspice turns a card that starts with '%' into a comment, prints a Warning (not an "
             "Error) and runs without that device; benchrun fails only on errors")
BYTES_RUN = ("ngspice drops a card that starts with control bytes without a word in the log and "
             "runs without that device")


@pytest.mark.parametrize("garble", [
    pytest.param(lambda c: c.replace(f".subckt {CELL} CK CKB CA CB E VSS SIG",
                                     f".subckt {CELL} CK CKB CA CB E VSS"), id="port_dropped"),
    pytest.param(lambda c: c.replace(f".ends {CELL}", ""), id="no_ends"),
    pytest.param(lambda c: c[:c.index("XQB2")], id="file_cut"),
    pytest.param(lambda c: c.replace("XQB2 CB CKB E VSS npn13G2 Nx=1 le=0.9u we=0.07u",
                                     "XQB2 CB CKB"), id="card_cut"),
    pytest.param(lambda c: c.replace("XQB1 CB CKB E VSS npn13G2", "XQB1 CB CKB E VSS npn13G9"),
                 id="device_misspelt"),
    pytest.param(lambda c: c.replace("XQA2", "%%garbled%% XQA2"), id="junk_before_card",
                 marks=pytest.mark.xfail(strict=True, reason=JUNK_RUNS)),
    pytest.param(lambda c: c.replace("XQB2", "\x00\x07\xff XQB2"), id="control_bytes_before_card",
                 marks=pytest.mark.xfail(strict=True, reason=BYTES_RUN)),
])
def test_garbled_dut_fails_the_run(deck, tmp_path, garble):
    text = garble(PLAIN)
    assert text != PLAIN
    with pytest.raises(RuntimeError):
        run(deck, tmp_path, text)
