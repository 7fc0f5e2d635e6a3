"""Read a combinational design through Yosys and map it onto the DSCRL gate set.

`read_design` runs Yosys twice (tools.yosys): first read, elaborate, `proc` and flatten, and refuse
what DSCRL cannot hold (latches, flip-flops, memories, tri-states, x/z constants, inout ports,
combinational loops), naming the construct and its source line; then `synth` and ABC with the
genlib of cells.genlib. The result is a `Graph`: primary input bits, gates (function and input
signals) and the signal of each primary output bit. A signal is (node, inverted): inverters never
become cells, they swap the rails of the signal where it is used.
"""
from __future__ import annotations

import json
import re
from dataclasses import dataclass, field
from pathlib import Path
from typing import Sequence

from ..errors import CellAuditError
from ..tools import yosys
from . import cells

# Yosys cell types (after proc) that DSCRL cannot hold, by the construct to name
_UNSUPPORTED = (
    (re.compile(r"^\$(_?)(dlatch|adlatch|dlatchsr|sr|_DLATCH|_SR_).*", re.I), "latch"),
    (re.compile(r"^\$(_?)(s?dff|adff|aldff|ff\b|dffsr|sdff|_DFF|_SDFF|_ALDFF|_FF_).*", re.I), "flip-flop"),
    (re.compile(r"^\$(tribuf|_TBUF_)"), "tri-state"),
    (re.compile(r"^\$(mem|memrd|memwr|meminit)"), "memory"),
)
CONST = -1          # node id of the constants 0 (signal (CONST, False)) and 1 (CONST, True)


@dataclass
class Gate:
    function: str                       # key of cells.FUNCTIONS
    ins: list[tuple[int, bool]]         # canonical input order of the function


@dataclass
class Graph:
    top: str
    inputs: list[str] = field(default_factory=list)             # input bit names; node id = index
    gates: dict[int, Gate] = field(default_factory=dict)        # node id >= len(inputs)
    outputs: list[tuple[str, tuple[int, bool]]] = field(default_factory=list)
    # port -> {"direction", "bits": [bit names], "index": [declared index] | None, "range"}
    ports: dict = field(default_factory=dict)

    def is_input(self, node: int) -> bool:
        return 0 <= node < len(self.inputs)


def where(attrs: dict) -> str:
    """'file.v:12' from a Yosys src attribute ('file.v:12.3-12.20|...')."""
    src = str(attrs.get("src", "")).split("|")[0]
    m = re.match(r"(.*?):(\d+)", src)
    return f"{Path(m.group(1)).name}:{m.group(2)}" if m else "?"


def bit_indices(port: dict) -> list[int] | None:
    """Declared index of each of a port's bits in Yosys's LSB-first order; None for a 1-bit
    port."""
    w, off = len(port["bits"]), int(port.get("offset", 0))
    if w == 1 and off == 0:
        return None
    return [off + (w - 1 - i if port.get("upto") else i) for i in range(w)]


def bit_names(name: str, port: dict) -> list[str]:
    """`name` for a 1-bit port, else `name_<i>` with i the declared index of each bit."""
    idx = bit_indices(port)
    return [name] if idx is None else [f"{name}_{i}" for i in idx]


def declared_range(port: dict) -> str:
    w, off = len(port["bits"]), int(port.get("offset", 0))
    if w == 1 and off == 0:
        return ""
    return f"[{off}:{off + w - 1}]" if port.get("upto") else f"[{off + w - 1}:{off}]"


def load_module(path: Path, top: str) -> dict:
    try:
        mods = json.loads(path.read_text())["modules"]
    except (OSError, ValueError, KeyError) as exc:
        raise CellAuditError(f"{path}: cannot read Yosys JSON ({exc})") from None
    if top not in mods:
        raise CellAuditError(f"{path}: no module {top}")
    return mods[top]


def check_supported(mod: dict, log: str, top: str) -> None:
    """Raise CellAuditError naming the first construct DSCRL cannot hold and its source line."""
    problems = []
    for name, port in mod.get("ports", {}).items():
        if port["direction"] == "inout":
            problems.append((where(mod["netnames"].get(name, {}).get("attributes", {})), f"inout port {name}"))
    for cname, c in mod.get("cells", {}).items():
        t = c["type"]
        for pat, what in _UNSUPPORTED:
            if pat.match(t):
                problems.append((where(c.get("attributes", {})), f"{what} ({t})"))
                break
        else:
            for pin, bits in c.get("connections", {}).items():
                if "z" in bits:
                    what = "tri-state (a 'z' driven through " + t + ")" if t in ("$mux", "$pmux") else "z constant"
                    problems.append((where(c.get("attributes", {})), what))
                    break
                if "x" in bits:
                    problems.append((where(c.get("attributes", {})), f"x constant (into {t})"))
                    break
    for name, net in mod.get("netnames", {}).items():
        bits = net["bits"]
        if name in mod.get("ports", {}) and mod["ports"][name]["direction"] == "output":
            for k in ("x", "z"):
                if k in bits:
                    problems.append((where(net.get("attributes", {})), f"{k} constant on output {name}"))
    m = re.search(r"found logic loop in module \S+?:\n(.*?)(?:\n\S|\Z)", log, re.S)
    if m:
        s = re.search(r"source:\s*(\S+)", m.group(1))
        problems.append((where({"src": s.group(1)}) if s else "?", "combinational loop"))
    if problems:
        loc, what = sorted(problems, key=_line_key)[0]
        raise CellAuditError(f"{loc}: {top}: unsupported for DSCRL: {what}")


