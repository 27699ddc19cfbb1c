"""rules/guardring.drc, the project's guard-ring rule: the signed-off ring cell passes; copies of it
damaged at test time (tests/cases/guardring/damage.py), the bare pair (only its devices' own merged
rings) and missing or garbled files fail, each with its line. Every deck run works in its own
folder with a fresh empty HOME for KLayout; the runs are made once, side by side, and each test
reads its runs' results. The build's GDS files are read, never written."""
import os
from concurrent.futures import ThreadPoolExecutor
import subprocess
from pathlib import Path

import pytest

from gdsread import python_with_klayout

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "rules" / "guardring.drc"
DAMAGE = ROOT / "tests" / "cases" / "guardring" / "damage.py"
RING_CELL = ROOT / "build" / "gds" / "pl_guardring_diffpair_n4_nx1.gds"
BARE_PAIR = ROOT / "build" / "gds" / "pl_diffpair_n4_nx1.gds"
NAME = "pl_guardring_diffpair_n4_nx1"


def built(path):
    if not path.is_file():
        raise FileNotFoundError(f"{path} is not built: run `make layout` first")
    return path


def damaged(tmp_path, mode, value=None, src=RING_CELL):
    out = tmp_path / f"{mode}.gds"
    cmd = [python_with_klayout(), str(DAMAGE), mode, str(built(src)), str(out)]
    if value is not None:
        cmd.append(str(value))
    subprocess.run(cmd, check=True, cwd=tmp_path, timeout=120)
    return out


def deck(tmp_path, gds, cell=None):
    """Run the deck; return its exit code and its stdout lines."""
    home = tmp_path / "home"
    home.mkdir(exist_ok=True)
    cmd = ["klayout", "-b", "-r", str(DECK), "-rd", f"gds={gds}"]
    if cell:
        cmd += ["-rd", f"cell={cell}"]
    done = subprocess.run(cmd, cwd=tmp_path, capture_output=True, text=True, timeout=300,
                          env=dict(os.environ, HOME=str(home)))
    return done.returncode, done.stdout.splitlines(), done.stderr


# Every deck run of this file, made once and side by side (a KLayout start alone takes about 4 s of
# one core): name -> (how its GDS is made, -rd cell=). "built" reads a cell of the build as it is.
CASES = {
    "ring": ("built", RING_CELL, None),
    "gap": ("damage", "gap", None),
    "no_ring": ("damage", "no_ring", None),
    "move_device": ("damage", "move_device", None),
    "bare_pair": ("built", BARE_PAIR, None),
    "missing": ("missing", None, None),
    "garbled": ("garbled", None, None),
    "truncated": ("truncated", None, None),
    "empty": ("damage", "empty", None),
    "no_such_cell": ("built", RING_CELL, "pl_no_such_cell"),
    "gap_1.98": ("damage", "contact_gap", 1.98),
    "gap_2.02": ("damage", "contact_gap", 2.02),
    "unstrap": ("damage", "unstrap", None),
    "no_contacts": ("damage", "no_contacts", None),
    "inside": ("damage", "add_devices", "inside"),
    "outside_res": ("damage", "add_devices", "outside_res"),
    "outside_mos": ("damage", "add_devices", "outside_mos"),
}


def make_and_run(root, name):
    kind, what, arg = CASES[name]
    folder = root / name
    folder.mkdir()
    cell = None
    if kind == "built":
        gds, cell = built(what), arg
    elif kind == "damage":
        gds = damaged(folder, what, arg)
    elif kind == "missing":
        gds = folder / "none.gds"
    elif kind == "garbled":
        gds = folder / "garbled.gds"
        gds.write_text("this is not a GDSII stream\n" * 40)
    else:
        data = built(RING_CELL).read_bytes()
        gds = folder / "truncated.gds"
        gds.write_bytes(data[:len(data) // 2])
    return deck(folder, gds, cell)


@pytest.fixture(scope="module")
def results(tmp_path_factory):
    root = tmp_path_factory.mktemp("guardring")
    with ThreadPoolExecutor(max_workers=os.cpu_count() or 1) as pool:
        done = {name: pool.submit(make_and_run, root, name) for name in CASES}
    return {name: job.result() for name, job in done.items()}


def assert_fails(result, says):
    rc, out, err = result
    assert rc != 0, out
    assert out and all(line.startswith("guardring: FAIL ") for line in out), (out, err)
    assert any(says in line for line in out), out
    assert "ERROR" not in err, err          # a judgement, not a crash of the script


def assert_passes(result):
    rc, out, err = result
    assert rc == 0, (out, err)
    assert len(out) == 1 and out[0].startswith(f"guardring: PASS {NAME}: one closed ring"), out
    return out[0]


def test_signed_off_ring_cell_passes(results):
    line = assert_passes(results["ring"])
    assert "10 devices in its hole (10 npn)" in line


def test_gap_cut_through_the_ring_fails(results):
    assert_fails(results["gap"], "no closed ring: the Activ-in-pSD shape")
    assert_fails(results["gap"], "has no hole (a gap cuts it)")


def test_deleted_ring_fails(results):
    # what is left is the pair's merged device rings: one shape, a hole per device
    assert_fails(results["no_ring"], "no closed ring around all devices")


def test_device_moved_outside_the_ring_fails(results):
    # the right dummy (TRANS centre 52.2, 0.225 um) moved up by the ring's height (15.71 um)
    # plus 2 um: 0.225 + 17.71 = 17.935
    assert_fails(results["move_device"], "device outside the ring: npn (TRANS 26/0) at 52.200,17.935")


def test_bare_pair_with_only_its_own_device_rings_fails(results):
    assert_fails(results["bare_pair"], "no closed ring around all devices")
    assert_fails(results["bare_pair"], "holds 1 of 10 devices in one hole")


def test_missing_gds_fails(results):
    assert_fails(results["missing"], "GDS missing")


@pytest.mark.parametrize("kind", ["garbled", "truncated"])
def test_unreadable_gds_fails(results, kind):
    assert_fails(results[kind], "GDS unreadable")


def test_no_top_cell_fails(results):
    assert_fails(results["empty"], "no top cell in")
    assert_fails(results["no_such_cell"], "no top cell: cell pl_no_such_cell is not in")


def test_contact_reach_just_inside_passes_just_past_fails(results):
    # criterion: every point of the ring within 1.0 um (x and y) of a contact, so two contacts'
    # edges may be 2.0 um apart; 1.98 um leaves 0.99 um at the gap's middle, 2.02 um leaves 1.01
    assert_passes(results["gap_1.98"])
    assert_fails(results["gap_2.02"], "ring not contacted along it")


def test_ring_cut_off_from_vss_fails(results):
    # the ring's Metal1 reaches the top cell's VSS label only through the strap to the pair
    assert_fails(results["unstrap"], "ring not on VSS")


def test_ring_without_contacts_fails(results):
    assert_fails(results["no_contacts"], "ring not contacted: no contact")


def test_resistor_and_mos_inside_the_ring_pass(results):
    line = assert_passes(results["inside"])
    assert "12 devices in its hole (10 npn, 1 resistor, 1 MOS)" in line


@pytest.mark.parametrize("where,says", [
    ("outside_res", "device outside the ring: resistor"),
    ("outside_mos", "device outside the ring: MOS"),
])
def test_resistor_or_mos_outside_the_ring_fails(results, where, says):
    assert_fails(results[where], says)
