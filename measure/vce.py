#!/usr/bin/env python3
"""VCE meter: largest V(c) - V(e) of any npn13G2 over the real plots of a run.

Usage: python3 measure/vce.py NETLIST RAW [RAW ...]

Prints `vce_max_v = <volts>` on stdout, and on stderr the device and plot
that set it and the name of each plot that was skipped (complex or noise).
Any condition that stops the measurement (no npn13G2, an undefined
subcircuit, an unreadable raw file, a missing node, a run with no op, dc or
tran plot) ends with exit code 1 and a one-line reason on stderr, and
nothing on stdout.

The netlist is read as ngspice reads it for instances: first line is the
title, `+` continues a card, `*` starts a comment line and `;`, ` $` and
` //` an end-of-line comment, `.include` files are read, `.control` blocks
and `.lib` library calls are not read (the model library is the kit's).
The hierarchy is flattened from the top-level instances down; a net inside
subcircuit instance `xdut` is named `xdut.<net>` unless it is a port,
a `.global` net or ground (`0`, `gnd`), as ngspice names it.

numpy is the only third-party import.
"""

from __future__ import annotations

import os
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path
from typing import NamedTuple

import numpy as np

# The kit's transistor: a subcircuit with ports c b e bn.
NPN = "npn13g2"
NPN_PORTS = 4
NPN_C, NPN_E = 0, 2

# The other HBTs of the kit. They are not npn13G2 and this meter does not
# measure them; a deck that uses one fails rather than passing unmeasured.
KIT_OTHER_HBT = frozenset(
    {"npn13g2l", "npn13g2v", "npn13g2_5t", "npn13g2l_5t", "npn13g2v_5t"}
)

# Subcircuit names that the ihp-sg13g2 ngspice model files
# (libs.tech/ngspice/models/*.lib) define. They are leaves here: they hold
# no npn13G2, and a deck instances them without defining them.
KIT_LEAVES = frozenset(
    {
        "bondpad", "cap_cmim", "cap_rfcmim", "cparasitic", "dantenna",
        "ddnwpsub", "diodevdd_2kv", "diodevdd_4kv", "diodevss_2kv",
        "diodevss_4kv", "dpantenna", "dpwdnw", "isolbox", "nmoscl_2",
        "nmoscl_4", "ntap1", "pnpmpa", "ptap1", "rhigh", "rparasitic",
        "rppd", "rsil", "schottky_nbl1", "sg13_hv_nmos", "sg13_hv_pmos",
        "sg13_hv_svaricap", "sg13_lv_nmos", "sg13_lv_pmos",
    }
)

GROUND = frozenset({"0", "gnd"})

# ngspice plot names of the analyses whose node voltages are real
# waveforms of the circuit.
MEASURED_PLOTS = frozenset(
    {"operating point", "dc transfer characteristic", "transient analysis"}
)

# Header keys that ngspice writes into a raw file (frontend/rawfile.c).
RAW_KEYS = frozenset(
    {"title", "date", "plotname", "flags", "no. variables", "no. points",
     "dimensions", "command", "option"}
)


class VceError(Exception):
    """The measurement cannot be made; the message says why, on one line."""


# ---------------------------------------------------------------- netlist


@dataclass
class Card:
    text: str  # one logical line, continuations joined, comments removed
    origin: str  # file:line of its first physical line


@dataclass
class Instance:
    name: str
    nodes: list[str]
    subckt: str
    origin: str


@dataclass
class Subckt:
    name: str
    ports: list[str]
    origin: str
    instances: list[Instance] = field(default_factory=list)
    parent: Subckt | None = None  # the subcircuit it is defined in
    local: dict[str, Subckt] = field(default_factory=dict)  # defined inside it
    text: list[str] = field(default_factory=list)  # its cards, .subckt to .ends, as compared


