"""Every via that the primitives place with pl::via, counted in the GDS at bus widths of an odd
number of 5 nm steps, against the devices each procedure wires (issue 22). With such a width a
bus's centre lies 2.5 nm off the grid; pl::via snapped its box's edges one by one, so rounding could
pull both inward and leave a cut area in which Magic cut no via (a collector with no Via2 to its
bus: LVS fails, DRC cannot see it), or leave a pad 5 nm off its size or off the cut's centre.
Every expected count below comes from the units, legs or segments of the call, none from a run."""
from collections import Counter

import pytest

from gdsread import shapes
from test_layout_procs import magic

GRID = 0.005
VIA = 0.19         # V1.a / Vn.a (lib/peaklatch/rules.tcl: via)
VIA_ENC = 0.05     # V1.c1 / Vn.c1 (via_enc_end): pl::via's pads enclose the cut by it on every side
TOL = 0.003        # positions read from the GDS: a via's centre lies half a grid step off an
                   # odd-step bus's centre, and a label's is written in 1 nm units
LAYERS = {"via1": ("19/0", "8/0", "10/0"), "via2": ("29/0", "10/0", "30/0"),
          "via3": ("49/0", "30/0", "50/0")}      # cut, metal below, metal above
LABELS = ["8/25", "10/25", "30/25"]              # Metal1..Metal3 label texts

# The cells, all drawn in one Magic run: each procedure that places vias at -bus_w 0.335 (67
# steps of 5 nm; the follower also at 0.315, where its own buses lost a via), with a -bus_s it
# accepts; small sizes.
BW = 0.335
CALLS = [
    ("pl::diffpair -units 2 -nx 1 -bus_w 0.335 -bus_s 0.620", "pl_diffpair_n2_nx1_bw0p335_bs0p62"),
    ("pl::diffpair -units 4 -nx 1 -pattern abba -bus_w 0.335 -bus_s 0.620",
     "pl_diffpair_n4_nx1_abba_bw0p335_bs0p62"),
    ("pl::clockpair -units 1 -bus_w 0.335", "pl_clockpair_n1_nx1_bw0p335"),
    ("pl::follower -units 2 -bus_w 0.315", "pl_follower_u2_nx1_bw0p315"),
    ("pl::follower -units 2 -bus_w 0.335 -collector C", "pl_follower_u2_nx1_cb_bw0p335"),
    ("pl::rload -w 1 -l 2 -units 2 -bus_w 0.335 -bus_s 0.620", "pl_rload_w1p00_l2p00_u2_bw0p335_bs0p62"),
    ("pl::tailmirror -w 2 -l 0.5 -ref 1 -legs {2 2} -bus_w 0.335",
     "pl_tailmirror_w2p00_l0p50_r1_2_2_bw0p335"),
]

# pl::via alone at centres half a grid step off in x and y, of both signs: the pair's and the
# follower's odd-step bus centres as y (5.5225 C1, 4.5675 C2, -4.1175 B2, -5.0725 B1 of the pair
# above; 3.9375 and -3.4875 the follower's at 0.315), each kind on two rows; rows of kinds that
# share a metal at least 0.6 um apart, vias 2 um apart, so no two pads touch.
VIA_XS = ["-7.0025", "-5.0075", "-3.0025", "-1.0075", "1.0025", "3.0075", "5.0025", "7.0075"]
VIA_ROWS = {"via1": ["5.5225", "-5.0725"], "via2": ["4.5675", "-4.1175"], "via3": ["3.9375", "-3.4875"]}


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    """The build folder after one Magic run that draws every cell of CALLS and the pl::via cell."""
    tmp = tmp_path_factory.mktemp("vias")
    body = [f"if {{[catch {{puts OUT:[{call}]}} err]}} {{ puts \"OUT:ERROR $err\" }}" for call, _ in CALLS]
    body.append("pl::newcell pl_via_halfgrid")
    for kind, ys in VIA_ROWS.items():
        body += [f"pl::via {kind} {x} {y}" for y in ys for x in VIA_XS]
    body.append("puts OUT:[pl::writecell pl_via_halfgrid]")
    out = magic(tmp, "\n".join(body))
    assert out == [name for _, name in CALLS] + ["pl_via_halfgrid"], out
    return tmp / "build" / "gds"


