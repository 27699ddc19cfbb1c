"""The slice stand-in at any size: the primitives' schematic forms, wired as architecture 3.1
draws the slice, with the common-base stage on the preamp (0 to 3 units a side), and the decide
bench's receiving stage (design review K1).

A study netlist, not a cell: its sizes come from design/start_sizes.json (measure/slice_point.py)
with any entry overridden by keyword, so a study can sweep units, currents, R0 and RL. Each part
is written in the form of the primitive's committed schematic (cells/*.spice), and the tests hold
the generated text to the committed cells at their sizes:
  pair(n)               pl::diffpair, n units a side, A B A B, one dummy at each end
  stage(n)              pl::follower -collector C: n units, ports B E C VSS (B on VDD, C on OP/ON)
  follower(n)           pl::follower: ports B E VDD VSS
  clockpair(n)          pl::clockpair's devices (its SIG wire left out: no device on it)
  rload(r)              pl::rload, four rppd segments a side (w 1 um) in parallel, each 4 r at tt
                        by the kit's card (study/kitcard.py), one dummy at each end
  mirror(legs)          pl::tailmirror: units of two 10 um / 1.5 um fingers, the reference one
                        unit, end dummies (the cells' internal dummies, which only load IREF's
                        gate line, are left out)
The mirror's reference current is an ideal source from VDD (the bench or the bank supplies
IBIAS); every other element of the slice stand-in is a kit device.

Stand-in nodes (`.subckt slice_standin vin vref ck ckb qp qn vdd vss`):
  vin, vref   preamp bases; ep its common emitter (mirror leg 1)
  cn, cp      the input pair's collectors when the stage is in (the stage's emitters); without
              the stage the input pair's collectors are on and op themselves
  on, op      preamp outputs (R0 to VDD): ON on the VIN side, so OP rises when VIN > VREF
  ln, lp      latch nodes (RL to VDD); the track pair's base OP pulls LN down, so LP follows OP
  ca, cb      the clock pair's collectors (track pair's, cross pair's emitters); etl its emitter
  qp, qn      follower emitters (mirror legs 3, 4); iref the mirror's reference
Track mode: CK at ck_hi, CKB at ck_lo.
"""
import math

from measure import slice_point
from study import kitcard, kitsim

NPN = "npn13G2 Nx=1 le=0.9u we=0.07u"
MOS = "sg13_hv_nmos w=10u l=1.5u ng=1"
RPPD_W = 1.0          # um, the load segments' width (pl::rload)
LOAD_SEGMENTS = 4     # segments a side, in parallel


def sizes(point=None, **over):
    """The stand-in's sizes as a flat dict, from the slice's point (design/start_sizes.json)
    with entries overridden by keyword: n_pre, n_stage, n_trk, n_crs, n_clk, n_fol (units a side),
    i_ref, i_pre, i_latch, i_sink (A), r0, rl (ohm at tt), and r_gate (ohm at tt; not in the
    point, default 0): with r_gate > 0 the preamp's tail leg takes its gate from the mirror's
    gate line through an rppd resistor of r_gate, a lever the kickback study tries (the leg's own
    gate capacitance and the resistor filter the latch's clocked motion of the line). Fails on an unknown keyword, a count
    that is not whole, a stage outside 0..3 or a value that is not positive."""
    p = point or slice_point.load(slice_point.START)
    u, c, r = p["units"], p["currents_a"], p["loads_ohm"]
    s = dict(n_pre=u["preamp"], n_stage=u["stage"], n_trk=u["track"], n_crs=u["cross"],
             n_clk=u["clock"], n_fol=u["follower"], i_ref=c["ref"], i_pre=c["preamp_tail"],
             i_latch=c["latch_tail"], i_sink=c["follower_sink"], r0=r["r0"], rl=r["rl"],
             r_gate=0.0)
    unknown = set(over) - set(s)
    if unknown:
        raise ValueError(f"unknown sizes {sorted(unknown)}; known: {', '.join(s)}")
    s.update(over)
    for k, v in s.items():
        if isinstance(v, bool) or not isinstance(v, (int, float)) or not math.isfinite(v):
            raise ValueError(f"{k} = {v!r} is not a number")
        if k.startswith("n_"):
            least = 0 if k == "n_stage" else 1
            if not (float(v).is_integer() and v >= least):
                raise ValueError(f"{k} = {v!r} must be a whole number >= {least}")
            s[k] = int(v)
        elif k == "r_gate":
            if not v >= 0:
                raise ValueError(f"r_gate = {v!r} must be >= 0 (0: no gate resistor)")
        elif not v > 0:
            raise ValueError(f"{k} = {v!r} must be > 0")
    if s["n_stage"] not in slice_point.STAGE_UNITS:
        raise ValueError(f"n_stage = {s['n_stage']} must be one of {slice_point.STAGE_UNITS}")
    return s


