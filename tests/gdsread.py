"""Reads a GDS file's top cell for the project's tests: the placed subcells (name and origin), the
shapes of given layers (boxes, um) and the texts on them (labels: string and position, um). It
needs the klayout Python module, which the test's own interpreter may lack: `shapes()` runs this
file as a script under an interpreter that has it.

    python gdsread.py FILE LAYER/DATATYPE ...   prints one JSON object
"""
import importlib.util
import json
import os
import subprocess
import sys


def python_with_klayout():
    """This interpreter if it imports klayout, else $PYTHON_EXE if that one does; else an error."""
    if importlib.util.find_spec("klayout") is not None:
        return sys.executable
    exe = os.environ.get("PYTHON_EXE")
    if exe and subprocess.run([exe, "-c", "import klayout.db"], capture_output=True).returncode == 0:
        return exe
    raise RuntimeError("no Python with the klayout module: set PYTHON_EXE")


def shapes(gds, layers):
    """{'top': name, 'instances': [[cell, x, y], ...], 'layers': {'29/0': [[x1, y1, x2, y2], ...]},
    'texts': {'30/25': [[string, x, y], ...]}} of the top cell of `gds` (its own shapes, not its
    subcells'); a missing or unreadable file, or one with no single top cell, raises."""
    done = subprocess.run([python_with_klayout(), __file__, str(gds), *layers],
                          capture_output=True, text=True, timeout=120)
    if done.returncode != 0:
        raise RuntimeError(f"gdsread.py failed on {gds}: {done.stderr.strip()[-500:]}")
    return json.loads(done.stdout)


def main(path, layers):
    import klayout.db as db
    if not os.path.isfile(path):
        sys.exit(f"gdsread.py: {path} does not exist")
    ly = db.Layout()
    ly.read(path)
    tops = list(ly.top_cells())
    if len(tops) != 1:
        sys.exit(f"gdsread.py: {path} has {len(tops)} top cells, not one")
    top = tops[0]
    out = {"top": top.name, "instances": [], "layers": {}, "texts": {}}
    for inst in top.each_inst():
        t = inst.dcplx_trans
        out["instances"].append([inst.cell.name, round(t.disp.x, 4), round(t.disp.y, 4)])
    for spec in layers:
        ln, dt = (int(v) for v in spec.split("/"))
        li = ly.find_layer(ln, dt)
        boxes, texts = [], []
        if li is not None:
            for s in top.shapes(li).each():
                if s.is_text():
                    t = s.dtext
                    texts.append([t.string, round(t.x, 4), round(t.y, 4)])
                else:
                    b = s.dbbox()
                    boxes.append([round(b.left, 4), round(b.bottom, 4), round(b.right, 4), round(b.top, 4)])
        out["layers"][spec] = boxes
        out["texts"][spec] = texts
    print(json.dumps(out))


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2:])