def read(gds):
    return shapes(gds, ["19/0", "29/0", "49/0", "8/0", "10/0", "30/0", "50/0"] + LABELS)


def centres(boxes):
    return [((b[0] + b[2]) / 2, (b[1] + b[3]) / 2) for b in boxes]


def cuts(got, layer):
    """The centres of the via cuts on `layer`; each cut must be VIA square."""
    boxes = got["layers"][layer]
    for b in boxes:
        assert b[2] - b[0] == pytest.approx(VIA, abs=1e-4) and b[3] - b[1] == pytest.approx(VIA, abs=1e-4), b
    return centres(boxes)


def labels(got):
    return {name: (x, y) for spec in LABELS for name, x, y in got["texts"][spec]}


def on_bus(points, bus_y, bw):
    """The points whose cut lies wholly inside the bus of width bw centred at bus_y."""
    return [(x, y) for x, y in points if abs(y - bus_y) + VIA / 2 <= bw / 2 + TOL]


def column(points, x0, pitch):
    return [(x, y) for x, y in points if x0 <= x < x0 + pitch]


def stubs(name, x0, v1, top, bottom):
    """A device's two Via1 (collector bar above, base bar below) each under the Via2 at its stub's
    other end, top (on a bus above the row) and bottom (below it)."""
    assert len(v1) == 2, f"{name}: device at x {x0}: Via1 {v1}"
    low, high = sorted(v1, key=lambda p: p[1])
    assert abs(high[0] - top[0]) < TOL and abs(low[0] - bottom[0]) < TOL, (name, x0, v1, top, bottom)


def check_pair(gds, n, bw):
    """A pl::diffpair cell of n units a side: 2n active devices between two dummies. Each active
    device has a Via1 on its collector bar and one on its base bar, each with a Via2 at its stub's
    top on its side's bus (A: C1 and B1, B: C2 and B2); each end dummy one Via1 (its emitter strap
    on the ring). So Via1 4n + 2, Via2 n on each of C1 C2 B1 B2."""
    got = read(gds)
    xs = sorted(x for cell, x, _ in got["instances"] if cell.startswith("pl_npn13g2"))
    assert len(xs) == 2 * n + 2, xs
    pitch = xs[1] - xs[0]
    v1, v2 = cuts(got, "19/0"), cuts(got, "29/0")
    lab = labels(got)
    per_bus = {net: on_bus(v2, lab[net][1], bw) for net in ("C1", "C2", "B1", "B2")}
    assert {net: len(v) for net, v in per_bus.items()} == {"C1": n, "C2": n, "B1": n, "B2": n}, \
        f"{gds.name}: Via2 per bus"
    assert len(v2) == 4 * n, f"{gds.name}: Via2 off the buses"
    assert len(v1) == 4 * n + 2, f"{gds.name}: Via1"
    sides = []
    for x0 in xs[1:-1]:
        mine = {net: column(v, x0, pitch) for net, v in per_bus.items()}
        coll = [net for net in ("C1", "C2") for _ in mine[net]]
        base = [net for net in ("B1", "B2") for _ in mine[net]]
        assert len(coll) == 1 and len(base) == 1, f"{gds.name}: device at x {x0}: Via2 on {coll} {base}"
        assert coll[0][1] == base[0][1], f"{gds.name}: device at x {x0}: collector on {coll}, base on {base}"
        sides.append(coll[0][1])
        stubs(gds.name, x0, column(v1, x0, pitch), mine[coll[0]][0], mine[base[0]][0])
    assert Counter(sides) == {"1": n, "2": n}, sides


def test_diffpair_vias(drawn):
    check_pair(drawn / "pl_diffpair_n2_nx1_bw0p335_bs0p62.gds", 2, BW)


def test_diffpair_abba_vias(drawn):
    check_pair(drawn / "pl_diffpair_n4_nx1_abba_bw0p335_bs0p62.gds", 4, BW)


