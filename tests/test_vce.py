"""Tests of measure/vce.py, the VCE meter.

Raw files are made here, in each test's tmp_path, by real ngspice with the
ihp-sg13g2 HBT models; none is committed. The circuits are the small decks
in tests/cases/vce/. A test that needs ngspice or the kit fails when either
is missing.
"""

import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import vce  # noqa: E402

CASES = ROOT / "tests" / "cases" / "vce"
METER = ROOT / "measure" / "vce.py"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KIT = PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "ngspice"

BENCH = """\
* vce meter test bench: {case}
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_typ
.include {circuit}
.control
set num_threads=1
set filetype={filetype}
set appendwrite
{analyses}
.endc
.end
"""

OP_TRAN = ["op", "write run.raw", "tran 10p 1n", "write run.raw"]


@pytest.fixture
def ngspice(tmp_path):
    """run(case, analyses, filetype) -> (deck, raw): writes a bench deck
    around tests/cases/vce/<case>.cir (or, with whole=True, copies that
    file as the deck), runs ngspice -b on it in tmp_path with one thread,
    and returns the deck and the raw file it wrote."""
    exe = shutil.which("ngspice")
    if exe is None:
        pytest.fail("ngspice is not on PATH")
    if not (KIT / "models" / "cornerHBT.lib").is_file() or not (KIT / ".spiceinit").is_file():
        pytest.fail(f"ihp-sg13g2 ngspice models not found under {KIT}")
    shutil.copy(KIT / ".spiceinit", tmp_path / ".spiceinit")
    env = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(PDK_ROOT), OMP_NUM_THREADS="1")

    def run(case, analyses=OP_TRAN, filetype="binary", whole=False):
        deck = tmp_path / "bench.cir"
        raw = tmp_path / "run.raw"
        if whole:
            shutil.copy(CASES / f"{case}.cir", deck)
        else:
            deck.write_text(BENCH.format(case=case, circuit=CASES / f"{case}.cir",
                                         filetype=filetype, analyses="\n".join(analyses)))
        r = subprocess.run([exe, "-b", deck.name], cwd=tmp_path, env=env,
                           capture_output=True, text=True, timeout=300)
        log = r.stdout + r.stderr
        if r.returncode != 0 or not raw.is_file() or "rror" in log:
            pytest.fail(f"ngspice run of {case} failed (rc {r.returncode}):\n{log[-2000:]}")
        return deck, raw

    return run


def meter(*args):
    """Run the CLI; -> (exit code, stdout, stderr)."""
    r = subprocess.run([sys.executable, str(METER), *map(str, args)],
                       capture_output=True, text=True, timeout=60)
    return r.returncode, r.stdout, r.stderr


def assert_fails(*args, says):
    code, out, err = meter(*args)
    assert code != 0
    assert out == ""  # never a figure
    lines = err.strip().splitlines()
    assert len(lines) == 1, err
    assert says in lines[0], lines[0]


# ---- hand calculation through real ngspice

@pytest.mark.parametrize("filetype", ["binary", "ascii"])
def test_hand_calculation(ngspice, filetype):
    # op: 1.2 - 0.9 = 0.3 V; transient flat top: 1.9 - 0.9 = 1.0 V.
    deck, raw = ngspice("hand_one", filetype=filetype)
    assert vce.parse_netlist(deck) == [("xq1", "col", "emi")]
    plots = vce.read_raw(raw)
    assert [p.name for p in plots] == ["Operating Point", "Transient Analysis"]
    op_only, _ = vce.vce_max(vce.parse_netlist(deck), plots[:1])
    assert abs(op_only - 0.3) < 1e-3
    code, out, err = meter(deck, raw)
    assert code == 0, err
    name, eq, value = out.strip().partition(" = ")
    assert (name, eq) == ("vce_max_v", " = ")
    assert abs(float(value) - 1.0) < 1e-3
    assert "xq1" in err and "Transient Analysis" in err


