"""Test inputs for rules/guardring.drc: damaged copies of a ring cell's GDS, made at test time.

    python3 tests/cases/guardring/damage.py MODE SRC OUT [VALUE]
    python3 tests/cases/guardring/damage.py --many FILE    (one MODE SRC OUT [VALUE] a line,
                                                            tab-separated; a Python start each
                                                            copy would take is saved)

The ring is found as the deck finds it: of the Activ (1/0) and pSD (14/0) shapes with a hole, the
one with the largest outline. Coordinates are the top cell's. Modes:
  gap          cut a 1 um gap through the ring's top side, across every layer
  no_ring      delete every shape within 0.2 um of the ring's Activ-in-pSD (the ring, its
               contacts and Metal1, and the end of the strap that meets it)
  move_device  move the rightmost npn instance (a cell holding TRANS 26/0) up, by the ring's
               height plus 2 um, so it lies above the ring
  contact_gap  in the middle of the ring's top side, leave VALUE um between the edges of two
               contacts (every contact between them removed)
  unstrap      cut Metal1 in a 0.5 um strip 0.1 um inside the ring's left side: the strap that
               joins the ring to the pair's VSS
  no_contacts  delete every contact (Cont 6/0) inside the ring
  add_devices  add an rppd-like resistor and an nMOS-like gate; VALUE: inside (both in the
               ring's hole), outside_res or outside_mos (that one 5 um below the ring, the other
               inside)
  empty        write a GDS with no cell at all (SRC is not read)
Modes that edit shapes flatten the top cell first; texts of the subcells are dropped before that,
since the deck reads VSS texts from the top cell only. Needs the klayout Python module.
"""
import sys

import klayout.db as kdb

UM = 1000          # dbu a micron; the inputs are written with dbu = 0.001 um (checked below)


def region(ly, cell, layer, purpose):
    li = ly.find_layer(layer, purpose)
    return kdb.Region() if li is None else kdb.Region(cell.begin_shapes_rec(li))


def find_ring(ly, top):
    """The ring polygon and its holes (as a Region), as rules/guardring.drc picks them."""
    ptap = (region(ly, top, 1, 0) & region(ly, top, 14, 0)).merged()
    rings = [p for p in ptap.each() if p.holes() > 0]
    if not rings:
        sys.exit("damage.py: the source holds no Activ-in-pSD shape with a hole")
    ring = max(rings, key=lambda p: kdb.Region(p).hulls().area())
    return ring, kdb.Region(ring).holes()


def flatten(ly, top):
    for cell in ly.each_cell():
        if cell.cell_index() == top.cell_index():
            continue
        for li in ly.layer_indexes():
            texts = [s for s in cell.shapes(li).each() if s.is_text()]
            for s in texts:
                cell.shapes(li).erase(s)
    top.flatten(True)


def cut(ly, top, box_region, layers=None):
    """Remove box_region from every polygon layer (or the given (layer, purpose) list) of the
    flat top cell; texts stay."""
    for li in ly.layer_indexes():
        info = ly.get_info(li)
        if layers is not None and (info.layer, info.datatype) not in layers:
            continue
        shapes = top.shapes(li)
        texts = [s.text for s in shapes.each() if s.is_text()]
        kept = kdb.Region(shapes) - box_region
        shapes.clear()
        shapes.insert(kept)
        for t in texts:
            shapes.insert(t)


def box(x1, y1, x2, y2):
    return kdb.Region(kdb.Box(int(x1), int(y1), int(x2), int(y2)))


def insert_um(ly, top, layer, purpose, x1, y1, x2, y2, dx, dy):
    li = ly.layer(layer, purpose)
    top.shapes(li).insert(kdb.Box(round(x1 * UM) + dx, round(y1 * UM) + dy,
                                  round(x2 * UM) + dx, round(y2 * UM) + dy))


def draw_resistor(ly, top, dx, dy):
    """An rppd as Magic's generator writes it (w 0.5 um, l 2 um): GatPoly heads either side of
    the body, SalBlock and PolyRes over the body, pSD round it (shapes only, no contacts)."""
    insert_um(ly, top, 5, 0, -0.68, -1.0, -0.25, 1.0, dx, dy)
    insert_um(ly, top, 5, 0, 0.25, -1.0, 0.68, 1.0, dx, dy)
    insert_um(ly, top, 28, 0, -0.25, -1.2, 0.25, 1.2, dx, dy)
    insert_um(ly, top, 128, 0, -0.25, -1.0, 0.25, 1.0, dx, dy)
    insert_um(ly, top, 52, 0, -0.25, -1.0, 0.25, 1.0, dx, dy)
    insert_um(ly, top, 14, 0, -0.86, -1.18, 0.86, 1.18, dx, dy)


def draw_mos(ly, top, dx, dy):
    """An nMOS gate: GatPoly across Activ, nSD round the Activ (shapes only)."""
    insert_um(ly, top, 1, 0, -1.0, -0.5, 1.0, 0.5, dx, dy)
    insert_um(ly, top, 5, 0, -0.1, -0.9, 0.1, 0.9, dx, dy)
    insert_um(ly, top, 7, 0, -1.2, -0.7, 1.2, 0.7, dx, dy)


