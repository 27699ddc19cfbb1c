"""The slice's point, from one source: design/slice_sizes.json (architecture 3.1, design review
K3). Every study, the stand-in and benches/lib/slice_levels.inc take the input range, the LSB,
the taps, the clock levels, the currents, R0, RL, the unit counts and the receiving stage from
here, so no file keeps a number of its own.

    python3 measure/slice_point.py            prints the point and its taps
    python3 measure/slice_point.py --write    writes study/start_levels.inc from the starting point
    python3 measure/slice_point.py --check    fails if the committed study/start_levels.inc differs

benches/lib/slice_levels.inc (the slice's own point) is written with levels_inc() by
design/slice_cells.py --write (and by design/size_slice.py --write, after the JSON); the
starting point (design/start_sizes.json, START) is where the topology issue's studies ran, and
their decks include study/start_levels.inc.

Levels are in volts, currents in amperes, resistances in ohms (at tt). The clock levels are
given below VDD, since VDD is the corner's.
"""
import json
import math
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SIZES = ROOT / "design" / "slice_sizes.json"
# The starting point (architecture 3.1's starting numbers with the topology issue's range and
# clock): the point at which the studies' recorded runs were made (offset budget, averaging,
# memory, kickback, ladder, slice_track). It stays as it was when design/size_slice.py moves the
# slice's own point, so that each study's report keeps naming the sizes it ran.
START = ROOT / "design" / "start_sizes.json"
LEVELS_INC = ROOT / "benches" / "lib" / "slice_levels.inc"
# the command that writes benches/lib/slice_levels.inc (and the slice's cells) from the point in
# design/slice_sizes.json; design/size_slice.py --write writes the JSON and then the same files
COMMAND = "python3 design/slice_cells.py --write"
# the starting point's levels file, which the studies' decks include (their records ran there)
START_INC = ROOT / "study" / "start_levels.inc"
START_COMMAND = "python3 measure/slice_point.py --write"

# every entry the file must hold: section -> {key: kind}; 'count' is a whole number, 'pos' a
# number > 0, 'count0' a whole number >= 0
SCHEMA = {
    "input": {"low_v": "pos", "lsb_v": "pos", "lsb_count": "count"},
    "clock": {"high_below_vdd_v": "pos", "low_below_vdd_v": "pos"},
    "currents_a": {"ref": "pos", "preamp_tail": "pos", "latch_tail": "pos",
                   "follower_sink": "pos"},
    "loads_ohm": {"r0": "pos", "rl": "pos", "r1_half": "pos"},
    "units": {"preamp": "count", "preamp_vref": "count", "stage": "count0", "track": "count", "cross": "count",
              "clock": "count", "follower": "count"},
    "receiver": {"tail_a": "pos", "load_rail_v": "pos", "load_ohm": "pos", "wire_f": "pos",
                 "valid_v": "pos"},
}
STAGE_UNITS = (0, 1, 2, 3)   # the common-base stage: none (a study's comparison), 1 to 3 a side


def check(data):
    """The point as a plain dict {section: {key: value}}, after checking every entry of SCHEMA:
    present, a finite number of its kind; the clock's low level under its high one; an even
    lsb_count of at least 2 (the middle tap is a tap); stage units in STAGE_UNITS. Fails with
    the entry's name otherwise, and on an entry SCHEMA does not know."""
    if not isinstance(data, dict):
        raise ValueError("the slice's point must be a JSON object")
    out = {}
    for section, keys in SCHEMA.items():
        got = data.get(section)
        if not isinstance(got, dict):
            raise ValueError(f"the slice's point lacks the section {section!r}")
        extra = set(got) - set(keys)
        if extra:
            raise ValueError(f"{section} holds unknown entries {sorted(extra)}")
        out[section] = {}
        for key, kind in keys.items():
            if key not in got:
                raise ValueError(f"{section}.{key} is missing")
            v = got[key]
            if isinstance(v, bool) or not isinstance(v, (int, float)) or not math.isfinite(v):
                raise ValueError(f"{section}.{key} = {v!r} is not a number")
            if kind == "pos" and not v > 0:
                raise ValueError(f"{section}.{key} = {v!r} must be > 0")
            if kind in ("count", "count0"):
                least = 1 if kind == "count" else 0
                if not (float(v).is_integer() and v >= least):
                    raise ValueError(f"{section}.{key} = {v!r} must be a whole number >= {least}")
                v = int(v)
            out[section][key] = v
    unknown = set(data) - set(SCHEMA) - {"_about"}
    if unknown:
        raise ValueError(f"the slice's point holds unknown sections {sorted(unknown)}")
    if not out["clock"]["low_below_vdd_v"] > out["clock"]["high_below_vdd_v"]:
        raise ValueError("clock: the low level must sit further below VDD than the high level")
    n = out["input"]["lsb_count"]
    if n < 2 or n % 2:
        raise ValueError(f"input.lsb_count = {n} must be even and >= 2 (the middle tap)")
    if out["units"]["stage"] not in STAGE_UNITS:
        raise ValueError(f"units.stage = {out['units']['stage']} must be one of {STAGE_UNITS}")
    return out


def load(path=SIZES):
    """The checked point from `path` (check); fails on a missing file or text that is not JSON."""
    path = Path(path)
    try:
        data = json.loads(path.read_text())
    except FileNotFoundError:
        raise FileNotFoundError(f"the slice's point {path} is missing") from None
    except json.JSONDecodeError as err:
        raise ValueError(f"{path} is not JSON: {err}") from None
    return check(data)


