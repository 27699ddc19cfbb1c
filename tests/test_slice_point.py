"""Tests of measure/slice_point.py: the slice's one source (design/slice_sizes.json), the
starting point the studies ran at (design/start_sizes.json) and the levels files generated from
them (design review K3): benches/lib/slice_levels.inc by design/size_slice.py,
study/start_levels.inc by measure/slice_point.py."""
import copy
import json
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import slice_point as sp  # noqa: E402

CASES = ROOT / "tests" / "cases" / "slice_point"


@pytest.fixture(scope="module")
def raw():
    return json.loads(sp.SIZES.read_text())


def test_committed_start_levels_file_is_the_generated_one():
    # the slice's own levels file is held by tests/test_size_slice.py (size_slice.py --check)
    done = subprocess.run([sys.executable, "measure/slice_point.py", "--check"], cwd=ROOT,
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr


def test_check_fails_on_a_stale_start_levels_file(tmp_path, monkeypatch):
    stale = tmp_path / "start_levels.inc"
    stale.write_text(sp.START_INC.read_text().replace("tap_mid=", "tap_mid=1"))
    monkeypatch.setattr(sp, "START_INC", stale)
    monkeypatch.setattr(sp, "ROOT", tmp_path)
    with pytest.raises(SystemExit, match="differs"):
        sp.main(["--check"])


def test_the_two_levels_files_name_their_sources_and_commands():
    start, now = sp.START_INC.read_text(), sp.LEVELS_INC.read_text()
    assert "design/start_sizes.json" in start and "python3 measure/slice_point.py --write" in start
    assert "design/slice_sizes.json" in now and "python3 design/slice_cells.py --write" in now
    assert "design/size_slice.py" in now
    # the range, taps and clock are the same at both points; the sizes are not
    for same in ("ck_hi={vdd - 0.9}", "vin_lo=1.4", "tap_mid=1.656", "lsb=32m"):
        assert same in start and same in now
    assert "itail_pre=0.4m" in start and "r0_slice=400" in start


@pytest.mark.parametrize("path", [sp.SIZES, sp.START])
def test_taps_range_and_clock_of_the_committed_points(path):
    p = sp.load(path)
    assert sp.full_scale(p) == pytest.approx((1.4, 1.912))
    t = sp.taps(p)
    assert len(t) == 15
    assert t[0] == pytest.approx(1.432) and t[-1] == pytest.approx(1.880)
    assert (sp.tap(p, "low"), sp.tap(p, "mid"), sp.tap(p, "top")) == pytest.approx(
        (1.432, 1.656, 1.880))
    assert sp.clock_levels(p, 2.5) == pytest.approx((1.6, 1.3))
    with pytest.raises(ValueError):
        sp.tap(p, "middle")
    with pytest.raises(ValueError):
        sp.clock_levels(p, 0)


def test_levels_file_carries_the_points_numbers():
    p = sp.load()
    text = sp.LEVELS_INC.read_text()
    c, r = p["currents_a"], p["loads_ohm"]
    for want in ("ck_hi={vdd - 0.9}", "ck_lo={vdd - 1.2}", "vin_lo=1.4", "vin_hi=1.912",
                 "tap_mid=1.656", "lsb=32m", f"itail_pre={c['preamp_tail'] * 1e3:g}m",
                 f"r0_slice={r['r0']:g}", f"rl_slice={r['rl']:g}"):
        assert want in text


def _bad(raw, section, key, value):
    data = copy.deepcopy(raw)
    if value is KeyError:
        del data[section][key]
    else:
        data[section][key] = value
    return data


@pytest.mark.parametrize("section, key, value, match", [
    ("currents_a", "preamp_tail", 0, "must be > 0"),
    ("currents_a", "preamp_tail", -1e-4, "must be > 0"),
    ("loads_ohm", "r0", "400", "not a number"),
    ("loads_ohm", "r0", True, "not a number"),
    ("units", "preamp", 2.5, "whole number >= 1"),
    ("units", "preamp", 0, "whole number >= 1"),
    ("units", "preamp_vref", 0, "whole number >= 1"),
    ("units", "preamp_vref", KeyError, "missing"),
    ("loads_ohm", "r1_half", 0, "must be > 0"),
    ("loads_ohm", "r1_half", KeyError, "missing"),
    ("units", "stage", -1, "whole number >= 0"),
    ("units", "stage", 4, "must be one of"),
    ("input", "lsb_count", 15, "even"),
    ("input", "low_v", KeyError, "missing"),
    ("clock", "low_below_vdd_v", 0.9, "further below VDD"),
    ("clock", "low_below_vdd_v", 0.8999, "further below VDD"),
])
def test_bad_entries_fail(raw, section, key, value, match):
    with pytest.raises(ValueError, match=match):
        sp.check(_bad(raw, section, key, value))


def test_limits_just_inside_pass(raw):
    sp.check(_bad(raw, "units", "stage", 3))
    sp.check(_bad(raw, "units", "stage", 0))
    sp.check(_bad(raw, "clock", "low_below_vdd_v", 0.9001))
    sp.check(_bad(raw, "input", "lsb_count", 2))


def test_unknown_or_missing_sections_fail(raw):
    data = copy.deepcopy(raw)
    data["units"]["tail"] = 3
    with pytest.raises(ValueError, match="unknown entries"):
        sp.check(data)
    data = copy.deepcopy(raw)
    data["extra"] = {}
    with pytest.raises(ValueError, match="unknown sections"):
        sp.check(data)
    data = copy.deepcopy(raw)
    del data["receiver"]
    with pytest.raises(ValueError, match="lacks the section"):
        sp.check(data)
    with pytest.raises(ValueError, match="JSON object"):
        sp.check([1, 2])


def test_missing_or_garbled_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        sp.load(tmp_path / "none.json")
    with pytest.raises(ValueError, match="not JSON"):
        sp.load(CASES / "garbled.json")
