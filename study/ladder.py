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

from measure import slice_point  # noqa: E402
from study import kickback, kitsim, standin  # noqa: E402
# the segment's choice and the records' readers sit in study/kickback.py, the lower module, whose
# report and bank check read them too
from study.kickback import (KICK_MAX_MV, FEED_MAX_MV, bank_per_ohm, choose,  # noqa: E402,F401
                            interp_at, ladder_cost, largest_r, read_bank, read_table)

RUNS = kitsim.RUNS / "ladder"
DATA = kickback.LADDER_TABLE
BANK = kickback.LADDER_BANK
SLICES = DATA.parent / "bank_slices.csv"
N_DUMMY = kickback.N_DUMMY
R_TAPS = (4, 8, 16, 32, 64, 128, 256, 512, 1024)   # ohm, the recorded run's list
BANK_VIN = ("khi", "flo", "fhi")   # VIN for the bank's currents: the middle tap +2 mV, each end
COMMAND = kickback.LADDER_COMMAND
FIELDS = kickback.LADDER_FIELDS
BANK_FIELDS = kickback.LADDER_BANK_FIELDS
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


def common_kick_factor(n_dummy=N_DUMMY, point=None):
    """How much larger the middle tap's deviation is when every interior tap draws the same
    current at once than when the middle tap alone does: sum_j R(a, j) / R(a, a). An estimate
    with equal currents (the recorded bank run weights each slice's own current instead)."""
    a, n = middle_tap(n_dummy, point)
    return sum(kickback.transfer(a, j, n) for j in range(1, n)) / kickback.transfer(a, a, n)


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
