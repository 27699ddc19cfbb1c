"""Runs a project bench deck in plain ngspice, outside signoff, for the project's own tests.

The deck is assembled as signoff assembles it (title, the kit's model sections for a corner, the
cells, then the deck's body) with the schematic cells from cells/ or a test's own subcircuits.
One run folder per call, one ngspice thread, and every ngspice error fails the call. The
subprocess's time-out (HANG_S) only guards against a hung ngspice, as signoff's own 30-minute
limit a run does: in CI the test runs beside the sign-off on the same cores, and the decide deck,
about 75 s alone, passed 300 s there on 8 cores in issue 17 (the old limit, which failed CI).
"""
import os
import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KIT = PDK_ROOT / "ihp-sg13g2"
MODELS = KIT / "libs.tech" / "ngspice" / "models"
HANG_S = 1800
NUMBER = re.compile(r"^(\w+)\s*=\s*([-+0-9.eE]+)\s*$", re.M)


def header(temp=27, hbt="hbt_typ", res="res_typ", seed=None, mos="mos_tt"):
    """The model sections, temperature and supply, as signoff writes them; with `seed`, the
    mismatch sections and `.option seed`, as in one of signoff's mismatch samples. `mos` is the
    section of the kit's sg13_hv_nmos/pmos corner library (cornerMOShv.lib)."""
    if not (MODELS / "cornerHBT.lib").is_file():
        raise FileNotFoundError(f"the kit's models are not at {MODELS}")
    if seed is not None:
        hbt, res, mos = f"{hbt}_mismatch", f"{res}_mismatch", f"{mos}_mismatch"
    text = (f".lib {MODELS}/cornerHBT.lib {hbt}\n"
            f".lib {MODELS}/cornerRES.lib {res}\n"
            f".lib {MODELS}/cornerMOShv.lib {mos}\n")
    if seed is not None:
        text += f".option seed={int(seed)}\n"
    return text + f".temp {temp}\n.param vdd=2.5\n"


def run(deck: Path, folder: Path, cells: str, extra: str = "", temp=27, seed=None, mos="mos_tt"):
    """Run the bench `deck` with `cells` (SPICE text) and `extra` lines in `folder`; return
    ({name: value} printed as 'name = number', the log text). With `seed`, the run is that
    mismatch sample; `mos` is the MOS corner section (header). `$ROOT` in the deck (as in
    `.include $ROOT/benches/lib/...`) is replaced with the project's root path (signoff inlines
    such an include)."""
    if shutil.which("ngspice") is None:
        raise FileNotFoundError("ngspice is not on PATH")
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(KIT / "libs.tech" / "ngspice" / ".spiceinit", folder / ".spiceinit")
    (folder / "run.sp").write_text(deck_text(deck, cells, extra, temp, seed, mos))
    env = dict(os.environ, PDK_ROOT=str(PDK_ROOT), PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=env,
                          capture_output=True, text=True, timeout=HANG_S)
    log = done.stdout + done.stderr
    (folder / "run.log").write_text(log)
    if done.returncode != 0 or re.search(r"(?m)^Error|error:", log):
        raise RuntimeError(f"ngspice failed in {folder}:\n{log[-2000:]}")
    return {k: float(v) for k, v in NUMBER.findall(done.stdout)}, log


def deck_text(deck: Path, cells: str, extra: str = "", temp=27, seed=None, mos="mos_tt"):
    """The netlist that run() writes as run.sp and runs (its arguments as run()'s)."""
    lines = deck.read_text().splitlines(keepends=True)
    body = "".join(lines[1:]).replace("$ROOT", str(ROOT))
    return lines[0] + header(temp, seed=seed, mos=mos) + cells + "\n" + extra + "\n" + body


def cells(*names):
    """The schematic text of the named cells from cells/."""
    return "".join((ROOT / "cells" / f"{name}.spice").read_text() for name in names)
