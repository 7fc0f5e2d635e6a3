"""The DSCRL gate set the mapper maps onto, read from the library itself.

Every DSCRL cell under cells/ is matched by its truth table (its `logic:` today, see
`cell_function`) against the mapper's functions BUF, AND2, OR2, XOR2, MUX2 and MAJ3, with the pin
permutation that makes it equal. Inversion is free in dual rail (swap the rails), so NAND/NOR/XNOR
and inverters need no cells of their own. Drive and threshold variants come from the cell names
(`_2`, `_lvt_`), areas from the LEF, input capacitances and output lag behind PCL from the tt
Liberty.

Load limit of a cell (pF): the load at which its output lags PCL (Liberty cell_rise at tt) as much
as dscrl_buf_1 does at the load every DSCRL cell is signed off at (char.dscrl_rc.CL_PF). A net
whose load passes the limit of drive 1 gets drive 2, or parallel copies of its driver.
"""
from __future__ import annotations

import itertools
import re
from dataclasses import dataclass
from pathlib import Path

from .. import library
from ..char import dscrl_rc
from ..errors import CellAuditError
from ..tech import ROOT
from ..views import liberty_read
from ..block import lef as lefmod

CELL_LEF = ROOT / "lib" / "splitclock_sc12t.lef"
LIBERTY_TT = ROOT / "lib" / "splitclock_sc12t__tt_025C_1v80.lib"
REFERENCE_CELL = "dscrl_buf_1"
# Estimated wire capacitance a connection adds to a net (pF): the routed blocks' wire length per
# connection (reports/blocks.md) times met1/met2 capacitance, rounded up.
WIRE_PF_PER_PIN = 0.002

# function -> (canonical inputs, truth function, genlib expression)
FUNCTIONS = {
    "BUF": (("A",), lambda a: a, "A"),
    "AND2": (("A", "B"), lambda a, b: a and b, "A*B"),
    "OR2": (("A", "B"), lambda a, b: a or b, "A+B"),
    "XOR2": (("A", "B"), lambda a, b: a != b, "A*!B+!A*B"),
    "MUX2": (("A", "B", "S"), lambda a, b, s: b if s else a, "S*B+!S*A"),
    "MAJ3": (("A", "B", "C"), lambda a, b, c: (a + b + c) >= 2, "A*B+A*C+B*C"),
}


def cell_function(cell: library.CellSpec) -> dict[str, str]:
    """{output pin: Verilog expression} of a cell: the one place that knows where a cell keeps
    its function (layout.yaml `logic:` today, cell.yaml `function:` later)."""
    return dict(cell.spec.get("logic") or {})


@dataclass(frozen=True)
class Variant:
    cell: str               # full cell name
    function: str           # key of FUNCTIONS
    pins: dict              # canonical input -> cell input pin (true rail)
    drive: int
    lvt: bool
    area: float             # um2
    pin_cap: dict           # cell input pin (true rail) -> pF, the larger of the two rails
    max_load: float         # pF, see module doc

    def __hash__(self):
        return hash(self.cell)


def _truth(cell: library.CellSpec) -> tuple[list[str], dict]:
    fn = cell_function(cell)
    if "X" not in fn:
        raise CellAuditError(f"{cell.folder}: DSCRL cell {cell.name} declares no function for X")
    ins = dscrl_rc.dual_rail_inputs(cell)
    fx = dscrl_rc.logic_function(str(fn["X"]))
    truth = {}
    for v in itertools.product((False, True), repeat=len(ins)):
        env = dict(zip(ins, v))
        env.update({f"{k}_N": not x for k, x in env.items()})
        truth[v] = fx(env)
    return ins, truth


def match(ins: list[str], truth: dict) -> tuple[str, dict] | None:
    """(function, {canonical input: cell pin}) of a truth table over `ins`, or None."""
    for name, (canon, f, _) in FUNCTIONS.items():
        if len(canon) != len(ins):
            continue
        for perm in itertools.permutations(ins):
            pins = dict(zip(canon, perm))
            if all(f(*(v[ins.index(pins[c])] for c in canon)) == x for v, x in truth.items()):
                return name, pins
    return None


def _interp_load(loads: list[float], lags: list[float], lag: float) -> float:
    """The load at which `lags` (rising with load) reaches `lag`; linear, extrapolated."""
    for k in range(1, len(loads)):
        if lags[k] >= lag or k == len(loads) - 1:
            l0, l1, d0, d1 = loads[k - 1], loads[k], lags[k - 1], lags[k]
            return l0 + (lag - d0) * (l1 - l0) / (d1 - d0) if d1 != d0 else l1
    return loads[-1]


