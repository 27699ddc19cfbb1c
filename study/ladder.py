"""The reference ladder's segment resistance, from the bank's middle-tap kick, the input-edge
feedthrough and the ladder's current.

The bank's ladder is a string of n equal segments (the point's lsb_count signal segments plus
N_DUMMY at each end for the dummy slices' taps, study/kickback.py) between two ideal references;
a slice at every interior tap. A current drawn at tap j moves tap a by R_seg * min(a, j) *
(n - max(a, j)) / n (the transfer resistance; at j = a the Thevenin resistance, largest at the
middle tap). Two recorded runs of the slice stand-in (study/standin.py at the slice's point,
common-base stage included), clocked at 4 GHz (study/kickback.py's decks):

- table.csv: the lone slice, VREF from an ideal source at the middle tap through R_tap: the kick
  (VIN static at the middle tap +-2 mV and at each end of the range; the larger of the up and down
  peaks after two cycles) and the feedthrough (VIN stepping full scale, read against a copy at the
  new level; what is left at the next sampling instant is `feedthrough_mv`).
- bank.csv, bank_slices.csv: a slice at every tap of the bank, each VREF on an ideal source at its
  own tap, VIN common (at the middle tap +2 mV, at the range's low end and at its high end): each
  slice's kick current, and the middle tap's deviation per ohm of segment, the currents weighted
  by the transfer resistances (kickback.bank_estimate), for the whole bank and for the middle
  slice alone. Every slice kicks on the same edge; the estimate keeps each slice's own waveform.

Project choices (not the specification's): the bank's middle-tap kick at most 0.5 mV (half the
1.0 mV kickback limit, room for extraction) and the lone slice's feedthrough left at the sampling
instant at most 0.5 mV (a quarter of decide's 2 mV overdrive) through the middle tap's Thevenin
resistance, at all three corners. The bank's kick is linear in R_seg while R_tap C_tap stays
short against the edge (kickback's bank check runs the ladder itself); the feedthrough bound is
interpolated (log-log) between the listed R_tap values that bracket it and divided by the middle
tap's transfer resistance. The segment resistance is the least of the bounds (the largest that
meets both); the ladder's current, which falls as R_seg rises, follows from it and is recorded.

`python3 study/ladder.py` prints the report section (included in study/averaging.md) from the
committed records; `python3 study/ladder.py --record` reruns them (under taskset -c 3-5).
"""
import math
import sys
import time
from pathlib import Path

if __name__ == "__main__":
    sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from design import slice_point  # noqa: E402
from study import kickback, kitsim, standin  # noqa: E402

RUNS = kitsim.RUNS / "ladder"
DATA = Path(__file__).resolve().parent / "ladder" / "table.csv"
BANK = DATA.parent / "bank.csv"
SLICES = DATA.parent / "bank_slices.csv"
KICK_MAX_MV = 0.5          # project choice: half the specification's 1.0 mV kickback limit
FEED_MAX_MV = 0.5          # project choice: a quarter of decide's 2 mV overdrive
N_DUMMY = kickback.N_DUMMY
R_TAPS = (4, 8, 16, 32, 64, 128, 256, 512, 1024)   # ohm, the recorded run's list
BANK_VIN = ("khi", "flo", "fhi")   # VIN for the bank's currents: the middle tap +2 mV, each end
COMMAND = "python3 study/ladder.py --record"
FIELDS = ("corner", "n_stage", "r_tap", "kick_mv", "kick_level", "kick_sense",
          "feed_peak_mv", "feedthrough_mv", "feed_way", "tap_static_shift_mv", "vce_max_v",
          "vce_device", "vce_steady_v", "vce_steady_device")
BANK_FIELDS = ("corner", "vin", "n_stage", "bank_up", "bank_down", "lone_up", "lone_down",
               "vce_max_v", "vce_device", "vce_steady_v", "vce_steady_device")
SLICE_FIELDS = ("corner", "vin", "tap", "vref", "i_max_ua", "i_min_ua", "i_dc_ua")


def thevenin(r_seg, a, n):
    """Thevenin resistance (ohm) at tap a of a string of n equal segments of r_seg between two
    ideal sources: r_seg * a * (n - a) / n. Fails unless 0 < a < n and r_seg >= 0."""
    if isinstance(r_seg, bool) or not (isinstance(r_seg, (int, float)) and math.isfinite(r_seg)
                                       and r_seg >= 0):
        raise ValueError(f"segment resistance {r_seg!r} is not a number >= 0")
    return r_seg * kickback.transfer(a, a, n)