def test_clockpair_vias(drawn):
    # the pair it places whole, then its own: a Via1 and a Via2 stacked at each end of each of
    # the two shields (onto the ring's Metal1), and Via3 along each shield only
    check_pair(drawn / "pl_diffpair_n1_nx1_bw0p335.gds", 1, BW)
    got = read(drawn / "pl_clockpair_n1_nx1_bw0p335.gds")
    v1, v2, v3 = cuts(got, "19/0"), cuts(got, "29/0"), cuts(got, "49/0")
    assert len(v1) == 4 and sorted(v2) == sorted(v1), (v1, v2)
    shields = sorted({round(y, 4) for _, y in v1})
    assert len(shields) == 2 and all(len({round(x, 4) for x, y in v1 if round(y, 4) == s}) == 2
                                     for s in shields), v1
    assert all(any(abs(y - s) < TOL for s in shields) for _, y in v3), "a Via3 off the shields"
    assert all(any(abs(y - s) < TOL for _, y in v3) for s in shields), "a shield with no Via3"


@pytest.mark.parametrize("name, n, port", [("pl_follower_u2_nx1_bw0p315", 2, "VDD"),
                                           ("pl_follower_u2_nx1_cb_bw0p335", 2, "C")])
def test_follower_vias(drawn, name, n, port):
    # n devices, no dummies: each a Via1 on its collector bar with a Via2 on the collector bus,
    # a Via1 on its base bar with a Via2 on B
    bw = float(name.rsplit("_bw", 1)[1].replace("p", "."))
    got = read(drawn / f"{name}.gds")
    xs = sorted(x for cell, x, _ in got["instances"] if cell.startswith("pl_npn13g2"))
    assert len(xs) == n, xs
    pitch = xs[1] - xs[0]
    v1, v2 = cuts(got, "19/0"), cuts(got, "29/0")
    lab = labels(got)
    per_bus = {net: on_bus(v2, lab[net][1], bw) for net in (port, "B")}
    assert {net: len(v) for net, v in per_bus.items()} == {port: n, "B": n}, f"{name}: Via2 per bus"
    assert len(v2) == 2 * n and len(v1) == 2 * n, (name, v1, v2)
    for x0 in xs:
        mine = {net: column(v, x0, pitch) for net, v in per_bus.items()}
        assert {net: len(v) for net, v in mine.items()} == {port: 1, "B": 1}, f"{name}: device at x {x0}"
        stubs(name, x0, column(v1, x0, pitch), mine[port][0], mine["B"][0])


def test_rload_vias(drawn):
    # 2 units a side: 2n active segments between two dummies, each a Via1 on its bottom head and a
    # Via2 on its side's bus (A outer, B inner); the two VSS lines a Via1 and Via2 at each tie
    n, name = 2, "pl_rload_w1p00_l2p00_u2_bw0p335_bs0p62"
    got = read(drawn / f"{name}.gds")
    xs = sorted(x for cell, x, _ in got["instances"] if cell.startswith("pl_rppd"))
    assert len(xs) == 2 * n + 2, xs
    v1, v2 = cuts(got, "19/0"), cuts(got, "29/0")
    lab = labels(got)
    per_bus = {net: on_bus(v2, lab[net][1], BW) for net in ("A", "B")}
    assert {net: len(v) for net, v in per_bus.items()} == {"A": n, "B": n}, f"{name}: Via2 per bus"
    assert len(v1) == 2 * n + 4 and len(v2) == 2 * n + 4, (len(v1), len(v2))
    sides = []
    for x0 in xs[1:-1]:
        here = [net for net, v in per_bus.items() for x, _ in v if abs(x - x0) < TOL]
        assert len(here) == 1, f"{name}: segment at x {x0}: Via2 on {here}"
        assert len([p for p in v1 if abs(p[0] - x0) < TOL]) == 1, f"{name}: segment at x {x0}: Via1"
        sides.append(here[0])
    assert Counter(sides) == {"A": n, "B": n}
    # the VSS lines: each Via2 stacked on a Via1 outside the segments, two lines of two
    vss = [p for p in v2 if p not in per_bus["A"] + per_bus["B"]]
    assert sorted(vss) == sorted(p for p in v1 if all(abs(p[0] - x0) >= TOL for x0 in xs)), (vss, v1)
    assert sorted(Counter(round(y, 4) for _, y in vss).values()) == [2, 2], vss