def _strip_comment(line: str) -> str:
    """Remove an inline comment: `;`, ` $` or ` //` to the end of line.
    On `.include` and `.lib` lines `$NAME` is an environment variable in
    the file name (ngspice expands it there), so `$` starts a comment only
    when a blank follows it."""
    cut = len(line)
    i = line.find(";")
    if i >= 0:
        cut = i
    head = line.split(None, 1)[0].lower() if line.split() else ""
    dollar = r"(^|\s)\$(\s|$)" if head in (".include", ".inc", ".lib") else r"(^|\s)\$"
    m = re.search(dollar, line)
    if m and m.start() < cut:
        cut = m.start()
    m = re.search(r"(^|\s)//", line)
    if m and m.start() < cut:
        cut = m.start()
    return line[:cut].rstrip()


def _physical_cards(text: str, fname: str, top: bool) -> list[Card]:
    """Join continuation lines and drop comments; the top file's first
    line is the title and is dropped."""
    cards: list[Card] = []
    lines = text.splitlines()
    for num, raw in enumerate(lines, start=1):
        if top and num == 1:
            continue
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        line = _strip_comment(line)
        if not line:
            continue
        if line.startswith("+"):
            if not cards:
                raise VceError(f"{fname}:{num}: continuation line with no card before it")
            cards[-1].text += " " + line[1:].strip()
            continue
        cards.append(Card(line, f"{fname}:{num}"))
    return cards


def _include_path(arg: str, here: Path, origin: str) -> Path:
    arg = arg.strip().strip("\"'")
    expanded = os.path.expanduser(os.path.expandvars(arg))
    if "$" in expanded:
        raise VceError(f"{origin}: cannot resolve include path {arg!r}")
    p = Path(expanded)
    if not p.is_absolute():
        p = here / p
    if not p.is_file():
        raise VceError(f"{origin}: included file {arg!r} not found ({p})")
    return p


def load_cards(path: str | os.PathLike, _top: bool = True, _stack: tuple = ()) -> list[Card]:
    """Read a netlist file into cards, with `.include` files spliced in.

    `.lib FILE SECTION` calls are kept out (the kit's models are not read);
    `.control` ... `.endc` and a library section definition `.lib NAME`
    ... `.endl` are skipped. `.end` does not stop the reading:
    ngspice 45 builds the cards after it into the circuit as well. The
    card text keeps its case (file names need it).
    """
    p = Path(path)
    key = p.resolve()
    if key in _stack:
        raise VceError(f"{p}: include loop")
    try:
        text = p.read_text(encoding="utf-8", errors="replace")
    except OSError as exc:
        raise VceError(f"cannot read netlist {p}: {exc.strerror or exc}") from None
    out: list[Card] = []
    skip_until: str | None = None
    for card in _physical_cards(text, str(p), _top):
        words = card.text.split()
        head = words[0].lower()
        if skip_until:
            if head == skip_until:
                skip_until = None
            continue
        if head == ".control":
            skip_until = ".endc"
            continue
        if head in (".include", ".inc"):
            if len(words) < 2:
                raise VceError(f"{card.origin}: .include without a file name")
            arg = card.text.split(None, 1)[1]
            inc = _include_path(arg, p.parent, card.origin)
            out.extend(load_cards(inc, False, _stack + (key,)))
            continue
        if head == ".lib":
            if len(words) >= 3:
                continue  # a library call: the kit's models, not read here
            skip_until = ".endl"  # a library section definition
            continue
        if head == ".end":
            continue  # ngspice 45 reads the cards after .end too
        if head in (".if", ".elseif", ".else", ".endif"):
            raise VceError(f"{card.origin}: conditional netlist ({head}) is not supported")
        out.append(card)
    if skip_until:
        raise VceError(f"{p}: no {skip_until} before end of file")
    return out


def _parse_instance(card: Card) -> Instance:
    """Split an X card into name, nodes and subcircuit name."""
    text = re.sub(r"\s*=\s*", "=", card.text.lower())
    words = text.split()
    end = len(words)
    for i, w in enumerate(words[1:], start=1):
        if "=" in w or w == "params:":
            end = i
            break
    if end < 3:
        raise VceError(f"{card.origin}: subcircuit instance without nodes or name: {card.text!r}")
    return Instance(words[0], words[1:end - 1], words[end - 1], card.origin)