def _units(current, i_ref, what):
    """Mirror units for `current` at i_ref a unit; fails unless it is a whole number of them."""
    k = current / i_ref
    if abs(k - round(k)) > 1e-6 or round(k) < 1:
        raise ValueError(f"{what} {current:g} A is not a whole number of {i_ref:g} A mirror units")
    return int(round(k))


def _tag(x):
    """A number as cell names write it: 5.86 -> 5p86."""
    return f"{x:.2f}".replace(".", "p")


def _pair_lines(n, side_a, side_b):
    """Device lines of n units a side, A B A B (side_x = 'collector base' of that side, emitters
    on E), then one dummy at each end with every terminal on VSS: pl::diffpair's form."""
    lines = []
    for k in range(1, n + 1):
        lines += [f"XQA{k} {side_a} E VSS {NPN}", f"XQB{k} {side_b} E VSS {NPN}"]
    return lines + [f"XQD1 VSS VSS VSS VSS {NPN}", f"XQD2 VSS VSS VSS VSS {NPN}"]


def pair(n):
    """(name, text) of an npn13G2 pair of n units a side, pl::diffpair's schematic form."""
    name = f"pl_diffpair_n{n}_nx1"
    return name, _subckt(name, "C1 C2 B1 B2 E VSS", _pair_lines(n, "C1 B1", "C2 B2"))


def stage(n):
    """(name, text) of the common-base stage, pl::follower -collector C with n units."""
    name = f"pl_follower_u{n}_nx1_cb"
    return name, _subckt(name, "B E C VSS", [f"XQ{k} C B E VSS {NPN}" for k in range(1, n + 1)])


def follower(n):
    """(name, text) of the output follower, pl::follower with n units."""
    name = f"pl_follower_u{n}_nx1"
    return name, _subckt(name, "B E VDD VSS",
                         [f"XQ{k} VDD B E VSS {NPN}" for k in range(1, n + 1)])


def clockpair(n):
    """(name, text) of the clock pair's devices, n units a side (pl::clockpair without SIG)."""
    name = f"sa_clockpair_n{n}_nx1"
    return name, _subckt(name, "CK CKB CA CB E VSS", _pair_lines(n, "CA CK", "CB CKB"))


def load_length(r_ohm):
    """The segment length (um, on the 10 nm grid) that gives r_ohm for LOAD_SEGMENTS in parallel
    at tt by the kit's card."""
    return round(kitcard.segment_length(RPPD_W, LOAD_SEGMENTS * r_ohm), 2)


def rload(l_um):
    """(name, text) of a load pair of LOAD_SEGMENTS rppd segments (w 1 um, length l_um) a side,
    pl::rload's schematic form (A B A B)."""
    name = f"pl_rload_w1p00_l{_tag(l_um)}_u{LOAD_SEGMENTS}"
    dev = f"rppd w={RPPD_W:g}u l={l_um:g}u m=1 b=0"
    lines = []
    for k in range(1, LOAD_SEGMENTS + 1):
        lines += [f"XRA{k} TOP A VSS {dev}", f"XRB{k} TOP B VSS {dev}"]
    lines += [f"XRD1 VSS VSS VSS {dev}", f"XRD2 VSS VSS VSS {dev}"]
    return name, _subckt(name, "A B TOP VSS", lines)


def mirror(legs):
    """(name, text) of a tail mirror with a one-unit reference and output legs of `legs` units
    (two fingers a unit), pl::tailmirror's schematic form without internal dummies."""
    if not legs or any(not isinstance(k, int) or k < 1 for k in legs):
        raise ValueError(f"legs must be whole unit counts >= 1, not {legs!r}")
    name = "sa_tailmirror_w10p00_l1p50_r1_" + "_".join(str(k) for k in legs)
    lines = [f"XMR IREF IREF VSS VSS {MOS} m=2"]
    lines += [f"XM{j} OUT{j} IREF VSS VSS {MOS} m={2 * k}" for j, k in enumerate(legs, 1)]
    lines += [f"XMD VSS VSS VSS VSS {MOS} m=4"]
    ports = "IREF " + " ".join(f"OUT{j}" for j in range(1, len(legs) + 1)) + " VSS"
    return name, _subckt(name, ports, lines)


