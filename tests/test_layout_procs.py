"""The Tcl primitives' parameter handling and views, run in Magic in a folder of the test's own:
wrong parameters must stop the procedure, names must encode the parameters, and the .mag view a
Magic user loads must extract to the devices the GDS holds.

The npn13G2 device at Nx 1, which six tests place, is drawn once (pl::npn: the kit's PCell
through KLayout, the larger part of such a test's time) and its files are copied into each of
those tests' build folder before its Magic run, as the build's device step (layout/device.tcl)
writes them before the cells that place it; each test still draws its own cells. The tests that
draw other devices (rppd, sg13_hv_nmos rows, Nx 10) draw them in their own folder."""
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
MAGICRC = PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "magic" / "ihp-sg13g2.magicrc"


def magic(tmp_path, body):
    """Run Tcl `body` in Magic with the package loaded and pl::builddir in tmp_path; return the
    lines the script printed with the prefix OUT: and whether a Tcl error stopped it."""
    if shutil.which("magic") is None or not MAGICRC.is_file():
        raise FileNotFoundError("Magic or the kit's magicrc is missing")
    script = tmp_path / "t.tcl"
    script.write_text(
        f"lappend auto_path {ROOT / 'lib'}\npackage require peaklatch\n"
        f"set pl::builddir {tmp_path / 'build'}\n"
        f"if {{[catch {{\n{body}\n}} err]}} {{ puts \"OUT:ERROR $err\" }}\nquit -noprompt\n")
    done = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(MAGICRC), str(script)],
                          cwd=tmp_path, stdin=subprocess.DEVNULL, capture_output=True, text=True,
                          timeout=300, env=dict(os.environ, PDK_ROOT=str(PDK_ROOT)))
    out = [line[4:] for line in done.stdout.splitlines() if line.startswith("OUT:")]
    return out


NPN = "pl_npn13g2_le0p90_nx1"


@pytest.fixture(scope="module")
def npn_build(tmp_path_factory):
    """A build folder holding the npn13G2 device at Nx 1 (GDS, geometry, .mag), from pl::npn."""
    root = tmp_path_factory.mktemp("npn")
    assert magic(root, "puts OUT:[pl::npn 1 0.9]") == [NPN]
    return root / "build"


@pytest.fixture
def npn(npn_build, tmp_path):
    """npn_build's device files copied into tmp_path's build folder; the .mag's GDS path names the
    copy."""
    for sub, ext in (("gds/dev", "gds"), ("gds/dev", "tcl"), ("layout", "mag")):
        src = npn_build / sub / f"{NPN}.{ext}"
        dst = tmp_path / "build" / sub / f"{NPN}.{ext}"
        dst.parent.mkdir(parents=True, exist_ok=True)
        data = src.read_bytes()
        if ext == "mag":
            assert str(npn_build).encode() in data
            data = data.replace(str(npn_build).encode(), str(tmp_path / "build").encode())
        dst.write_bytes(data)
    return tmp_path


