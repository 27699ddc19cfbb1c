# Writes a device cell for lib/peaklatch/devices.tcl: its GDS and, beside it, NAME.tcl with the
# device's geometry as a Tcl dict in ::pl::devgeom. Shared by npn13g2.py and rppd_gds.py.
import os
import sys

import pya


def read_draft(src, out, who):
    """Read the one-cell GDS `src` that Magic wrote, name its cell after `out` and flatten it;
    return (layout, top cell). An unreadable file or more than one top cell stops the script
    `who` with one line."""
    ly = pya.Layout()
    try:
        ly.read(src)
    except RuntimeError as err:
        sys.exit(f"{who}: cannot read {src}: {err}")
    tops = ly.top_cells()
    if len(tops) != 1:
        sys.exit(f"{who}: {src} holds {len(tops)} top cells, not one")
    top = tops[0]
    top.name = os.path.splitext(os.path.basename(out))[0]
    top.flatten(True)
    return ly, top


def tcl_box(b, scale=1.0):
    """A box as a Tcl list {x1 y1 x2 y2} in um (scale: the layout's dbu for an integer box)."""
    return "{%.3f %.3f %.3f %.3f}" % (b.left * scale, b.bottom * scale, b.right * scale, b.top * scale)


def write(ly, out, comment, geometry):
    """Write layout `ly` to `out` and the geometry (key -> Tcl text) to out's .tcl, each whole or
    not at all (a temporary file, then a rename), so parallel builds never read half a file."""
    name = os.path.splitext(os.path.basename(out))[0]
    os.makedirs(os.path.dirname(out) or ".", exist_ok=True)
    tmp = f"{out}.tmp{os.getpid()}"
    opts = pya.SaveLayoutOptions()
    opts.format = "GDS2"
    ly.write(tmp, opts)
    os.replace(tmp, out)
    geom = os.path.splitext(out)[0] + ".tcl"
    with open(f"{geom}.tmp{os.getpid()}", "w") as f:
        f.write(f"# {comment}\n")
        f.write(f"dict set ::pl::devgeom {name} [dict create \\\n")
        f.write(" \\\n".join(f"  {k} {v}" for k, v in geometry.items()) + "]\n")
    os.replace(f"{geom}.tmp{os.getpid()}", geom)
    return geom