def _lag_table(tables: dict, cell: str) -> tuple[list[float], list[float]]:
    """(loads, worst cell_rise of X and X_N at the first slew) of a DSCRL cell."""
    arcs = tables.get(cell)
    if not arcs:
        raise CellAuditError(f"{LIBERTY_TT}: no timing tables for {cell}")
    rows = [a["cell_rise"] for (pin, rel, _, _), a in arcs.items() if rel == "PCL" and "cell_rise" in a]
    if not rows:
        raise CellAuditError(f"{LIBERTY_TT}: {cell} has no cell_rise related to PCL")
    loads = rows[0]["index_2"]
    return loads, [max(r["values"][0][k] for r in rows) for k in range(len(loads))]


def gate_set(lef: Path = CELL_LEF, liberty: Path = LIBERTY_TT) -> list[Variant]:
    """Every DSCRL cell of the library that is in the LEF, as a Variant."""
    macros = lefmod.read(lef)
    tables = liberty_read.tables(liberty)
    caps = liberty_read.pin_capacitances(liberty)
    lib = library.discover()
    ref = next((c for c in lib if c.spec.get("cell", c.name) == REFERENCE_CELL), None)
    if ref is None:
        raise CellAuditError(f"cells/: reference cell {REFERENCE_CELL} missing")
    loads, lags = _lag_table(tables, ref.full_name)
    ref_lag = _interp_value(loads, lags, dscrl_rc.CL_PF)
    out = []
    for c in lib:
        if not dscrl_rc.is_dscrl(c) or c.full_name not in macros:
            continue
        ins, truth = _truth(c)
        m = match(ins, truth)
        if m is None:
            continue                    # a DSCRL cell of a function the mapper does not use
        short = c.spec.get("cell", c.name)
        d = re.search(r"_(\d+)$", short)
        cl, cg = _lag_table(tables, c.full_name)
        cap = caps.get(c.full_name, {})
        if any(p not in cap or f"{p}_N" not in cap for p in ins):
            raise CellAuditError(f"{liberty}: {c.full_name} lacks input capacitances")
        out.append(Variant(c.full_name, m[0], m[1], int(d.group(1)) if d else 1, "_lvt" in short,
                           macros[c.full_name].area, {p: max(cap[p], cap[f"{p}_N"]) for p in ins},
                           _interp_load(cl, cg, ref_lag)))
    return out


def _interp_value(xs: list[float], ys: list[float], x: float) -> float:
    for k in range(1, len(xs)):
        if x <= xs[k] or k == len(xs) - 1:
            return ys[k - 1] + (x - xs[k - 1]) * (ys[k] - ys[k - 1]) / (xs[k] - xs[k - 1])
    return ys[-1]


def choose(variants: list[Variant], lvt: bool = False) -> dict[str, list[Variant]]:
    """{function: variants of one threshold flavour by rising drive}; the standard flavour stands
    in for a drive (or a function) that has no lvt cell."""
    by: dict[str, list[Variant]] = {}
    for v in variants:
        by.setdefault(v.function, []).append(v)
    out = {}
    for f, vs in by.items():
        pick = [v for v in vs if v.lvt == lvt]
        drives = {v.drive for v in pick}
        pick += [v for v in vs if not v.lvt and v.drive not in drives]
        out[f] = sorted(pick, key=lambda v: (v.drive, v.area))
    if "BUF" not in out:
        raise CellAuditError("cells/: no DSCRL buffer in the library: the mapper cannot balance levels")
    return out


def genlib(gates: dict[str, list[Variant]]) -> str:
    """ABC genlib of the gate set: every gate one unit of delay (one level), inverters free (a
    rail swap), areas from drive 1 so the area recovery prefers small gates."""
    lines = ["GATE ZERO 0 Y=CONST0;", "GATE ONE 0 Y=CONST1;",
             "GATE INV 0 Y=!A; PIN * INV 1 999 0 0 0 0",
             # a BUF never helps ABC (every gate is a level); priced out
             "GATE BUF 1000 Y=A; PIN * NONINV 1 999 1 0 1 0"]
    for f, vs in gates.items():
        if f == "BUF":
            continue
        expr = FUNCTIONS[f][2]
        phase = "NONINV" if f in ("AND2", "OR2", "MAJ3") else "UNKNOWN"
        lines.append(f"GATE {f} {vs[0].area:.4f} Y={expr}; PIN * {phase} 1 999 1 0 1 0")
    return "\n".join(lines) + "\n"