def middle_tap(n_dummy=N_DUMMY, point=None):
    """(a, n): the middle slice's tap and the segment count (kickback.ladder_size)."""
    return kickback.ladder_size(n_dummy, point)


def ladder_cost(r_seg, n_dummy=N_DUMMY, point=None, vdd=None):
    """(current mA, power mW) of the ladder: the input range across its signal segments sets the
    current; the dummy segments carry it too. The power is current * the whole string's
    voltage."""
    if isinstance(r_seg, bool) or not (isinstance(r_seg, (int, float)) and math.isfinite(r_seg)
                                       and r_seg > 0):
        raise ValueError(f"segment resistance {r_seg!r} must be a number > 0")
    p = point or slice_point.load(slice_point.START)
    lo, hi = slice_point.full_scale(p)
    _, n = middle_tap(n_dummy, p)
    current = (hi - lo) / (kickback.signal_segments(p) * r_seg)
    return current * 1e3, current * current * n * r_seg * 1e3


def largest_r(points, limit):
    """The largest R for which a rising figure stays at or under `limit`, from (R, figure) pairs:
    the listed points are taken in rising R up to the first one above the limit; the answer is
    interpolated in log-log between it and the last point before it. math.inf when no listed
    point is above the limit (no bound within the list). Fails on fewer than two points, a
    repeated or non-positive R, a negative or non-finite figure, or a first point already above
    the limit (no bracket: extend the list downward)."""
    pts = sorted(points)
    if len(pts) < 2:
        raise ValueError("need at least two (R, figure) points")
    for r, v in pts:
        if not (math.isfinite(r) and r > 0 and math.isfinite(v) and v >= 0):
            raise ValueError(f"bad point ({r!r}, {v!r})")
    if len({r for r, _ in pts}) != len(pts):
        raise ValueError("an R is listed twice")
    if pts[0][1] > limit:
        raise RuntimeError(f"the smallest R ({pts[0][0]} ohm) already gives {pts[0][1]} > "
                           f"{limit}: extend the list downward")
    for (r0, v0), (r1, v1) in zip(pts, pts[1:]):
        if v1 > limit:
            if v0 == limit or v0 == 0:
                return float(r0)
            f = (math.log(limit) - math.log(v0)) / (math.log(v1) - math.log(v0))
            return math.exp(math.log(r0) + f * (math.log(r1) - math.log(r0)))
    return math.inf


def interp_at(points, r):
    """The figure at R = r, interpolated in log-log between the two listed (R, figure) points
    that bracket it (r itself when listed). Fails outside the listed range or on a figure that
    is not positive where interpolation needs its logarithm."""
    pts = sorted(points)
    for r0, v0 in pts:
        if r0 == r:
            return v0
    for (r0, v0), (r1, v1) in zip(pts, pts[1:]):
        if r0 < r < r1:
            if not (v0 > 0 and v1 > 0):
                raise ValueError(f"figures {v0}, {v1} must be > 0 to interpolate in log-log")
            f = (math.log(r) - math.log(r0)) / (math.log(r1) - math.log(r0))
            return math.exp(math.log(v0) + f * (math.log(v1) - math.log(v0)))
    raise ValueError(f"R = {r} lies outside the listed {pts[0][0]}..{pts[-1][0]}")


def common_kick_factor(n_dummy=N_DUMMY, point=None):
    """How much larger the middle tap's deviation is when every interior tap draws the same
    current at once than when the middle tap alone does: sum_j R(a, j) / R(a, a). An estimate
    with equal currents (the recorded bank run weights each slice's own current instead)."""
    a, n = middle_tap(n_dummy, point)
    return sum(kickback.transfer(a, j, n) for j in range(1, n)) / kickback.transfer(a, a, n)


def bank_per_ohm(bank_rows):
    """{(corner, vin): (sense, mV per ohm of segment)}: the larger magnitude of each bank row's up
    and down deviation (kickback.peak). Fails on no rows."""
    if not bank_rows:
        raise ValueError("no bank rows")
    return {(r["corner"], r["vin"]): kickback.peak(r["bank_up"], r["bank_down"])
            for r in bank_rows}


