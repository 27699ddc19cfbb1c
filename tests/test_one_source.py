"""The slice's point has one source (design/slice_sizes.json through measure/slice_point.py;
design review K3): no file of the project keeps the input range the slice had before the
common-base stage (1.8 V up, its taps and its top) or the primitives' first clock levels.

The scan reads every file git tracks, except this one (which must name what it looks for);
a file that is not text is skipped by name in the failure message only if it cannot be decoded,
so a binary file is reported, not passed over silently."""
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
ME = Path(__file__).resolve().relative_to(ROOT).as_posix()

# The old range: 1.8 V + k * 32 mV, k = 1 .. 16, written with three decimals (the two-decimal
# ones, 1.96, 2.12 and 2.28, are too common to search for alone; 2.28 V and 2.280 are searched).
# Figures of other kinds can equal such a number by chance (a gain of 1.992, a current of 2.248
# in a record), so a tap counts as a level only where it reads as one: followed by a volt unit,
# assigned (`= 2.056`), or beside a second old tap on the line. The old top, 2.312, counts
# anywhere.
OLD_TAPS = [f"{1.8 + k * 0.032:.3f}" for k in range(1, 16)]
OLD_TAPS = [t for t in OLD_TAPS if not t.endswith("0")] + ["2.280"]
_TAP = r"(?<![\d.])(" + "|".join(re.escape(t) for t in OLD_TAPS) + r")(?![\deE])"
PATTERNS = {
    "an old tap as a level": re.compile(_TAP + r"\s*V(?!/)|=\s*" + _TAP),
    "two old taps on one line": re.compile(_TAP + r".*" + _TAP),
    "the old top of the range": re.compile(r"(?<![\d.])2\.312(?![\deE])"),
    "the old top tap": re.compile(r"(?<![\d.])2\.28 ?V\b"),
    "the old low end": re.compile(r"(?<![\d.])1\.8(00)? ?V\b"),
    "the old range": re.compile(r"(?<![\d.])1\.8(00)?\s*(-|to|\.\.)\s*2\.312"),
    "an old clock level": re.compile(r"(?i)vdd\s*-\s*1\.(4|0)(?![\d.]*\d)"),
}


def scan(text):
    """[(line number, what, line)] of every old number in text."""
    hits = []
    for number, line in enumerate(text.splitlines(), start=1):
        for what, pattern in PATTERNS.items():
            if pattern.search(line):
                hits.append((number, what, line.strip()))
    return hits


def tracked_files():
    done = subprocess.run(["git", "ls-files", "-z"], cwd=ROOT, capture_output=True)
    if done.returncode != 0:
        raise RuntimeError(f"git ls-files failed: {done.stderr.decode(errors='replace')}")
    files = [f for f in done.stdout.decode().split("\0") if f]
    if not files:
        raise RuntimeError("git tracks no files here")
    return files


def test_no_file_keeps_the_old_range_or_clock_levels():
    hits, binary = [], []
    for name in tracked_files():
        if name == ME or not (ROOT / name).is_file():
            continue
        try:
            text = (ROOT / name).read_text()
        except UnicodeDecodeError:
            binary.append(name)
            continue
        hits += [f"{name}:{n}: {what}: {line}" for n, what, line in scan(text)]
    assert not binary, f"files that are not text, not scanned: {binary}"
    assert not hits, "\n".join(hits)


@pytest.mark.parametrize("line", [
    "VREF = 2.056", "taps at 1.832 V", "full scale 2.312", "low end 1.8 V", "1.8-2.312 V",
    "CK between VDD - 1.4 V and VDD - 1.0 V", ".param ck_hi={vdd - 1.0}", "tap 2.28 V",
    "top tap 2.280 V", ".param tap = 2.056", "set taps = ( 2.056 1.832 2.056 2.280 )",
    "alterparam tap=2.088", "VREF = 1.992V"])
def test_scan_finds_old_numbers(line):
    assert scan(line)


@pytest.mark.parametrize("line", [
    "VREF = 1.656", "taps at 1.432 V", "full scale 1.912", "low end 1.4 V", "1.4-1.912 V",
    ".param ck_hi={vdd - 0.9} ck_lo={vdd - 1.2}", "gain 2.056e3", "R 12.056", "VDD - 1.05 V",
    "1.85 V", "21.8 V", "| 24 | 8.9 | 1.992 | 2.038 | 0.085 |", "slow_hot,2,0,flo,2.248,0.36",
    "gain 2.056 V/V", "1.8325 V"])
def test_scan_passes_the_new_numbers_and_near_misses(line):
    assert not scan(line)