def test_binary_and_ascii_agree(ngspice, tmp_path):
    deck, raw = ngspice("hand_one", filetype="binary")
    binary = vce.read_raw(raw.rename(tmp_path / "binary.raw"))
    deck, raw = ngspice("hand_one", filetype="ascii")
    ascii_ = vce.read_raw(raw)
    for b, a in zip(binary, ascii_, strict=True):
        assert b.name == a.name and b.vectors.keys() == a.vectors.keys()
        for k in b.vectors:
            np.testing.assert_allclose(a.vectors[k], b.vectors[k], rtol=1e-12, atol=1e-18)


# ---- two devices, both orders

@pytest.mark.parametrize("case, device", [("two_big_first", "xq1"), ("two_big_second", "xq2")])
def test_two_devices_larger_wins(ngspice, case, device):
    deck, raw = ngspice(case, analyses=["op", "write run.raw"])
    value, where = vce.vce_max(vce.parse_netlist(deck), vce.read_raw(raw))
    assert abs(value - 1.2) < 1e-3
    assert where.device == device


@pytest.mark.parametrize("order", [(1.2, 0.8), (0.8, 1.2)])
def test_vce_max_on_plain_data(order):
    # No ngspice: two devices on hand-made vectors, the larger first or second.
    t = np.array([0.0, 1.0, 2.0])
    vectors = {"time": t, "v(c1)": np.array([0.5, order[0] + 0.2, 0.5]),
               "v(c2)": np.array([0.5, 0.5, order[1] + 0.2]), "v(e)": np.full(3, 0.2)}
    types = {"time": "time", "v(c1)": "voltage", "v(c2)": "voltage", "v(e)": "voltage"}
    plot = vce.Plot("Transient Analysis", "real", vectors, types, "time", "x.raw", 1)
    value, where = vce.vce_max([("xq1", "c1", "e"), ("xq2", "c2", "e")], [plot])
    assert value == pytest.approx(1.2)
    assert where.device == ("xq1" if order[0] > order[1] else "xq2")


# ---- hierarchy

def test_hierarchy_each_instance_found(ngspice):
    deck, raw = ngspice("hier_two")
    devices = vce.parse_netlist(deck)
    assert devices == [("xa.xq1", "xa.ci", "emi"), ("xb.xq1", "xb.ci", "emi"),
                       ("xc.xin.xq1", "xc.xin.ci", "emi")]
    plots = vce.read_raw(raw)
    expected = {"xa.xq1": 1.1, "xb.xq1": 1.5, "xc.xin.xq1": 1.3}
    for dev in devices:
        value, where = vce.vce_max([dev], plots)
        assert abs(value - expected[dev[0]]) < 1e-3, dev
    value, where = vce.vce_max(devices, plots)
    assert abs(value - 1.5) < 1e-3 and where.device == "xb.xq1"


def test_nested_definitions_are_local(ngspice):
    deck, raw = ngspice("nested_defs", analyses=["op", "write run.raw"])
    devices = vce.parse_netlist(deck)
    assert devices == [("xa.xl.xq1", "col1", "emi"), ("xb.xl.xq1", "xb.xl.ci", "emi")]
    plots = vce.read_raw(raw)
    for dev, expected in zip(devices, [1.1, 1.4]):
        assert abs(vce.vce_max([dev], plots)[0] - expected) < 1e-3, dev


def test_identical_definitions_are_read_once(ngspice):
    deck, raw = ngspice("dup_same")
    devices = vce.parse_netlist(deck)
    assert devices == [("xa.xq1", "col1", "emi"), ("xb.xq1", "col2", "emi")]
    value, where = vce.vce_max(devices, vce.read_raw(raw))
    assert abs(value - 1.3) < 1e-3 and where.device == "xb.xq1"


def test_different_definitions_fail_naming_both():
    # the netlist is read before the raw file, so no simulation is needed to fail
    case = CASES / "dup_diff.cir"
    with pytest.raises(vce.VceError) as err:
        vce.parse_netlist(case)
    assert "leaf defined twice with different text" in str(err.value)
    assert "dup_diff.cir:6 and " in str(err.value) and "dup_diff.cir:11)" in str(err.value)
    assert_fails(case, case, says="leaf defined twice with different text")