def parse_cards(cards: list[Card]) -> tuple[list[Instance], dict[str, Subckt], set[str]]:
    """Sort cards into top-level instances, top-level subcircuit
    definitions and `.global` nets. A `.subckt` defined inside another is
    kept in that one's `local` and seen only from inside it, as in ngspice.
    A subcircuit defined twice in one scope with the same text (compared
    card by card, case and spacing aside) is read once, as the first
    definition: signoff's cell file holds the slice's subcircuits once for
    `slice` and once for `slice_row5`. Two definitions that differ fail,
    naming both. Only X cards, `.subckt`/`.ends` and `.global` matter for
    finding npn13G2 instances; other cards hold no subcircuit call."""
    top: list[Instance] = []
    subckts: dict[str, Subckt] = {}
    globals_: set[str] = set()
    stack: list[Subckt] = []
    for card in cards:
        words = card.text.lower().split()
        head = words[0]
        for open_sub in stack:
            open_sub.text.append(" ".join(words))
        if head == ".subckt":
            if len(words) < 2:
                raise VceError(f"{card.origin}: .subckt without a name")
            ports = []
            for w in re.sub(r"\s*=\s*", "=", card.text.lower()).split()[2:]:
                if "=" in w or w == "params:":
                    break
                ports.append(w)
            sub = Subckt(words[1], ports, card.origin, parent=stack[-1] if stack else None,
                         text=[" ".join(words)])
            stack.append(sub)
            continue
        if head == ".ends":
            if not stack:
                raise VceError(f"{card.origin}: .ends without .subckt")
            sub = stack.pop()
            if sub.name == NPN:
                continue  # the kit's own transistor is never expanded
            scope = stack[-1].local if stack else subckts
            if sub.name in scope:
                if scope[sub.name].text == sub.text:
                    continue  # the same definition again: the first one stands
                raise VceError(
                    f"{card.origin}: subcircuit {sub.name} defined twice with different text "
                    f"({scope[sub.name].origin} and {sub.origin})"
                )
            scope[sub.name] = sub
            continue
        if head == ".global":
            globals_.update(words[1:])
            continue
        if head.startswith("x"):
            inst = _parse_instance(card)
            (stack[-1].instances if stack else top).append(inst)
    if stack:
        raise VceError(f"{stack[-1].origin}: .subckt {stack[-1].name} has no .ends")
    return top, subckts, globals_


def flatten(top: list[Instance], subckts: dict[str, Subckt],
            globals_: set[str] = frozenset()) -> list[tuple[str, str, str]]:
    """Expand the hierarchy; return (instance path, c node, e node) of
    every npn13G2, with node names as ngspice writes them (lower case,
    ground as `0`)."""
    found: list[tuple[str, str, str]] = []

    def net(n: str, prefix: str, ports: dict[str, str]) -> str:
        if n in GROUND:
            return "0"
        if n in ports:
            return ports[n]
        if n in globals_:
            return n
        return prefix + n

    def lookup(name: str, scope: Subckt | None) -> Subckt | None:
        while scope is not None:
            if name in scope.local:
                return scope.local[name]
            scope = scope.parent
        return subckts.get(name)

    def walk(insts: list[Instance], prefix: str, ports: dict[str, str], chain: tuple,
             scope: Subckt | None):
        for inst in insts:
            path = prefix + inst.name
            nodes = [net(n, prefix, ports) for n in inst.nodes]
            name = inst.subckt
            if name == NPN:
                if len(nodes) != NPN_PORTS:
                    raise VceError(
                        f"{inst.origin}: {inst.name} has {len(nodes)} nodes, "
                        f"npn13G2 has {NPN_PORTS} (c b e bn)"
                    )
                found.append((path, nodes[NPN_C], nodes[NPN_E]))
            elif name in KIT_OTHER_HBT:
                # checked before the definitions: a deck that includes the
                # kit's model file would otherwise expand it and find nothing
                raise VceError(f"{inst.origin}: {path} is a {name}, which this meter does not measure")
            elif (sub := lookup(name, scope)) is not None:
                if any(s is sub for s in chain):
                    raise VceError(f"{inst.origin}: subcircuit {name} instances itself")
                if len(nodes) != len(sub.ports):
                    raise VceError(
                        f"{inst.origin}: {inst.name} has {len(nodes)} nodes, "
                        f"subcircuit {name} has {len(sub.ports)} ports"
                    )
                walk(sub.instances, path + ".", dict(zip(sub.ports, nodes)), chain + (sub,), sub)
            elif name in KIT_LEAVES:
                continue
            else:
                raise VceError(f"{inst.origin}: subcircuit {name} instanced by {path} is not defined")

    walk(top, "", {}, (), None)
    return found