def test_tailmirror_vias(drawn):
    # reference 1 unit, legs 2 and 2, 2 fingers a unit sharing one drain: a Via2 from each drain to
    # its leg's bus (1 on IREF, 2 on OUT1, 2 on OUT2), a Via1 from each reference drain to the gate
    # bar; the VSS bar's own Via1 and Via2 arrays stay inside the bar (default -bar_w 2.0)
    ng, ref, legs, bar_w = 2, 1, [2, 2], 2.0
    name = "pl_tailmirror_w2p00_l0p50_r1_2_2_bw0p335"
    got = read(drawn / f"{name}.gds")
    v1, v2 = cuts(got, "19/0"), cuts(got, "29/0")
    lab = labels(got)
    nets = ["IREF"] + [f"OUT{j + 1}" for j in range(len(legs))]
    per_bus = {net: on_bus(v2, lab[net][1], BW) for net in nets}
    want = {net: c * ng // 2 for net, c in zip(nets, [ref] + legs)}
    assert {net: len(v) for net, v in per_bus.items()} == want, f"{name}: Via2 per bus"
    drains = [x for v in per_bus.values() for x, _ in v]
    assert len({round(x, 4) for x in drains}) == len(drains), "two bus vias on one drain"
    y_bar = lab["VSS"][1]
    in_bar = [p for p in v1 + v2 if abs(p[1] - y_bar) <= bar_w / 2]
    assert in_bar, "no vias in the VSS bar"
    bus_vias = [p for v in per_bus.values() for p in v]
    assert sorted(p for p in v2 if abs(p[1] - y_bar) > bar_w / 2) == sorted(bus_vias)
    gate = [p for p in v1 if abs(p[1] - y_bar) > bar_w / 2]
    assert len(gate) == ref * ng // 2, f"{name}: gate Via1 {gate}"
    assert all(any(abs(x - xi) < TOL for xi, _ in per_bus["IREF"]) for x, _ in gate), gate


def test_via_keeps_its_size_half_a_step_off_the_grid(drawn):
    # each pl::via at a centre half a grid step off in x and y: one cut, VIA square, centred on
    # the grid within half a step of the centre asked for, and a pad below and above it, each
    # VIA + 2 VIA_ENC square and centred on the cut; every via that misses is listed
    got = read(drawn / "pl_via_halfgrid.gds")
    size = VIA + 2 * VIA_ENC
    missed = []
    for kind, (cut, lo, hi) in LAYERS.items():
        made = cuts(got, cut)
        asked = [(float(x), float(y)) for y in VIA_ROWS[kind] for x in VIA_XS]

        def near_to(ax, ay):
            return [(x, y) for x, y in made if abs(x - ax) <= GRID / 2 + 1e-4 and abs(y - ay) <= GRID / 2 + 1e-4]

        missed += [f"{kind}: a cut at {x} {y} that no via asked for" for x, y in made
                   if not any(near_to(ax, ay) == [(x, y)] for ax, ay in asked)]
        for ax, ay in asked:
            near = near_to(ax, ay)
            if len(near) != 1:
                missed.append(f"{kind} at {ax} {ay}: {len(near)} cuts")
                continue
            cx, cy = near[0]
            if abs(cx / GRID - round(cx / GRID)) > 1e-3 or abs(cy / GRID - round(cy / GRID)) > 1e-3:
                missed.append(f"{kind} at {ax} {ay}: cut at {cx} {cy}, off the grid")
            for metal in (lo, hi):
                pads = [b for b in got["layers"][metal] if b[0] < cx < b[2] and b[1] < cy < b[3]]
                if len(pads) != 1:
                    missed.append(f"{kind} at {ax} {ay}: {len(pads)} {metal} shapes over the cut")
                    continue
                x1, y1, x2, y2 = pads[0]
                enc = min(cx - VIA / 2 - x1, x2 - cx - VIA / 2, cy - VIA / 2 - y1, y2 - cy - VIA / 2)
                if abs(x2 - x1 - size) > 1e-4 or abs(y2 - y1 - size) > 1e-4 or abs(enc - VIA_ENC) > 1e-4:
                    missed.append(f"{kind} at {ax} {ay}: {metal} pad {x2 - x1:.3f} x {y2 - y1:.3f}, "
                                  f"least enclosure {enc:.4f}")
    assert not missed, "\n".join(missed)