WRONG = [
    # abba is common centroid with the sides mirror images only for units a multiple of 4
    ("pl::diffpair -units 3 -pattern abba", "pl::diffpair: abba needs units a multiple of 4"),
    ("pl::diffpair -units 2 -pattern abba", "pl::diffpair: abba needs units a multiple of 4"),
    ("pl::diffpair -units 6 -pattern abba", "pl::diffpair: abba needs units a multiple of 4"),
    ("pl::diffpair -units 0", "pl::diffpair: -units 0 must be a whole number >= 1"),
    ("pl::diffpair -units 2.5", "pl::diffpair: -units 2.5 must be a whole number >= 1"),
    ("pl::diffpair -units 2 -pattern abc", "-pattern is abab or abba"),
    ("pl::diffpair -unit 2", "unknown parameter -unit"),
    ("pl::diffpair -units 2 -bus_s 0.2", "pl::diffpair: -bus_s 0.2 is below Mn.e (0.24)"),
    ("pl::diffpair -units 2 -bus_s 0.235", "pl::diffpair: -bus_s 0.235 is below Mn.e (0.24)"),
    ("pl::diffpair -units 2 -bus_w 0.195", "pl::diffpair: -bus_w 0.195 is below Mn.a (0.20)"),
    ("pl::diffpair -units 2 -bus_s 1.002", "pl::diffpair: -bus_s 1.002 is not on the 5 nm grid"),
    # the kit's npn13G2 PCell range 1..10 (pl::npn_nx), for every procedure that takes -nx
    ("pl::diffpair -units 2 -nx 11", "pl::diffpair: -nx 11 is outside the kit's npn13G2 range 1..10"),
    ("pl::diffpair -units 2 -nx 0", "pl::diffpair: -nx 0 is outside the kit's npn13G2 range 1..10"),
    ("pl::diffpair -units 2 -nx 1.5", "pl::diffpair: -nx 1.5 must be a whole number (the kit's npn13G2 range is 1..10)"),
    ("pl::diffpair -units 2 -nx two", "pl::diffpair: -nx two must be a whole number"),
    # le: the kit's npn13G2 card scales with Nx only, and its PCell breaks at le = 0.5 um
    ("pl::diffpair -units 2 -le 0.5", "-le 0.5 is not modelled"),
    ("pl::diffpair -units 2 -le 1.5", "-le 1.5 is not modelled"),
    ("pl::diffpair -units 2 -le 0.905", "-le 0.905 is not modelled"),
    ("pl::diffpair -units 2 -le abc", "-le abc is not modelled"),
    ("pl::guardring -box {0 0 10 10} -width 0.25", "below 0.3"),
    ("pl::guardring -box {0 0 0 10}", "empty box"),
    ("pl::guardring -box {0 0 10 10} -widht 1", "unknown parameter -widht"),
    ("pl::usecell pl_no_such_cell", "is missing"),
    # rppd sizes the kit cannot draw or model, and segment counts under 1
    ("pl::rppd 0.45 2", "-w 0.45 is below 0.5 um (Rppd.a"),
    ("pl::rppd 1 0.49", "-l 0.49 is below 0.5 um (Rppd.e"),
    ("pl::rppd 1.005 2", "-w 1.005 is not a multiple of 0.01 um"),
    ("pl::rppd 1 abc", "-l abc is below 0.5 um"),
    ("pl::rload -units 0", "-units 0 must be a whole number >= 1"),
    ("pl::rload -units 2.5", "-units 2.5 must be a whole number >= 1"),
    ("pl::rload -units 2 -pattern abba", "abba needs units a multiple of 4"),
    ("pl::rload -w 0.4", "pl::rload: -w 0.4 is below 0.5 um (Rppd.a"),
    ("pl::rload -l 0.3", "pl::rload: -l 0.3 is below 0.5 um (Rppd.e"),
    ("pl::rload -pattern aabb", "-pattern is abab or abba"),
    ("pl::rload -unit 2", "unknown parameter -unit"),
    ("pl::rload -bus_w 0.1", "pl::rload: -bus_w 0.1 is below Mn.a"),
    ("pl::rload -bus_s 0.2", "pl::rload: -bus_s 0.2 is below Mn.e"),
    ("pl::rseg -w 0.45", "pl::rseg: -w 0.45 is below 0.5 um (Rppd.a"),
    ("pl::rseg -l 0.2", "pl::rseg: -l 0.2 is below 0.5 um (Rppd.e"),
    ("pl::rseg -length 2", "unknown parameter -length"),
    ("pl::rseg -w", "pl::rseg: parameters come as -name value pairs"),
    # pl::follower
    ("pl::follower -units 0", "pl::follower: -units 0 must be a whole number >= 1"),
    ("pl::follower -units 1.5", "pl::follower: -units 1.5 must be a whole number >= 1"),
    ("pl::follower -units two", "pl::follower: -units two must be a whole number >= 1"),
    ("pl::follower -nx 0", "pl::follower: -nx 0 is outside the kit's npn13G2 range 1..10"),
    ("pl::follower -nx 1.5", "pl::follower: -nx 1.5 must be a whole number (the kit's npn13G2 range is 1..10)"),
    ("pl::follower -nx 11", "pl::follower: -nx 11 is outside the kit's npn13G2 range 1..10"),
    ("pl::follower -le 0.5", "pl::follower: -le 0.5 is not modelled"),
    ("pl::follower -le 1.5", "pl::follower: -le 1.5 is not modelled"),
    ("pl::follower -bus_w 0.1", "pl::follower: -bus_w 0.1 is below Mn.a"),
    ("pl::follower -bus_w 0.401", "pl::follower: -bus_w 0.401 is not on the 5 nm grid"),
    ("pl::follower -unit 2", "pl::follower: unknown parameter -unit"),
    ("pl::follower -units", "pl::follower: parameters come as -name value pairs"),
    # the collector port's name: VDD (emitter follower) or C (common-base stage) only
    ("pl::follower -collector OP", "pl::follower: -collector OP is VDD or C"),
    ("pl::follower -collector vdd", "pl::follower: -collector vdd is VDD or C"),
    # sg13_hv_nmos sizes the kit cannot draw or model, and mirror legs that are not whole units
    ("pl::hvnmos 10 0.44 2", "pl::hvnmos: -l 0.44 is below 0.45 um (Gat.a3"),
    ("pl::hvnmos 0.1 1 2", "pl::hvnmos: -w 0.1 is below 0.15 um (Act.a"),
    ("pl::hvnmos 10.005 1 2", "pl::hvnmos: -w 10.005 is not a multiple of 0.01 um"),
    ("pl::hvnmos 10 1 0", "pl::hvnmos: 0 fingers: the finger count must be a whole number >= 1"),
    ("pl::tailmirror -l 0.3", "pl::tailmirror: -l 0.3 is below 0.45 um (Gat.a3"),
    ("pl::tailmirror -w abc", "pl::tailmirror: -w abc is below 0.15 um"),
    ("pl::tailmirror -ng 3", "pl::tailmirror: -ng 3 must be even"),
    ("pl::tailmirror -ng 1", "pl::tailmirror: -ng 1 must be a whole number >= 2"),
    ("pl::tailmirror -ng two", "pl::tailmirror: -ng two must be a whole number >= 2"),
    ("pl::tailmirror -ref 1.5", "pl::tailmirror: -ref 1.5 must be a whole number >= 1"),
    ("pl::tailmirror -ref 0", "pl::tailmirror: -ref 0 must be a whole number >= 1"),
    ("pl::tailmirror -legs {8 0}", "pl::tailmirror: -legs entry 0 must be a whole number >= 1"),
    ("pl::tailmirror -legs {8 x}", "pl::tailmirror: -legs entry x must be a whole number >= 1"),
    ("pl::tailmirror -legs {}", "pl::tailmirror: -legs needs at least one output leg"),
    # two legs of one unit: only one unit can sit on the row's centre (pl::mirror_order)
    ("pl::tailmirror -ref 1 -legs {1 2}", "legs 0 1 (0 = the reference) have one unit each"),
    ("pl::tailmirror -ref 4 -legs {1 7 1 10}", "only one unit can sit at the centre"),
    ("pl::tailmirror -bus_s 0.2", "pl::tailmirror: -bus_s 0.2 is below Mn.e"),
    ("pl::tailmirror -bus_s 0.235", "pl::tailmirror: -bus_s 0.235 is below Mn.e"),
    ("pl::tailmirror -bus_s 0.502", "pl::tailmirror: -bus_s 0.502 is not on the 5 nm grid"),
    ("pl::tailmirror -bus_w 0.1", "pl::tailmirror: -bus_w 0.1 is below Mn.a"),
    ("pl::tailmirror -bus_w 0.195", "pl::tailmirror: -bus_w 0.195 is below Mn.a"),
    ("pl::tailmirror -bus_w abc", "pl::tailmirror: -bus_w abc is below Mn.a"),
    ("pl::tailmirror -bar_w 0.295", "pl::tailmirror: -bar_w 0.295 is below Cnt.a + 2 Cnt.c"),
    ("pl::tailmirror -bar_w 2.001", "pl::tailmirror: -bar_w 2.001 is not on the 5 nm grid"),
    ("pl::tailmirror -bar_w 0.5", "leaves no room for the substrate tie"),
    ("pl::tailmirror -legs {8 12} -rat 2", "pl::tailmirror: unknown parameter -rat"),
    # pl::clockpair
    ("pl::clockpair -signal 2", "pl::clockpair: -signal is 0 or 1"),
    ("pl::clockpair -nx 11", "pl::clockpair: -nx 11 is outside the kit's npn13G2 range 1..10"),
    ("pl::clockpair -nx 0", "pl::clockpair: -nx 0 is outside the kit's npn13G2 range 1..10"),
    ("pl::clockpair -nx 2.5", "pl::clockpair: -nx 2.5 must be a whole number (the kit's npn13G2 range is 1..10)"),
    ("pl::clockpair -units 0", "pl::clockpair: -units 0 must be a whole number >= 1"),
    ("pl::clockpair -bus_w 0.15", "pl::clockpair: -bus_w 0.15 is below Mn.a"),
    ("pl::clockpair -shield_w 0.403", "pl::clockpair: -shield_w 0.403 is not on the 5 nm grid"),
    ("pl::clockpair -shield_w 0.1", "pl::clockpair: -shield_w 0.1 is below Mn.a"),
    ("pl::clockpair -bus_s 0.8", "pl::clockpair: -bus_s 0.8 leaves no room for the inner shield"),
    ("pl::clockpair -units 3 -pattern abba", "pl::clockpair: unknown parameter -pattern"),
    ("pl::clockpair -le 0.5", "pl::clockpair: unknown parameter -le"),
]