def free_spot(ly, top, hole, half_w, half_h):
    """A centre in the hole where a 2*half_w x 2*half_h box keeps 0.5 um from every Activ,
    GatPoly, pSD, nSD, SalBlock, PolyRes and TRANS shape and from the ring."""
    busy = kdb.Region()
    for layer in (1, 5, 14, 7, 28, 128, 26):
        busy += region(ly, top, layer, 0)
    room = hole.sized(-UM // 2) - busy.sized(UM // 2)
    room = room.sized(-half_w, -half_h, 2)
    if room.is_empty():
        sys.exit("damage.py: no room in the ring's hole for the device")
    return next(next(iter(room.each())).each_point_hull())


def main(argv):
    if len(argv) not in (4, 5):
        sys.exit(__doc__)
    mode, src, out = argv[1:4]
    value = argv[4] if len(argv) == 5 else None
    ly = kdb.Layout()
    if mode == "empty":
        ly.write(out)
        return
    ly.read(src)
    if abs(ly.dbu - 1.0 / UM) > 1e-12:
        sys.exit(f"damage.py: {src} has dbu {ly.dbu}, not 0.001 um")
    top = ly.top_cell()
    if mode == "move_device":
        trans = ly.find_layer(26, 0)
        found = []
        it = top.begin_instances_rec()
        while not it.at_end():
            cell = ly.cell(it.inst_cell().cell_index())
            if trans is not None and not cell.shapes(trans).is_empty():
                x = (it.trans() * it.inst_trans()).disp.x
                found.append((x, it.current_inst_element().inst()))
            it.next()
        if not found:
            sys.exit("damage.py: no instance of a cell with TRANS 26/0")
        ring, _ = find_ring(ly, top)
        dy = ring.bbox().height() + 2 * UM
        inst = max(found, key=lambda f: f[0])[1]
        inst.transform(kdb.Trans(0, dy))
        ly.write(out)
        return
    flatten(ly, top)
    ring, holes = find_ring(ly, top)
    rb = ring.bbox()
    hole = max(holes.each(), key=lambda h: h.area())
    hb = hole.bbox()
    if mode == "gap":
        xc = rb.center().x
        cut(ly, top, box(xc - UM // 2, hb.top - UM // 10, xc + UM // 2, rb.top + UM // 2))
    elif mode == "no_ring":
        band = kdb.Region(ring).hulls().sized(UM // 5) - holes.sized(-UM // 5)
        cut(ly, top, band)
    elif mode == "unstrap":
        cut(ly, top, box(hb.left + UM // 10, hb.bottom, hb.left + 6 * UM // 10, hb.top),
            layers=[(8, 0), (8, 2)])
    elif mode == "no_contacts":
        cut(ly, top, kdb.Region(ring), layers=[(6, 0)])
    elif mode == "contact_gap":
        half = round(float(value) * UM / 2)
        xc = rb.center().x
        li = ly.find_layer(6, 0)
        row = [s for s in top.shapes(li).each()
               if s.bbox().center().y > hb.top and s.bbox().inside(rb)]
        window = kdb.Box(xc - half - UM // 2, hb.top, xc + half + UM // 2, rb.top)
        gone = [s for s in row if s.bbox().overlaps(window)]
        if not gone:
            sys.exit("damage.py: no contact in the middle of the ring's top side")
        c = gone[0].bbox()
        for s in gone:
            top.shapes(li).erase(s)
        top.shapes(li).insert(kdb.Box(xc - half - c.width(), c.bottom, xc - half, c.top))
        top.shapes(li).insert(kdb.Box(xc + half, c.bottom, xc + half + c.width(), c.top))
    elif mode == "add_devices":
        if value not in ("inside", "outside_res", "outside_mos"):
            sys.exit("damage.py: add_devices takes inside, outside_res or outside_mos")
        below = (rb.left + 5 * UM, rb.bottom - 5 * UM)
        for kind, draw, half_w, half_h in (("res", draw_resistor, 860, 1200),
                                          ("mos", draw_mos, 1200, 900)):
            if value == f"outside_{kind}":
                x, y = below
            else:
                p = free_spot(ly, top, kdb.Region(hole), half_w, half_h)
                x, y = p.x, p.y
            draw(ly, top, x, y)
    else:
        sys.exit(f"damage.py: unknown mode {mode}")
    ly.write(out)


def main_many(path):
    """main() for each line of the file at `path` (MODE SRC OUT [VALUE], tab-separated), in
    order; the first failure stops the run, as it would stop main()."""
    with open(path) as f:
        for line in f:
            if line.strip():
                main([sys.argv[0]] + line.rstrip("\n").split("\t"))


if __name__ == "__main__":
    if len(sys.argv) == 3 and sys.argv[1] == "--many":
        main_many(sys.argv[2])
    else:
        main(sys.argv)