def choose(rows, bank_rows, n_dummy=N_DUMMY, corners=None, kick_max=KICK_MAX_MV,
           feed_max=FEED_MAX_MV, point=None):
    """The segment resistance: the bank's middle-tap kick bound kick_max / (the largest mV per
    ohm of segment over bank_rows), and per corner the lone slice's feedthrough bound (largest_r
    of feedthrough_mv against R_tap, over the middle tap's transfer resistance); the least binds.
    Returns {r_seg, binding, bounds {(corner, criterion): R_seg}, bank_mv_per_ohm, bank_at
    (corner, vin, sense), current_ma, power_mw, n_dummy}. Fails on a corner with no rows, a
    bank row at no corner of the table, or no bound at all."""
    corners = list(kitsim.corners()) if corners is None else list(corners)
    a, n = middle_tap(n_dummy, point)
    t_mid = kickback.transfer(a, a, n)
    bounds = {}
    per_ohm = bank_per_ohm(bank_rows)
    for c in corners:
        mine = [r for r in rows if r["corner"] == c]
        if not mine:
            raise ValueError(f"no rows at {c}")
        if not any(k[0] == c for k in per_ohm):
            raise ValueError(f"no bank row at {c}")
        bounds[(c, "feedthrough")] = largest_r(
            [(r["r_tap"], r["feedthrough_mv"]) for r in mine], feed_max) / t_mid
    unknown = {k[0] for k in per_ohm} - set(corners)
    if unknown:
        raise ValueError(f"bank rows at corners {sorted(unknown)} outside {corners}")
    at = max(per_ohm, key=lambda k: per_ohm[k][1])
    k_bank = per_ohm[at][1]
    if not k_bank > 0:
        raise RuntimeError("the bank's kick is zero: no bound")
    bounds[(at[0], "bank kick")] = kick_max / k_bank
    binding = min(bounds, key=lambda k: bounds[k])
    r_seg = bounds[binding]
    if math.isinf(r_seg):
        raise RuntimeError("no criterion bounds R_seg")
    current, power = ladder_cost(r_seg, n_dummy, point)
    return dict(r_seg=r_seg, binding=binding, bounds=bounds, bank_mv_per_ohm=k_bank,
                bank_at=(at[0], at[1], per_ohm[at][0]), current_ma=current, power_mw=power,
                n_dummy=n_dummy)


# ---- records

def record_table(path=DATA, r_taps=R_TAPS, jobs=3, folder=RUNS):
    """The lone slice at the point's stage size: kickback.table over the three corners and
    r_taps; writes `path`."""
    start = time.time()
    stage = standin.sizes()["n_stage"]
    rows = kickback.table(r_taps, (stage,), jobs=jobs, folder=folder)
    kickback.write_records(path, COMMAND, f"{len(rows)} ngspice runs, "
                           f"{time.time() - start:.0f} s wall; no mismatch; R_tap list "
                           f"{' '.join(f'{r:g}' for r in r_taps)} ohm", FIELDS, rows)
    return rows


def record_bank(path=BANK, slices=SLICES, jobs=3, folder=RUNS):
    """kickback.run_bank_currents at the three corners and BANK_VIN; writes `path` (the middle
    tap's deviation per ohm of segment) and `slices` (each slice's current)."""
    start = time.time()
    corners = list(kitsim.corners())
    with kickback._pool(jobs) as pool:
        runs = {(c, v): pool.submit(kickback.run_bank_currents, c, v, None, folder)
                for c in corners for v in BANK_VIN}
        got = {k: f.result()[0] for k, f in runs.items()}
    taps = kickback.bank_taps(N_DUMMY)
    rows = [{k: g[k] for k in BANK_FIELDS} for g in got.values()]
    srows = [dict(corner=c, vin=v, tap=j, vref=taps[j], i_max_ua=i[0], i_min_ua=i[1],
                  i_dc_ua=i[2]) for (c, v), g in got.items() for j, i in g["slices"].items()]
    note = (f"{len(runs)} ngspice runs of {len(taps)} slices each, {time.time() - start:.0f} s "
            f"wall; no mismatch; VREF on ideal sources at the taps")
    kickback.write_records(path, COMMAND, note + "; bank_/lone_ figures in mV per ohm of "
                           "segment", BANK_FIELDS, rows)
    kickback.write_records(slices, COMMAND, note + "; currents into VREF in uA, less their "
                           "operating-point value (dc: that value)", SLICE_FIELDS, srows)


def read_table(path=DATA):
    """(rows, comment lines) of the lone slice's table; fails on a missing or garbled file."""
    return kickback.read_rows(path, FIELDS, "ladder table")


def read_bank(path=BANK):
    return kickback.read_rows(path, BANK_FIELDS, "ladder bank record")


def read_slices(path=SLICES):
    return kickback.read_rows(path, SLICE_FIELDS, "ladder bank slices record")