@pytest.fixture(scope="module")
def wrong_calls(tmp_path_factory):
    """Every call of WRONG in one Magic run (a Magic start takes a second or two): each call in
    its own catch, its error or 'drawn' printed on a line of its own, in order."""
    body = "\n".join(
        f"if {{[catch {{{call}}} err]}} {{ puts \"OUT:[lindex {{{i}}} 0] ERROR $err\" }} "
        f"else {{ puts \"OUT:{i} drawn\" }}" for i, (call, _) in enumerate(WRONG))
    out = magic(tmp_path_factory.mktemp("wrong"), body)
    return {int(line.split(" ", 1)[0]): line.split(" ", 1)[1] for line in out}


@pytest.mark.parametrize("index", range(len(WRONG)), ids=[c for c, _ in WRONG])
def test_wrong_parameters_stop_the_procedure(wrong_calls, index):
    call, says = WRONG[index]
    got = wrong_calls.get(index, "nothing printed")
    assert got.startswith("ERROR"), (call, got)
    assert says in got, (call, got)


def test_names_encode_the_parameters(npn, tmp_path):
    out = magic(tmp_path, "puts OUT:[pl::diffpair -units 1 -le 0.9]\n"
                          "puts OUT:[pl::diffpair -units 4 -pattern abba]\n"
                          "puts OUT:[pl::guardring -box {0 0 12.5 4} -width 0.6]")
    assert out == ["pl_diffpair_n1_nx1", "pl_diffpair_n4_nx1_abba", "pl_guardring_12p50x4p00_w0p60"]
    for name in out:
        assert (tmp_path / "build" / "gds" / f"{name}.gds").stat().st_size > 0
        assert (tmp_path / "build" / "layout" / f"{name}.mag").stat().st_size > 0