def parse_netlist(path: str | os.PathLike) -> list[tuple[str, str, str]]:
    """Netlist file -> [(instance path, c node, e node)] for every npn13G2.
    Fails if there is none, and on a subcircuit defined twice with
    different text (parse_cards)."""
    top, subckts, globals_ = parse_cards(load_cards(path))
    devices = flatten(top, subckts, globals_)
    if not devices:
        raise VceError(f"{path}: no npn13G2 instance in the netlist")
    return devices


# ---------------------------------------------------------------- raw files


@dataclass
class Plot:
    name: str  # Plotname as written, e.g. "Transient Analysis"
    kind: str  # "real" or "complex"
    vectors: dict[str, np.ndarray]  # lower-case vector name -> values
    types: dict[str, str]  # lower-case vector name -> ngspice type
    scale: str  # name of the first vector (time, sweep, frequency)
    source: str = ""  # file it came from
    index: int = 0  # position in that file, from 1


def _next_line(data: bytes, pos: int, source: str) -> tuple[str, int]:
    end = data.find(b"\n", pos)
    if end < 0:
        raise VceError(f"{source}: raw file ends inside a header")
    return data[pos:end].decode("latin-1").rstrip("\r"), end + 1


def _read_header(data: bytes, pos: int, source: str, index: int) -> tuple[dict, list, int]:
    head: dict[str, str] = {}
    while True:
        line, pos = _next_line(data, pos, source)
        if not line.strip():
            continue
        key, sep, val = line.partition(":")
        k = key.strip().lower()
        if k == "variables" and sep:
            first = val.strip()
            break
        if not sep or k not in RAW_KEYS:
            raise VceError(f"{source}: plot {index}: unexpected header line {line[:60]!r}")
        if k not in ("command", "option"):
            head[k] = val.strip()
    for k in ("plotname", "flags", "no. variables", "no. points"):
        if k not in head:
            raise VceError(f"{source}: plot {index}: header has no {k!r} line")
    try:
        nvars = int(head["no. variables"])
        npoints = int(head["no. points"])
    except ValueError:
        raise VceError(f"{source}: plot {index}: bad variable or point count") from None
    if nvars < 1 or npoints < 0:
        raise VceError(f"{source}: plot {index}: bad variable or point count")
    head["nvars"], head["npoints"] = nvars, npoints
    var_lines = []
    for i in range(nvars):
        if i == 0 and first:
            line = first
        else:
            line, pos = _next_line(data, pos, source)
        parts = line.split()
        if len(parts) < 3 or parts[0] != str(i):
            raise VceError(f"{source}: plot {index}: bad variable line {line[:60]!r}")
        var_lines.append((parts[1].lower(), parts[2].lower()))
    return head, var_lines, pos