def full_scale(p):
    """(low, high): the input range's two ends, low_v and low_v + lsb_count * lsb_v."""
    i = p["input"]
    return i["low_v"], i["low_v"] + i["lsb_count"] * i["lsb_v"]


def taps(p):
    """The ladder taps k = 1 .. lsb_count - 1: low_v + k * lsb_v (the bank's thresholds)."""
    i = p["input"]
    return [i["low_v"] + k * i["lsb_v"] for k in range(1, i["lsb_count"])]


def tap(p, where):
    """The lowest, middle or top tap (where = 'low', 'mid', 'top')."""
    t = taps(p)
    table = {"low": t[0], "mid": t[len(t) // 2], "top": t[-1]}
    if where not in table:
        raise ValueError(f"where must be one of {list(table)}, not {where!r}")
    return table[where]


def clock_levels(p, vdd):
    """(ck_hi, ck_lo) in volts at supply vdd."""
    if not (isinstance(vdd, (int, float)) and math.isfinite(vdd) and vdd > 0):
        raise ValueError(f"vdd = {vdd!r} must be a number > 0")
    c = p["clock"]
    return vdd - c["high_below_vdd_v"], vdd - c["low_below_vdd_v"]


def _si(v):
    """A value in SPICE form with a unit suffix where it reads better (0.0004 -> 0.4m)."""
    if abs(v) >= 0.1 or v == 0:
        return f"{v:.6g}"
    for scale, suffix in ((1e-3, "m"), (1e-6, "u"), (1e-9, "n"), (1e-12, "p"), (1e-15, "f")):
        if abs(v) >= scale * 0.1:
            return f"{v / scale:.6g}{suffix}"
    return f"{v:.6g}"


EDIT_SLICE = "the point is chosen in design/size_slice.py, never edit this file"


def levels_inc(p, source="design/slice_sizes.json", command=COMMAND, edit=EDIT_SLICE):
    """The text of a levels file (benches/lib/slice_levels.inc for the slice's point, or
    study/start_levels.inc for the starting point) for the point p, read from `source` and
    written by `command`; `edit` says where the point is changed."""
    c, r, i, k = p["currents_a"], p["loads_ohm"], p["input"], p["clock"]
    low, high = full_scale(p)
    t = taps(p)
    return f"""* The slice's currents, loads, clock levels and input range, shared by the benches.
* Generated by `{command}` from {source} (design
* review K3: one source); {edit}.
* {{vdd}} comes from the corner (signoff writes it before the deck).
.param iref_slice={_si(c['ref'])} itail_pre={_si(c['preamp_tail'])} itail_latch={_si(c['latch_tail'])} isink={_si(c['follower_sink'])}
.param r0_slice={r['r0']:g} rl_slice={r['rl']:g}
* Latch outputs (the followers' bases): the side that carries no tail current sits at VDD, the
* other one RL x the latch tail lower.
.param vq_hi={{vdd}} vq_lo={{vdd - rl_slice*itail_latch}}
* Preamp outputs (the track pair's bases): at full scale one side is at VDD, the other R0 x the
* preamp tail lower.
.param vop_hi={{vdd}} vop_lo={{vdd - r0_slice*itail_pre}}
* Clock: ECL levels referred to VDD, {k['low_below_vdd_v'] - k['high_below_vdd_v']:.3g} V single-ended swing. The high level sits near the
* track pair's emitters, so that the first clock edge after an operating point keeps the off
* clock device's VCE low (design review K2 read 1.28 V at these levels, first edge included) and
* the latch tail leg keeps its headroom at fast_cold.
.param ck_hi={{vdd - {k['high_below_vdd_v']:g}}} ck_lo={{vdd - {k['low_below_vdd_v']:g}}}
* Input range: {low:g} V to {high:g} V, LSB {i['lsb_v'] * 1e3:g} mV; taps at vin_lo + k*lsb, k = 1..{i['lsb_count'] - 1}
* (lowest {t[0]:.4g} V, middle {tap(p, 'mid'):.4g} V, top {t[-1]:.4g} V).
.param vin_lo={low:g} vin_hi={high:.6g} lsb={_si(i['lsb_v'])}
.param tap_lo={t[0]:.6g} tap_mid={tap(p, 'mid'):.6g} tap_top={t[-1]:.6g}
"""


def start_inc():
    """The text of study/start_levels.inc: the starting point's levels (design/start_sizes.json)."""
    return levels_inc(load(START), "design/start_sizes.json", START_COMMAND,
                      "edit that file and rerun the command, never this one")


def main(argv):
    """--write / --check the starting point's levels file (study/start_levels.inc); the slice's
    own levels file is design/size_slice.py's. With no argument, print the slice's point."""
    if argv == ["--write"]:
        START_INC.write_text(start_inc())
        print(f"wrote {START_INC.relative_to(ROOT)}")
    elif argv == ["--check"]:
        if START_INC.read_text() != start_inc():
            sys.exit(f"{START_INC.relative_to(ROOT)} differs from design/start_sizes.json: "
                     f"run `{START_COMMAND}`")
    elif argv:
        sys.exit("usage: python3 measure/slice_point.py [--write | --check]")
    else:
        p = load()
        low, high = full_scale(p)
        print(f"input range {low:g} .. {high:g} V, LSB {p['input']['lsb_v'] * 1e3:g} mV; taps "
              + " ".join(f"{v:.3f}" for v in taps(p)))
        for section in SCHEMA:
            print(section + ": " + ", ".join(f"{k} {v:g}" for k, v in p[section].items()))


if __name__ == "__main__":
    main(sys.argv[1:])