def test_rppd_names_encode_the_parameters_and_the_device_carries_extblock(tmp_path):
    # one rppd size for the three cells, so the generator and the GDS step run once
    out = magic(tmp_path, "puts OUT:[pl::rload -w 1 -l 2 -units 1]\n"
                          "puts OUT:[pl::rload -w 1 -l 2 -units 4 -pattern abba]\n"
                          "puts OUT:[pl::rseg -w 1 -l 2]")
    assert out == ["pl_rload_w1p00_l2p00_u1", "pl_rload_w1p00_l2p00_u4_abba", "pl_rseg_w1p00_l2p00"]
    for name in out + ["pl_rppd_w1p00_l2p00"]:
        sub = "gds/dev" if name.startswith("pl_rppd") else "gds"
        assert (tmp_path / "build" / sub / f"{name}.gds").stat().st_size > 0
        assert (tmp_path / "build" / "layout" / f"{name}.mag").stat().st_size > 0
    # Magic writes rppd without EXTBlock (111/0); the GDS step adds it around the GatPoly (Rppd.d)
    geom = (tmp_path / "build" / "gds" / "dev" / "pl_rppd_w1p00_l2p00.tcl").read_text()
    poly = [float(v) for v in re.search(r"poly \{([^}]*)\}", geom).group(1).split()]
    ext = [float(v) for v in re.search(r"ext \{([^}]*)\}", geom).group(1).split()]
    assert ext == pytest.approx([poly[0] - 0.18, poly[1] - 0.18, poly[2] + 0.18, poly[3] + 0.18])
    gds = (tmp_path / "build" / "gds" / "dev" / "pl_rppd_w1p00_l2p00.gds").read_bytes()
    # a GDS BOUNDARY's LAYER record (0x0d02) for layer 111, then its DATATYPE record 0
    assert b"\x00\x06\x0d\x02\x00\x6f\x00\x06\x0e\x02\x00\x00" in gds