def test_comment_forms_and_name_case(ngspice):
    deck, raw = ngspice("comments_case", whole=True)
    devices = vce.parse_netlist(deck)
    assert devices == [("xq1", "col", "emi"), ("xq2", "col", "emi"),
                       ("xq3", "col", "emi"), ("xq4", "a", "c")]
    value, where = vce.vce_max(devices, vce.read_raw(raw))
    assert abs(value - 1.0) < 1e-3


# ---- failures: non-zero exit, one line, no figure

def test_no_npn_fails(ngspice):
    deck, raw = ngspice("hand_one", analyses=["op", "write run.raw"])
    assert_fails(CASES / "no_npn.cir", raw, says="no npn13G2")


def test_undefined_subckt_fails(ngspice):
    deck, raw = ngspice("hand_one", analyses=["op", "write run.raw"])
    assert_fails(CASES / "undefined_cell.cir", raw, says="slice_missing")


@pytest.mark.parametrize("filetype", ["binary", "ascii"])
def test_truncated_raw_fails(ngspice, tmp_path, filetype):
    deck, raw = ngspice("hand_one", filetype=filetype)
    data = raw.read_bytes()
    cut = tmp_path / "cut.raw"
    cut.write_bytes(data[: int(len(data) * 0.7)])
    assert_fails(deck, cut, says="cut.raw")


@pytest.mark.xfail(strict=True, raises=AssertionError,
                   reason="a raw file cut exactly at a plot boundary is a valid "
                   "raw file with fewer plots; the meter cannot tell it from a shorter run "
                   "and reports the op value, 0.3 V")
def test_raw_cut_at_plot_boundary_fails(ngspice, tmp_path):
    deck, raw = ngspice("hand_one")
    data = raw.read_bytes()
    cut = tmp_path / "cut.raw"
    cut.write_bytes(data[: data.index(b"Title:", 1)])  # the op plot only
    code, out, err = meter(deck, cut)
    assert code != 0 and out == ""


def test_garbage_header_fails(ngspice, tmp_path):
    deck, raw = ngspice("hand_one")
    data = raw.read_bytes()
    bad = tmp_path / "bad.raw"
    bad.write_bytes(b"\x89garbage \x00\xff header\n" + data[data.index(b"\n") + 1:])
    assert_fails(deck, bad, says="bad.raw")


def test_missing_node_fails(ngspice):
    # Only col and base saved: the emitter node emi is not in the raw file.
    deck, raw = ngspice("hand_one", analyses=["save col base", "op", "write run.raw"])
    assert_fails(deck, raw, says="no node emi")


def test_ac_only_fails(ngspice):
    deck, raw = ngspice("hand_one", analyses=["ac dec 5 1meg 10g", "write run.raw"])
    assert [p.kind for p in vce.read_raw(raw)] == ["complex"]
    assert_fails(deck, raw, says="no op, dc or tran plot")


def test_noise_only_fails(ngspice):
    deck, raw = ngspice("hand_one", analyses=[
        "noise v(out) vb dec 5 1meg 10g", "write run.raw", "setplot noise1", "write run.raw"])
    kinds = {(p.name, p.kind) for p in vce.read_raw(raw)}
    assert kinds == {("Integrated Noise", "real"), ("Noise Spectral Density Curves", "real")}
    assert_fails(deck, raw, says="no op, dc or tran plot")


def test_ac_beside_op_is_skipped_and_named(ngspice):
    deck, raw = ngspice("hand_one", analyses=["op", "write run.raw", "ac dec 5 1meg 10g",
                                              "write run.raw"])
    code, out, err = meter(deck, raw)
    assert code == 0, err
    assert abs(float(out.split("=")[1]) - 0.3) < 1e-3
    assert "skipped" in err and "AC Analysis" in err


def test_unknown_real_plot_fails():
    # No ngspice: a hand-made real plot named as ngspice names a .tf result.
    # It is neither op, dc nor tran, so it is neither read nor skipped.
    plot = vce.Plot("Transfer Function", "real", {"transfer_function": np.array([3.0])},
                    {"transfer_function": "notype"}, "transfer_function", "x.raw", 1)
    with pytest.raises(vce.VceError, match="Transfer Function"):
        vce.vce_max([("xq1", "c", "e")], [plot])