def _read_ascii(data: bytes, pos: int, nvars: int, npoints: int, cplx: bool,
                source: str, index: int) -> tuple[np.ndarray, int]:
    values = np.empty((npoints, nvars), dtype=complex if cplx else float)
    tokens: list[str] = []
    t = 0

    def take() -> str:
        nonlocal pos, t
        while t >= len(tokens):
            if pos >= len(data):
                raise VceError(f"{source}: plot {index}: ASCII values end early")
            end = data.find(b"\n", pos)
            end = len(data) if end < 0 else end
            line, pos = data[pos:end].decode("latin-1"), end + 1
            tokens[:] = line.split()
            t = 0
        t += 1
        return tokens[t - 1]

    try:
        for p in range(npoints):
            if int(take()) != p:
                raise ValueError
            for v in range(nvars):
                tok = take()
                if cplx:
                    re_, im_ = tok.split(",")
                    values[p, v] = complex(float(re_), float(im_))
                else:
                    values[p, v] = float(tok)
    except ValueError:
        raise VceError(f"{source}: plot {index}: unreadable ASCII value near point {p}") from None
    if t != len(tokens):
        raise VceError(f"{source}: plot {index}: extra text after the values")
    return values, pos


def parse_raw(data: bytes, source: str = "<raw>") -> list[Plot]:
    """Bytes of an ngspice raw file (binary or ASCII, one or more plots
    appended) -> list of plots. Fails on anything it cannot read whole."""
    if not data.strip():
        raise VceError(f"{source}: raw file is empty")
    plots: list[Plot] = []
    pos = 0
    while pos < len(data):
        if not data[pos:].strip():
            break
        index = len(plots) + 1
        head, var_lines, pos = _read_header(data, pos, source, index)
        flags = head["flags"].lower().split()
        if "unpadded" in flags:
            raise VceError(f"{source}: plot {index}: unpadded raw files are not supported")
        if "complex" in flags:
            cplx = True
        elif "real" in flags:
            cplx = False
        else:
            raise VceError(f"{source}: plot {index}: flags {head['flags']!r} name neither real nor complex")
        nvars, npoints = head["nvars"], head["npoints"]
        line, pos = _next_line(data, pos, source)
        fmt = line.strip().lower()
        if fmt == "binary:":
            width = 16 if cplx else 8
            nbytes = npoints * nvars * width
            if pos + nbytes > len(data):
                raise VceError(
                    f"{source}: plot {index}: binary data truncated "
                    f"({len(data) - pos} of {nbytes} bytes)"
                )
            flat = np.frombuffer(data, dtype="<f8", count=nbytes // 8, offset=pos)
            pos += nbytes
            if cplx:
                values = (flat[0::2] + 1j * flat[1::2]).reshape(npoints, nvars)
            else:
                values = flat.reshape(npoints, nvars)
        elif fmt == "values:":
            values, pos = _read_ascii(data, pos, nvars, npoints, cplx, source, index)
        else:
            raise VceError(f"{source}: plot {index}: expected Binary: or Values:, got {line[:60]!r}")
        vectors, types = {}, {}
        for i, (name, vtype) in enumerate(var_lines):
            vectors[name] = np.array(values[:, i])
            types[name] = vtype
        plots.append(Plot(head["plotname"], "complex" if cplx else "real",
                          vectors, types, var_lines[0][0], source, index))
    return plots


def read_raw(path: str | os.PathLike) -> list[Plot]:
    """Raw file -> list of plots (see parse_raw)."""
    try:
        data = Path(path).read_bytes()
    except OSError as exc:
        raise VceError(f"cannot read raw file {path}: {exc.strerror or exc}") from None
    return parse_raw(data, str(path))


# ---------------------------------------------------------------- measure


class Where(NamedTuple):
    device: str
    plot: str
    source: str
    index: int
    point: int
    scale: str
    scale_value: float

    def __str__(self) -> str:
        at = f"{self.device} in plot {self.index} '{self.plot}' of {self.source}"
        if self.plot.strip().lower() == "operating point":
            return at  # one point; its first vector is a node, not a scale
        return f"{at}, point {self.point} ({self.scale} = {self.scale_value:.6g})"


def split_plots(plots: list[Plot]) -> tuple[list[Plot], list[Plot]]:
    """-> (measured, skipped). Measured: real op, dc and tran plots.
    Skipped: complex plots and noise plots. Any other plot fails."""
    measured, skipped = [], []
    for p in plots:
        name = p.name.strip().lower()
        if p.kind == "complex" or "noise" in name:
            skipped.append(p)
        elif name in MEASURED_PLOTS:
            measured.append(p)
        else:
            raise VceError(
                f"{p.source}: plot {p.index} '{p.name}' is of a kind this meter does not read"
            )
    return measured, skipped


def node_voltages(plot: Plot) -> dict[str, np.ndarray]:
    """{node: values} of a plot's node voltages, v(...) names read as the node's."""
    out = {}
    for name, vec in plot.vectors.items():
        if plot.types.get(name) != "voltage":
            continue
        if name.startswith("v(") and name.endswith(")"):
            name = name[2:-1]
        out[name] = vec
    return out


def vce_max(devices: list[tuple[str, str, str]], plots: list[Plot]) -> tuple[float, Where]:
    """Largest V(c) - V(e) over every device and every point of every
    measured plot -> (volts, where it happened)."""
    if not devices:
        raise VceError("no npn13G2 device to measure")
    measured, skipped = split_plots(plots)
    if not measured:
        names = ", ".join(f"'{p.name}'" for p in skipped) or "none"
        raise VceError(f"no op, dc or tran plot in the run (plots: {names})")
    best: tuple[float, Where] | None = None
    for p in measured:
        npoints = len(p.vectors[p.scale])
        if npoints == 0:
            raise VceError(f"{p.source}: plot {p.index} '{p.name}' has no points")
        volts = node_voltages(p)
        zero = np.zeros(npoints)
        for path, c, e in devices:
            wave = []
            for node in (c, e):
                if node == "0":
                    wave.append(zero)
                elif node in volts:
                    wave.append(volts[node])
                else:
                    raise VceError(
                        f"{p.source}: plot {p.index} '{p.name}' has no node {node} "
                        f"of {path}"
                    )
            vce = wave[0] - wave[1]
            if not np.all(np.isfinite(vce)):
                raise VceError(f"{p.source}: plot {p.index} '{p.name}': {path} VCE is not finite")
            k = int(np.argmax(vce))
            if best is None or vce[k] > best[0]:
                best = (float(vce[k]), Where(path, p.name, p.source, p.index, k,
                                             p.scale, float(p.vectors[p.scale][k].real)))
    return best


def failed(tool: str, exc: BaseException, expected: tuple) -> int:
    """Print a post script's failure as one line on stderr, `TOOL: error: ...` (with 'internal'
    and the exception's type when it is not one of `expected`, a fault of the script itself), and
    return the exit code 1: a measurement that cannot be made fails, never passes."""
    words = " ".join(str(exc).split())
    if isinstance(exc, expected):
        print(f"{tool}: error: {words}", file=sys.stderr)
    else:
        print(f"{tool}: error: internal {type(exc).__name__}: {words}", file=sys.stderr)
    return 1


def main(argv: list[str]) -> int:
    if len(argv) < 2:
        print("usage: vce.py NETLIST RAW [RAW ...]", file=sys.stderr)
        return 2
    try:
        devices = parse_netlist(argv[0])
        plots: list[Plot] = []
        for raw in argv[1:]:
            plots.extend(read_raw(raw))
        value, where = vce_max(devices, plots)
        _, skipped = split_plots(plots)
    except Exception as exc:  # a fault of the meter itself too: still one line, still a failure
        return failed("vce", exc, (VceError,))
    for p in skipped:
        print(f"vce: skipped plot {p.index} '{p.name}' of {p.source} ({p.kind})", file=sys.stderr)
    print(f"vce: {len(devices)} npn13G2; max set by {where}", file=sys.stderr)
    print(f"vce_max_v = {value:.6f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