def mirror_leg(k):
    """(name, text) of one tail-mirror leg of k units on its own gate node G (ports G D VSS): the
    preamp's tail when its gate is filtered (sizes' r_gate), the same devices as a mirror leg."""
    name = f"sa_mirrorleg_w10p00_l1p50_u{k}"
    return name, _subckt(name, "G D VSS", [f"XM1 D G VSS VSS {MOS} m={2 * k}"])


def gate_resistor(r_ohm):
    """(name, text) of the gate line's rppd resistor (w 1 um) of r_ohm at tt by the kit's card;
    ports A B VSS."""
    length = round(kitcard.segment_length(RPPD_W, r_ohm), 2)
    name = f"sa_rgate_w1p00_l{_tag(length)}"
    return name, _subckt(name, "A B VSS", [f"XR1 A B VSS rppd w={RPPD_W:g}u l={length:g}u m=1 b=0"])


def _subckt(name, ports, lines):
    return f".subckt {name} {ports}\n" + "\n".join(lines) + f"\n.ends {name}\n"


def devices(n_stage):
    """{device: (collector node, emitter node)} of every npn13G2 of the stand-in that carries
    current (its dummies excepted), for VCE: each pair side as one device (its units share C and
    E)."""
    cn, cp = ("cn", "cp") if n_stage else ("on", "op")
    out = {"pre_a": (cn, "ep"), "pre_b": (cp, "ep"),
           "trk_a": ("ln", "ca"), "trk_b": ("lp", "ca"),
           "crs_a": ("lp", "cb"), "crs_b": ("ln", "cb"),
           "clk_a": ("ca", "etl"), "clk_b": ("cb", "etl"),
           "fol_p": ("vdd", "qp"), "fol_n": ("vdd", "qn")}
    if n_stage:
        out.update(cb_a=("on", "cn"), cb_b=("op", "cp"))
    return out


def standin(point=None, **over):
    """SPICE text of the stand-in's parts and `.subckt slice_standin vin vref ck ckb qp qn vdd
    vss` at sizes(point, **over)."""
    s = sizes(point, **over)
    legs = [_units(s["i_pre"], s["i_ref"], "the preamp tail"),
            _units(s["i_latch"], s["i_ref"], "the latch tail"),
            _units(s["i_sink"], s["i_ref"], "the follower sink"),
            _units(s["i_sink"], s["i_ref"], "the follower sink")]
    gated = s["r_gate"] > 0
    if gated:
        legs = legs[1:]
    parts = {"pre": pair(s["n_pre"]), "trk": pair(s["n_trk"]), "crs": pair(s["n_crs"]),
             "clk": clockpair(s["n_clk"]), "fol": follower(s["n_fol"]),
             "r0": rload(load_length(s["r0"])), "rl": rload(load_length(s["rl"])),
             "mir": mirror(legs)}
    if s["n_stage"]:
        parts["cb"] = stage(s["n_stage"])
    if gated:
        parts["leg"] = mirror_leg(_units(s["i_pre"], s["i_ref"], "the preamp tail"))
        parts["rg"] = gate_resistor(s["r_gate"])
    text = "".join(dict.fromkeys(t for _, t in parts.values()))   # each subcircuit once
    name = {k: v[0] for k, v in parts.items()}
    if s["n_stage"]:
        pre = (f"xpre cn cp vin vref ep vss {name['pre']}\n"
               "* common-base stage: bases on VDD, emitters on the input pair's collectors\n"
               f"xcbn vdd cn on vss {name['cb']}\n"
               f"xcbp vdd cp op vss {name['cb']}\n")
    else:
        pre = f"xpre on op vin vref ep vss {name['pre']}\n"
    if gated:
        mir = (f"xmir iref etl qp qn vss {name['mir']}\n"
               f"* the preamp's tail leg: its gate through {s['r_gate']:g} ohm of rppd from the line\n"
               f"xrg iref irefp vss {name['rg']}\n"
               f"xmirp irefp ep vss {name['leg']}\n")
    else:
        mir = f"xmir iref ep etl qp qn vss {name['mir']}\n"
    return text + f"""* ---- slice stand-in (a study subcircuit, not a cell: its reference current is ideal)
* units a side: preamp {s['n_pre']}, stage {s['n_stage']}, track {s['n_trk']}, cross {s['n_crs']}, clock {s['n_clk']}, followers {s['n_fol']};
* tails {s['i_pre'] * 1e3:g} / {s['i_latch'] * 1e3:g} mA, sinks {s['i_sink'] * 1e3:g} mA, R0 {s['r0']:g} ohm, RL {s['rl']:g} ohm
.subckt slice_standin vin vref ck ckb qp qn vdd vss
iiref vdd iref dc {s['i_ref']:.6g}
{mir}* preamp: C1 (VIN side) toward ON, C2 (VREF side) toward OP, so OP rises when VIN > VREF
{pre}xr0 op on vdd vss {name['r0']}
* master latch, track pair driven straight from OP/ON (architecture 3.1): B1 = OP pulls LN down
xtrk ln lp op on ca vss {name['trk']}
xrl lp ln vdd vss {name['rl']}
* cross pair: LP's device has its base on LN, LN's on LP
xcrs lp ln ln lp cb vss {name['crs']}
* clock pair: CK steers the latch tail to the track pair (CA), CKB to the cross pair (CB)
xclk ck ckb ca cb etl vss {name['clk']}
xfp lp qp vdd vss {name['fol']}
xfn ln qn vdd vss {name['fol']}
.ends slice_standin
"""


