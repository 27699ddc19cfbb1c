"""rules/guardring.drc, the project's guard-ring rule: the signed-off ring cell passes; copies of it
damaged at test time (tests/cases/guardring/damage.py), the bare pair (only its devices' own merged
rings) and missing or garbled files fail, each with its line. The signed-off ring cell's pass is
the build's own run of the deck (`make guardring`'s stamp, which `make test` needs); every case
is run once more, all of them in one KLayout process (tests/cases/guardring/run_many.rb: a
KLayout start takes about 3 s of one core, the deck a fraction of that), each test reading its
cases' results, and that process's results are held to the command's own: the stamp's line for
the ring cell, and one case run alone as `klayout -b -r rules/guardring.drc` (exit code and
lines). KLayout runs with a fresh empty HOME. The build's GDS files are read, never written."""
import os
from concurrent.futures import ThreadPoolExecutor
import subprocess
from pathlib import Path

import pytest

from gdsread import python_with_klayout

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "rules" / "guardring.drc"
DAMAGE = ROOT / "tests" / "cases" / "guardring" / "damage.py"
MANY = ROOT / "tests" / "cases" / "guardring" / "run_many.rb"
RING_CELL = ROOT / "build" / "gds" / "pl_guardring_diffpair_n4_nx1.gds"
BARE_PAIR = ROOT / "build" / "gds" / "pl_diffpair_n4_nx1.gds"
NAME = "pl_guardring_diffpair_n4_nx1"
STAMP = ROOT / "build" / "rules" / f"{NAME}.guardring.txt"   # make guardring: the deck's pass line


def built(path):
    if not path.is_file():
        raise FileNotFoundError(f"{path} is not built: run `make layout` first")
    return path


def damage_many(folder, jobs):
    """Make the damaged copies of jobs, [(out, mode, value)], from the ring cell in one
    damage.py run (--many)."""
    listing = folder / "damage.txt"
    listing.write_text("".join("\t".join([mode, str(built(RING_CELL)), str(out)]
                                         + ([] if value is None else [str(value)])) + "\n"
                               for out, mode, value in jobs))
    subprocess.run([python_with_klayout(), str(DAMAGE), "--many", str(listing)], check=True,
                   cwd=folder, timeout=300)


def deck(tmp_path, gds, cell=None):
    """Run the deck as the command; return its exit code, its stdout lines and its stderr."""
    home = tmp_path / "home"
    home.mkdir(exist_ok=True)
    cmd = ["klayout", "-b", "-r", str(DECK), "-rd", f"gds={gds}"]
    if cell:
        cmd += ["-rd", f"cell={cell}"]
    done = subprocess.run(cmd, cwd=tmp_path, capture_output=True, text=True, timeout=300,
                          env=dict(os.environ, HOME=str(home)))
    return done.returncode, done.stdout.splitlines(), done.stderr


def deck_many(folder, cases):
    """Run the deck on each case of {name: (gds, cell)} in one KLayout process (run_many.rb);
    return {name: (exit code, stdout lines, stderr)} as deck() returns them. Fails unless the
    process ends cleanly with every case reported once."""
    home = folder / "home"
    home.mkdir(exist_ok=True)
    listing, out = folder / "cases.txt", folder / "results.txt"
    listing.write_text("".join(f"{name}\t{gds}\t{cell or ''}\n"
                               for name, (gds, cell) in cases.items()))
    cmd = ["klayout", "-b", "-r", str(MANY), "-rd", f"deck={DECK}", "-rd", f"cases={listing}",
           "-rd", f"out={out}"]
    done = subprocess.run(cmd, cwd=folder, capture_output=True, text=True, timeout=600,
                          env=dict(os.environ, HOME=str(home)))
    assert done.returncode == 0 and out.is_file(), (done.stdout, done.stderr)
    got, name = {}, None
    for line in out.read_text().splitlines():
        if line.startswith("@@CASE "):
            _, name, code = line.split(" ")
            assert name not in got, name
            got[name] = (int(code), [], [])
            part = 1
        elif line == "@@STDERR":
            part = 2
        elif line == "@@END":
            name = None
        else:
            got[name][part].append(line)
    assert set(got) == set(cases), (set(cases) ^ set(got))
    return {k: (rc, lines, "".join(e + "\n" for e in err)) for k, (rc, lines, err) in got.items()}


def stamp():
    """The build's run of the deck on the signed-off ring cell (make guardring), as deck() returns
    a run: the stamp is the deck's output, kept only when it exits 0 (the Makefile's rule); it must
    be newer than the cell and the deck."""
    if not STAMP.is_file():
        raise FileNotFoundError(f"{STAMP} is not built: run `make guardring` first")
    newest = max(built(RING_CELL).stat().st_mtime, DECK.stat().st_mtime)
    if STAMP.stat().st_mtime < newest:
        raise FileNotFoundError(f"{STAMP} is older than the cell or the deck: run `make guardring`")
    return 0, STAMP.read_text().splitlines(), ""


# Every case of this file, its GDS made once and side by side, then the deck on all of them in
# one KLayout process: name -> (how its GDS is made, what, -rd cell=). "built" reads a cell of the
# build as it is.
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


# the case also run alone as the command, against the one process's result
ALONE = "gap"


def make_gds(root, name):
    """(the GDS, -rd cell=) of case `name` in its own folder; a damaged copy is listed in
    `root`'s damage jobs (made_all makes them)."""
    kind, what, arg = CASES[name]
    folder = root / name
    folder.mkdir()
    cell = None
    if kind == "built":
        gds, cell = built(what), arg
    elif kind == "damage":
        gds = folder / f"{what}.gds"
    elif kind == "missing":
        gds = folder / "none.gds"
    elif kind == "garbled":
        gds = folder / "garbled.gds"
        gds.write_text("this is not a GDSII stream\n" * 40)
    else:
        data = built(RING_CELL).read_bytes()
        gds = folder / "truncated.gds"
        gds.write_bytes(data[:len(data) // 2])
    return gds, cell


@pytest.fixture(scope="module")
def made(tmp_path_factory):
    """Every case's GDS (the damaged copies in one damage.py run) and the folder."""
    root = tmp_path_factory.mktemp("guardring")
    cases = {name: make_gds(root, name) for name in CASES}
    damage_many(root, [(cases[name][0], what, arg) for name, (kind, what, arg) in CASES.items()
                       if kind == "damage"])
    return root, cases


@pytest.fixture(scope="module")
def results_and_alone(made):
    """{case: the one process's result} and the ALONE case run as the command, side by side."""
    root, cases = made
    (root / "many").mkdir()
    (root / "alone").mkdir()
    with ThreadPoolExecutor(max_workers=2) as pool:
        many = pool.submit(deck_many, root / "many", cases)
        alone = pool.submit(deck, root / "alone", *cases[ALONE])
        return many.result(), alone.result()


@pytest.fixture(scope="module")
def results(results_and_alone):
    return results_and_alone[0]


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


def test_signed_off_ring_cell_passes():
    line = assert_passes(stamp())
    assert "10 devices in its hole (10 npn)" in line


def test_one_process_reports_what_the_command_reports(results_and_alone):
    # the ring cell: the build's command run (the stamp) and the one process give the same line;
    # a failing case: the command alone and the one process give the same exit code and lines
    results, alone = results_and_alone
    assert results["ring"][:2] == stamp()[:2]
    assert_fails(alone, "has no hole (a gap cuts it)")
    assert results[ALONE][:2] == alone[:2]
    assert "ERROR" not in results[ALONE][2]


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