def _line_key(p):
    m = re.match(r"(.*):(\d+)$", p[0])
    return (m.group(1), int(m.group(2))) if m else ("~", 0)


def read_design(sources: Sequence[Path | str], top: str, work: Path, gates: dict,
                timeout: float = 300.0) -> Graph:
    """Yosys front end, the support check and the technology mapping of `sources` (top `top`)."""
    work = Path(work).resolve()
    work.mkdir(parents=True, exist_ok=True)
    srcs = []
    for s in sources:
        p = Path(s).resolve()
        if not p.is_file():
            raise CellAuditError(f"{s}: design file missing")
        srcs.append(p)
    if not re.fullmatch(r"[A-Za-z_]\w*", top):
        raise CellAuditError(f"--top {top}: not a plain Verilog module name")
    files = " ".join(f'"{p}"' for p in srcs)
    log = yosys.run(f"read_verilog -sv {files}\nhierarchy -check -top {top}\nproc\nflatten\nopt_clean\n"
                    f"check\nwrite_json {work / 'elaborated.json'}\n", work, top, "elaborate", timeout)
    mod = load_module(work / "elaborated.json", top)
    check_supported(mod, log, top)
    lib = work / "dscrl.genlib"
    lib.write_text(cells.genlib(gates))
    yosys.run(f"read_json {work / 'elaborated.json'}\nsynth -top {top} -flatten -noabc\n"
              f"abc -genlib {lib}\nopt_clean -purge\nwrite_json {work / 'mapped.json'}\n",
              work, top, "map", timeout)
    return graph(load_module(work / "mapped.json", top), top)


def graph(mod: dict, top: str) -> Graph:
    """The Graph of a module mapped onto the genlib gates (Yosys JSON)."""
    g = Graph(top)
    bit_sig: dict = {}
    for name, port in mod["ports"].items():
        names = bit_names(name, port)
        g.ports[name] = {"direction": port["direction"], "bits": names, "index": bit_indices(port),
                         "range": declared_range(port)}
        if port["direction"] == "input":
            for b, n in zip(port["bits"], names):
                bit_sig[b] = (len(g.inputs), False)
                g.inputs.append(n)
    inv: dict = {}
    pending = []
    for cname, c in mod["cells"].items():
        t, conn = c["type"], c["connections"]
        if t in ("INV", "BUF"):
            inv[conn["Y"][0]] = (conn["A"][0], t == "INV")
        elif t in ("ZERO", "ONE"):
            bit_sig[conn["Y"][0]] = (CONST, t == "ONE")
        elif t in cells.FUNCTIONS:
            pending.append((t, [conn[p][0] for p in cells.FUNCTIONS[t][0]], conn["Y"][0]))
        else:
            raise CellAuditError(f"{top}: mapped netlist has cell {cname} of type {t} outside the gate set")
    for t, _, y in pending:
        bit_sig[y] = (len(g.inputs) + len(g.gates), False)
        g.gates[bit_sig[y][0]] = Gate(t, [])

    def sig(bit, seen=()):
        if bit in ("0", "1"):
            return (CONST, bit == "1")
        if bit in bit_sig:
            return bit_sig[bit]
        if bit in inv and bit not in seen:
            node, flip = sig(inv[bit][0], seen + (bit,))
            return (node, flip != inv[bit][1])
        raise CellAuditError(f"{top}: a signal has no driver (bit {bit} of the mapped netlist)")

    for (t, ins, y) in pending:
        g.gates[bit_sig[y][0]].ins = [sig(b) for b in ins]
    for name, port in mod["ports"].items():
        if port["direction"] == "output":
            for b, n in zip(port["bits"], g.ports[name]["bits"]):
                try:
                    g.outputs.append((n, sig(b)))
                except CellAuditError:
                    raise CellAuditError(f"{top}: output {n} has no driver") from None
    if not g.inputs:
        raise CellAuditError(f"{top}: no primary input (DSCRL needs inputs to clock data through)")
    if not g.outputs:
        raise CellAuditError(f"{top}: no primary output")
    return g