def receiver(x, point=None):
    """The decide bench's receiving stage on QP/QN of copy `x` (nodes qp_x, qn_x): one npn13G2
    pair (Nx = 1) with an ideal tail, its loads (ideal resistors) on their own rail, and the wire
    capacitance on each output (doc/design_review.rst case 1; design review K1). Bench elements,
    not part of the slice. Nodes: rxc{a,b}_x collectors, rxe_x emitter, rail vrx."""
    r = (point or slice_point.load(slice_point.START))["receiver"]
    return (f"* receiving stage of copy {x}: one npn13G2 pair, {r['tail_a'] * 1e3:g} mA, "
            f"loads on the {r['load_rail_v']:g} V rail\n"
            f"xrxa_{x} rxca_{x} qp_{x} rxe_{x} 0 {NPN}\n"
            f"xrxb_{x} rxcb_{x} qn_{x} rxe_{x} 0 {NPN}\n"
            f"rrxa_{x} vrx rxca_{x} {r['load_ohm']:g}\n"
            f"rrxb_{x} vrx rxcb_{x} {r['load_ohm']:g}\n"
            f"irx_{x} rxe_{x} 0 dc {r['tail_a']:.6g}\n"
            f"cwp_{x} qp_{x} 0 {r['wire_f']:.6g}\n"
            f"cwn_{x} qn_{x} 0 {r['wire_f']:.6g}\n")


def receiver_rail(point=None):
    """The receiving stages' own supply line (node vrx)."""
    r = (point or slice_point.load(slice_point.START))["receiver"]
    return f"vvrx vrx 0 dc {r['load_rail_v']:g}\n"


def receiver_devices(x):
    """{device: (collector, emitter)} of copy x's receiving pair, node names as in receiver()."""
    return {f"rx_a": (f"rxca_{x}", f"rxe_{x}"), f"rx_b": (f"rxcb_{x}", f"rxe_{x}")}


def nodesets(vdd, vin, inst="xs", point=None, **over):
    """A `.nodeset` line near the stand-in's balanced operating point with VIN = VREF = vin (one
    VBE of 0.85 V a junction, the loads' half-tail drops). ngspice releases a nodeset after its
    first iterations, so it only starts Newton's method nearer the answer (without one, some
    mismatch samples' first operating point did not converge in study/slice_track.py's trials)."""
    s = sizes(point, **over)
    vbe = 0.85
    op = vdd - s["r0"] * s["i_pre"] / 2
    lp = vdd - s["rl"] * s["i_latch"] / 2
    ck_hi, _ = slice_point.clock_levels(point or slice_point.load(slice_point.START), vdd)
    nodes = dict(op=op, on=op, lp=lp, ln=lp, ep=vin - vbe, ca=op - vbe, cb=lp - vbe - 0.35,
                 etl=ck_hi - vbe, iref=vbe)
    if s["n_stage"]:
        nodes.update(cp=vdd - vbe, cn=vdd - vbe)
    return ".nodeset " + " ".join(f"v({inst}.{n})={v:.4g}" for n, v in nodes.items())


def corner_vdd(corner):
    """The supply of `corner` (V); fails on an unknown corner."""
    table = kitsim.corners()
    if corner not in table:
        raise ValueError(f"unknown corner {corner!r}; known: {', '.join(table)}")
    return table[corner]["vdd"]