def test_mag_view_extracts_the_devices_and_ports(npn, tmp_path):
    # draw a 2-unit pair, then in a second Magic run load only its .mag view and extract it
    assert magic(tmp_path, "puts OUT:[pl::diffpair -units 2]") == ["pl_diffpair_n2_nx1"]
    layout = tmp_path / "build" / "layout"
    out = magic(tmp_path, f"addpath {layout}\nload pl_diffpair_n2_nx1\nextract path {tmp_path}\n"
                          f"extract all\next2spice lvs\next2spice -o {tmp_path / 'x.spice'}\nputs OUT:done")
    assert out == ["done"]
    netlist = (tmp_path / "x.spice").read_text().lower()
    assert re.search(r"^\.subckt pl_diffpair_n2_nx1 (\S+ ?){6}$", netlist, re.M), netlist[:400]
    header = re.search(r"^\.subckt pl_diffpair_n2_nx1 (.*)$", netlist, re.M).group(1).split()
    assert header == ["c1", "c2", "b1", "b2", "e", "vss"]
    # the device cell holds one npn13g2; the pair places it 6 times: 2 on C1/B1, 2 on C2/B2,
    # 2 dummies with every terminal on VSS, all emitters of the active ones on E
    assert len(re.findall(r"^x\S* .* npn13g2\b", netlist, re.M)) == 1
    uses = [set(line.split()[1:-1]) for line in netlist.splitlines()
            if line.startswith("x") and line.endswith(" pl_npn13g2_le0p90_nx1")]
    assert sorted(map(sorted, uses)) == sorted(
        [["b1", "c1", "e", "vss"]] * 2 + [["b2", "c2", "e", "vss"]] * 2 + [["vss"]] * 2)


def test_mirror_and_clock_pair_names_encode_the_parameters(npn, tmp_path):
    # a small mirror (reference 1 unit, one leg of 2) and the smallest clock pair
    out = magic(tmp_path, "puts OUT:[pl::tailmirror -w 2 -l 0.5 -ref 1 -legs {2}]\n"
                          "puts OUT:[pl::tailmirror -w 2 -l 0.5 -ng 4 -ref 2 -legs {2 3 3}]\n"
                          "puts OUT:[pl::clockpair -units 1]\n"
                          "puts OUT:[pl::clockpair -units 1 -signal 1]")
    assert out == ["pl_tailmirror_w2p00_l0p50_r1_2", "pl_tailmirror_w2p00_l0p50_r2_2_3_3_ng4",
                   "pl_clockpair_n1_nx1", "pl_clockpair_n1_nx1_sig"]
    # 2 2 3 3: an even number of odd legs, so a dummy unit on the centre (11 units, 13 with the ends)
    for name in out + ["pl_hvnmos_w2p00_l0p50_nf10", "pl_hvnmos_w2p00_l0p50_nf52"]:
        sub = "gds/dev" if name.startswith("pl_hvnmos") else "gds"
        assert (tmp_path / "build" / sub / f"{name}.gds").stat().st_size > 0
        assert (tmp_path / "build" / "layout" / f"{name}.mag").stat().st_size > 0
    # the device row: one finger list, one pad per finger, one strip more than fingers
    geom = (tmp_path / "build" / "gds" / "dev" / "pl_hvnmos_w2p00_l0p50_nf10.tcl").read_text()
    assert len(re.findall(r"\{[-0-9.]+ [-0-9.]+ [-0-9.]+ [-0-9.]+\}",
                          re.search(r"sd \{(.*)\} \\", geom).group(1))) == 11


def test_mirrors_differing_in_wiring_get_their_own_names(tmp_path):
    # -bus_s just at Mn.e (0.24) and -bar_w 1.5 draw other cells than the defaults: each its own
    # name and files; the defaults given explicitly keep the short name
    calls = ["", "-bus_s 0.24", "-bar_w 1.5", "-bus_w 0.8", "-bus_w 0.6 -bus_s 0.5 -bar_w 2.0"]
    out = magic(tmp_path, "\n".join(f"puts OUT:[pl::tailmirror -w 2 -l 0.5 -ref 1 -legs {{2}} {c}]"
                                    for c in calls))
    base = "pl_tailmirror_w2p00_l0p50_r1_2"
    assert out == [base, base + "_bs0p24", base + "_bar1p50", base + "_bw0p80", base]
    for name in set(out):
        assert (tmp_path / "build" / "gds" / f"{name}.gds").stat().st_size > 0
        assert (tmp_path / "build" / "layout" / f"{name}.mag").stat().st_size > 0