def static_bow_mv(slice_rows, r_seg, corner, vin, n_dummy=N_DUMMY):
    """The middle tap's static shift (mV) from the slices' operating-point currents into their
    taps (i_dc_ua) at `corner` and `vin`: -R_seg sum_j R(a, j) i_dc_j. Fails on no rows."""
    a, n = middle_tap(n_dummy)
    mine = [r for r in slice_rows if r["corner"] == corner and r["vin"] == vin]
    if not mine:
        raise ValueError(f"no slice rows at {corner}, {vin}")
    return -r_seg * sum(kickback.transfer(a, int(r["tap"]), n) * r["i_dc_ua"] * 1e-6
                        for r in mine) * 1e3


def report_section(path=DATA, bank=BANK, slices=SLICES, n_dummy=N_DUMMY):
    """The markdown section of the recorded runs (for study/averaging.md)."""
    rows, notes = read_table(path)
    brows, bnotes = read_bank(bank)
    srows, _ = read_slices(slices)
    p = slice_point.load(slice_point.START)
    pick = choose(rows, brows, n_dummy)
    a, n = middle_tap(n_dummy)
    t_mid = kickback.transfer(a, a, n)
    corners = list(dict.fromkeys(r["corner"] for r in rows))
    r_taps = sorted({r["r_tap"] for r in rows})
    lo, hi = slice_point.full_scale(p)
    mid = slice_point.tap(p, "mid")
    stage = int(rows[0]["n_stage"])
    out = ["## Ladder segment resistance", "",
           f"Run: `{COMMAND}` under `taskset -c 3-5`, data `study/ladder/table.csv` "
           f"({notes[1].lstrip('# ')}), `study/ladder/bank.csv` and `study/ladder/bank_slices.csv` "
           f"({bnotes[1].lstrip('# ').split(';')[0]}). The slice stand-in of study/standin.py at "
           f"the slice's point (design/start_sizes.json; common-base stage {stage} units a side; "
           "schematic forms, no mismatch, no extraction), each copy driving the decide bench's "
           "receiving stage, clocked at 4 GHz (50 % duty, 25 ps edges, CK/CKB between ck_lo and "
           "ck_hi); decks from study/kickback.py. Corners: " + ", ".join(corners) + ".", "",
           f"- lone slice: VREF from an ideal source at the middle tap ({mid:.4g} V) through "
           "R_tap (" + ", ".join(f"{r:g}" for r in r_taps) + " ohm). Kick: VIN static at the "
           f"middle tap -2 mV, +2 mV, {lo:g} V and {hi:g} V (levels klo, khi, flo, fhi); the "
           "larger of the up and down peaks of V(tap) - its unclocked value over the third and "
           f"fourth clock cycles. Feedthrough: VIN steps {lo:g} -> {hi:g} -> {lo:g} V (25 ps "
           "edges), each step from the end of a sampling edge, read against a copy held at the "
           "new level; its peak until the next sampling instant and what is left there "
           "(`feedthrough_mv`), the larger of the two steps.",
           f"- bank: a slice at each of the {n - 1} interior taps of {n} segments ("
           f"{kickback.signal_segments(p)} signal segments, {n_dummy} dummy segments each end), "
           "each VREF on an ideal source at its own tap, VIN common at the middle tap +2 mV "
           f"(khi), at {lo:g} V (flo) or at {hi:g} V (fhi); the middle tap's deviation is the "
           "slices' current waveforms (less their operating-point values) weighted by the "
           "ladder's transfer resistances R(a, j) = R_seg min(a, j) (n - max(a, j)) / n, per "
           "ohm of R_seg; beside it the middle slice alone (its own R(a, a)).",
           f"- project choices: the bank's middle-tap kick <= {KICK_MAX_MV:g} mV (half the 1.0 "
           f"mV kickback limit, room for extraction); the lone slice's feedthrough left <= "
           f"{FEED_MAX_MV:g} mV (a quarter of decide's 2 mV overdrive); both at all three "
           "corners.", "",
           "| corner | R_tap (ohm) | lone kick (mV, level, sense) | feedthrough peak (mV) | "
           "feedthrough left (mV) | tap at vin_lo - tap at vin_hi, unclocked (mV) | largest "
           "VCE (V) |", "|---|---|---|---|---|---|---|"]
    for r in rows:
        out.append(f"| {r['corner']} | {r['r_tap']:g} | {r['kick_mv']:.3f} ({r['kick_level']}, "
                   f"{r['kick_sense']}) | {r['feed_peak_mv']:.2f} | {r['feedthrough_mv']:.3f} | "
                   f"{r['tap_static_shift_mv']:+.3f} | {r['vce_max_v']:.3f} |")
    out += ["", "Middle tap's kick per ohm of segment (mV/ohm; up / down):", "",
            "| corner | VIN | bank | middle slice alone | bank / alone |", "|---|---|---|---|---|"]
    for r in brows:
        bank_pk = kickback.peak(r["bank_up"], r["bank_down"])[1]
        lone_pk = kickback.peak(r["lone_up"], r["lone_down"])[1]
        out.append(f"| {r['corner']} | {r['vin']} | {r['bank_up']:+.4f} / {r['bank_down']:+.4f} "
                   f"| {r['lone_up']:+.4f} / {r['lone_down']:+.4f} | {bank_pk / lone_pk:.2f} |")
    bounds = "; ".join(f"{k} ({c}): {v:.3g} ohm" for (c, k), v in pick["bounds"].items())
    bc, bv, bs = pick["bank_at"]
    r_seg = pick["r_seg"]
    lone_at = {cc: interp_at([(r["r_tap"], r["kick_mv"]) for r in rows if r["corner"] == cc],
                             r_seg * t_mid) for cc in corners
               if min(r_taps) <= r_seg * t_mid <= max(r_taps)}
    feed_at = {cc: interp_at([(r["r_tap"], r["feedthrough_mv"]) for r in rows
                              if r["corner"] == cc], r_seg * t_mid) for cc in corners
               if min(r_taps) <= r_seg * t_mid <= max(r_taps)}
    c, k = pick["binding"]
    out += ["", f"Largest R_seg per criterion: {bounds}. The least, **R_seg = {r_seg:.3g} ohm** "
            f"({k}, {c}), binds: the bank's middle tap then kicks "
            f"{pick['bank_mv_per_ohm'] * r_seg:.3g} mV at worst ({bc}, VIN {bv}, {bs}); the middle tap's Thevenin resistance is "
            f"{r_seg * t_mid:.3g} ohm (R_seg x {t_mid:g}), where the lone slice kicks "
            + (", ".join(f"{cc} {v:.3g} mV" for cc, v in lone_at.items()) or "outside the list")
            + " and leaves a feedthrough of "
            + (", ".join(f"{cc} {v:.2g} mV" for cc, v in feed_at.items()) or "outside the list")
            + f" (interpolated). The ladder then carries **{pick['current_ma']:.3g} mA** "
            f"({hi - lo:.3g} V across {kickback.signal_segments(p)} segments) and "
            f"{pick['power_mw']:.3g} mW in the string. With equal currents at every tap the bank "
            f"would be {common_kick_factor(n_dummy):.3g} times the middle slice alone; with each "
            "slice's own current the table above gives the ratio.", ""]
    bows = {(cc, v): static_bow_mv(srows, r_seg, cc, v, n_dummy) for cc in corners
            for v in BANK_VIN}
    out += ["Static shift of the middle tap at that R_seg from the slices' operating-point "
            "currents into their taps (base currents; an INL term, not the kick): " + "; ".join(
                f"{cc} {v} {b:+.3f} mV" for (cc, v), b in bows.items()) + ".", ""]
    top = {cc: max((r for r in rows if r["corner"] == cc), key=lambda r: r["vce_max_v"])
           for cc in corners}
    btop = max(brows, key=lambda r: r["vce_max_v"])
    out += ["Largest VCE over each run, from the operating point on (first clock edges "
            "included; the receiving pairs counted): lone slice " + "; ".join(
                f"{cc} {r['vce_max_v']:.3f} V ({r['vce_device']}, R_tap {r['r_tap']:g} ohm)"
                for cc, r in top.items())
            + f"; bank runs {btop['vce_max_v']:.3f} V ({btop['corner']}, VIN {btop['vin']}, "
            f"{btop['vce_device']}; b<j> is the slice at tap j). The vce rows allow 1.5 V.", ""]
    out += ["Not run here: the bank's feedthrough (every slice's input edge at once), the rppd "
            "segments' own capacitance and extraction, mismatch, the averaging chain. "
            "study/kickback.md runs the bank's slices on a resistor ladder at this R_seg (the "
            "estimate's check) and gives the kick's mechanism and the lone slice's kick with and "
            "without the stage."]
    return "\n".join(out) + "\n"


def main(argv):
    if argv == ["--record"]:
        record_table()
        record_bank()
    elif argv == ["--record", "table"]:
        record_table()
    elif argv == ["--record", "bank"]:
        record_bank()
    elif argv:
        sys.exit("usage: python3 study/ladder.py [--record [table | bank]]")
    print(report_section(), end="")


if __name__ == "__main__":
    main(sys.argv[1:])
