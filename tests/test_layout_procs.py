"""The Tcl primitives' parameter handling and views, run in Magic in a folder of the test's own:
wrong parameters must stop the procedure, names must encode the parameters, and the .mag view a
Magic user loads must extract to the devices the GDS holds."""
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


@pytest.mark.parametrize("call,says", [
    ("pl::diffpair -units 3 -pattern abba", "abba needs an even number"),
    ("pl::diffpair -units 0", "-units must be a whole number"),
    ("pl::diffpair -units 2 -pattern abc", "-pattern is abab or abba"),
    ("pl::diffpair -unit 2", "unknown parameter -unit"),
    ("pl::diffpair -units 2 -bus_s 0.2", "-bus_s below Mn.e"),
    ("pl::guardring -box {0 0 10 10} -width 0.25", "below 0.3"),
    ("pl::guardring -box {0 0 0 10}", "empty box"),
    ("pl::guardring -box {0 0 10 10} -widht 1", "unknown parameter -widht"),
    ("pl::usecell pl_no_such_cell", "is missing"),
])
def test_wrong_parameters_stop_the_procedure(tmp_path, call, says):
    out = magic(tmp_path, f"{call}\nputs OUT:drawn")
    assert out and out[0].startswith("ERROR"), out
    assert says in out[0]


def test_names_encode_the_parameters(tmp_path):
    out = magic(tmp_path, "puts OUT:[pl::diffpair -units 1 -le 1.5]\n"
                          "puts OUT:[pl::diffpair -units 2 -pattern abba]\n"
                          "puts OUT:[pl::guardring -box {0 0 12.5 4} -width 0.6]")
    assert out == ["pl_diffpair_n1_nx1_le1p50", "pl_diffpair_n2_nx1_abba", "pl_guardring_12p50x4p00_w0p60"]
    for name in out:
        assert (tmp_path / "build" / "gds" / f"{name}.gds").stat().st_size > 0
        assert (tmp_path / "build" / "layout" / f"{name}.mag").stat().st_size > 0


def test_mag_view_extracts_the_devices_and_ports(tmp_path):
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