# Pairs of calls that differ only in one parameter that changes the drawing (the third review's
# draw wrote pl_clockpair_n1_nx10 for `-bus_s 1.27` as for the default), and calls that spell the
# default or a whole number another way, which draw the same cell and must keep its name.
NAMED = [
    ("pl::diffpair -units 1", "pl_diffpair_n1_nx1"),
    ("pl::diffpair -units 1 -bus_s 1.27", "pl_diffpair_n1_nx1_bs1p27"),
    ("pl::diffpair -units 1 -bus_w 0.605", "pl_diffpair_n1_nx1_bw0p605"),
    ("pl::diffpair -units 1.0 -bus_s 1 -bus_w 0.40", "pl_diffpair_n1_nx1"),
    ("pl::clockpair -units 1", "pl_clockpair_n1_nx1"),
    ("pl::clockpair -units 1 -nx 10 -bus_s 1.27 -signal 0", "pl_clockpair_n1_nx10_bs1p27"),
    ("pl::clockpair -units 1 -shield_w 0.3", "pl_clockpair_n1_nx1_sw0p30"),
    ("pl::clockpair -units 1 -bus_w 0.5 -signal 1", "pl_clockpair_n1_nx1_sig_bw0p50"),
    ("pl::follower", "pl_follower_u1_nx1"),
    ("pl::follower -bus_w 0.6", "pl_follower_u1_nx1_bw0p60"),
    ("pl::follower -collector VDD", "pl_follower_u1_nx1"),
    ("pl::follower -collector C", "pl_follower_u1_nx1_cb"),
    ("pl::follower -collector C -bus_w 0.6", "pl_follower_u1_nx1_cb_bw0p60"),
    ("pl::rload -w 1 -l 2 -units 1", "pl_rload_w1p00_l2p00_u1"),
    ("pl::rload -w 1 -l 2 -units 1 -bus_s 1.5", "pl_rload_w1p00_l2p00_u1_bs1p50"),
]


def test_names_carry_every_parameter_that_changes_the_drawing(npn, tmp_path):
    body = "\n".join(f"puts OUT:[{call}]" for call, _ in NAMED)
    out = magic(tmp_path, body)
    assert out == [name for _, name in NAMED]
    gds = tmp_path / "build" / "gds"
    for name in set(out):
        assert (gds / f"{name}.gds").stat().st_size > 0
    # the clock pair places a pl::diffpair cell whole: its pair carries the bus tags too, so the
    # default clock pair's pair is not overwritten
    assert (gds / "pl_diffpair_n1_nx10_bs1p27.gds").stat().st_size > 0
    assert (gds / "pl_diffpair_n1_nx1_bw0p50.gds").stat().st_size > 0
    # two names, two drawings: the tagged pair's buses really are further apart
    plain = (gds / "pl_diffpair_n1_nx1.gds").read_bytes()
    assert plain != (gds / "pl_diffpair_n1_nx1_bs1p27.gds").read_bytes()


def pair_sides_as_drawn(gds):
    """The side (A or B) of each active device of a pl::diffpair GDS, left to right, read from the
    drawing: the Via2 on each device's collector stub lands on the outer collector bus (C1, the A
    side) or the inner one (C2), and the Via2 on its base stub on the outer base bus (B1) or the
    inner one (B2); both readings must agree."""
    from gdsread import shapes
    got = shapes(gds, ["29/0"])
    xs = sorted(x for cell, x, _ in got["instances"] if cell.startswith("pl_npn13g2"))
    active = xs[1:-1]                                   # the end dummies carry no stubs
    vias = got["layers"]["29/0"]
    centres = [((b[0] + b[2]) / 2, (b[1] + b[3]) / 2) for b in vias]
    top = max(y for _, y in centres)
    bottom = min(y for _, y in centres)
    sides = []
    pitch = xs[1] - xs[0]
    for x0 in active:
        mine = [(x, y) for x, y in centres if x0 <= x < x0 + pitch]
        coll = [y for _, y in mine if y > 0]
        base = [y for _, y in mine if y < 0]
        assert len(coll) == 1 and len(base) == 1, (x0, mine)
        c_side = "A" if abs(coll[0] - top) < 1e-3 else "B"
        b_side = "A" if abs(base[0] - bottom) < 1e-3 else "B"
        assert c_side == b_side, (x0, coll, base)
        sides.append(c_side)
    return sides


def test_pair_patterns_as_drawn(npn, tmp_path):
    # abba: common centroid with the second half the first's mirror image, A and B exchanged
    # (A B B A | B A A B), as pl::rload draws it; the plain A B B A A B B A put A beside both
    # dummies. abab is unchanged.
    out = magic(tmp_path, "puts OUT:[pl::diffpair -units 4 -pattern abba]\n"
                          "puts OUT:[pl::diffpair -units 8 -pattern abba]\n"
                          "puts OUT:[pl::diffpair -units 3]")
    assert out == ["pl_diffpair_n4_nx1_abba", "pl_diffpair_n8_nx1_abba", "pl_diffpair_n3_nx1"]
    gds = tmp_path / "build" / "gds"
    assert pair_sides_as_drawn(gds / "pl_diffpair_n3_nx1.gds") == list("ABABAB")
    for name, n in [("pl_diffpair_n4_nx1_abba", 4), ("pl_diffpair_n8_nx1_abba", 8)]:
        sides = pair_sides_as_drawn(gds / f"{name}.gds")
        assert sides[:4] == list("ABBA"), sides
        assert len(sides) == 2 * n and sides.count("A") == n
        # A at position k is B at 2n-1-k: each side has the same neighbours, dummies included
        assert all({sides[k], sides[2 * n - 1 - k]} == {"A", "B"} for k in range(n)), sides
        # common centroid
        ca = sum(k for k, s in enumerate(sides) if s == "A") / n
        cb = sum(k for k, s in enumerate(sides) if s == "B") / n
        assert ca == cb == (2 * n - 1) / 2, sides
    assert pair_sides_as_drawn(gds / "pl_diffpair_n4_nx1_abba.gds") == list("ABBABAAB")


def gds_labels(gds, cell):
    """The label strings of one cell of a GDS file, in the order written: the STRING record
    (type 0x19) of each TEXT element in the structure named `cell` (STRNAME, type 0x06)."""
    data = Path(gds).read_bytes()
    labels, here, i = [], None, 0
    while i + 4 <= len(data):
        size, kind = int.from_bytes(data[i:i + 2], "big"), data[i + 2]
        if size < 4:
            break
        if kind == 0x06:
            here = data[i + 4:i + size].rstrip(b"\0").decode()
        elif kind == 0x19 and here == cell:
            labels.append(data[i + 4:i + size].rstrip(b"\0").decode())
        i += size
    return labels


def extracted_ports(tmp_path, name):
    """The ports of cell `name`, in order, as Magic extracts its .mag view (lower case)."""
    layout = tmp_path / "build" / "layout"
    out = magic(tmp_path, f"addpath {layout}\nload {name}\nextract path {tmp_path}\n"
                          f"extract all\next2spice lvs\next2spice -o {tmp_path / 'x.spice'}\nputs OUT:done")
    assert out == ["done"]
    netlist = (tmp_path / "x.spice").read_text().lower()
    return re.search(rf"^\.subckt {name} (.*)$", netlist, re.M).group(1).split()


def test_follower_collector_port_names_the_pin_and_the_cell(npn, tmp_path):
    # -collector C (the preamp's common-base stage): the collector bus's pin is C, not VDD, the
    # name carries _cb, and the ports come B E C VSS; the default keeps its name and B E VDD VSS
    out = magic(tmp_path, "puts OUT:[pl::follower -units 2 -collector C]\n"
                          "puts OUT:[pl::follower -units 2]")
    assert out == ["pl_follower_u2_nx1_cb", "pl_follower_u2_nx1"]
    gds = tmp_path / "build" / "gds"
    assert gds_labels(gds / "pl_follower_u2_nx1_cb.gds", "pl_follower_u2_nx1_cb") == ["B", "E", "C", "VSS"]
    assert gds_labels(gds / "pl_follower_u2_nx1.gds", "pl_follower_u2_nx1") == ["B", "E", "VDD", "VSS"]
    assert extracted_ports(tmp_path, "pl_follower_u2_nx1_cb") == ["b", "e", "c", "vss"]
    assert extracted_ports(tmp_path, "pl_follower_u2_nx1") == ["b", "e", "vdd", "vss"]
