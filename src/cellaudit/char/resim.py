"""`cellaudit resim`: one arc of every cell with timing groups re-simulated at one table point by
the characterisation engine, against the committed Liberty (docs/spec.md 6.8, arc resim). A
gross-fault gate on the tables as written: a table scaled, an edge or sense swapped, an arc
missing or of another timing type. (The independent bench is a separate check.)

The rule, fixed over the library's cells whose model has arcs (cell.yaml: a combinational
function with inputs, `sequential:`, or a DSCRL cell), sorted by full name, n = position:
  * corner: the shipped corners in turn, in operating_points.yaml order: corners[n % k];
  * arc: the cell's arcs from its model, sorted: arcs[(n // k) % len(arcs)]. Combinational:
    every (output, input, when) of its function (static_char.arcs_of), timing_type
    combinational. Register and latch: clock to each output, rising_edge; clock gate: CLK to
    GCLK, combinational. DSCRL: PCL to X and to X_N (rising_edge: the rise tables,
    falling_edge: the fall tables);
  * point: static, slew index 1 + n % 4 and load index 1 + (n // 4) % 4 (off the first row and
    column); DSCRL (one slew: the PCL ramp), load index 1 + n % 5.
The arc is read from the Liberty by (output, related pin, when, timing_type); its slew is the
engine's own axis value (else a fault), its load the table's index_2 value. Compared: cell_rise,
cell_fall, rise_transition, fall_transition, deviation = |fresh - table| / |table| within
TOLERANCE; a DSCRL cell's E_PCH and E_PCL (its PCH and PCL internal_power, rise + fall) from the
same fresh deck within ENERGY_TOLERANCE. Any cell the rule cannot check (not in the Liberty, the
arc or a table missing, a deck ngspice refuses, a measure with no value) fails with one line
naming the cell, corner and arc.

This module is not part of any Liberty input key (char/liberty_run.input_key): it changes no
committed table. The fresh decks are the engine's own (static_char.deck, static_seq.run_timing,
dscrl_bench.characterise) at one point."""
from __future__ import annotations

import argparse
import resource
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from .. import library, oppoints
from ..errors import CellAuditError
from ..tech import ROOT
from ..views.liberty_read import tables
from . import dscrl_bench, dscrl_lib, liberty_run, static_char, static_seq
from .corners import LIBERTY_CORNERS, LOAD_FRACTIONS, SLEWS_NS

LIB = "splitclock_sc12t"
TOLERANCE = 0.10            # docs/spec.md 6.8 arc resim: delay and transition, relative to the table
ENERGY_TOLERANCE = 0.01     # docs/spec.md 6.8 dscrl energy resim: E_PCH, E_PCL, relative to the table
KINDS = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
DSCRL_OUTPUTS = ("X", "X_N")
AXIS_REL = 1e-6             # a table's slew axis value against the engine's (6 printed digits)


@dataclass(frozen=True)
class Pick:
    """The arc, corner and point the rule gives one cell."""
    n: int                  # position in the sorted list
    cell: str               # full name
    short: str              # cells/ folder
    kind: str               # static | seq | dscrl
    corner: str
    out: str
    related: str
    when: str | None
    types: tuple            # ((table kind, timing_type), ...) for KINDS
    i: int                  # slew index
    j: int                  # load index

    def key(self, kind: str) -> tuple:
        return (self.out, self.related, self.when, dict(self.types)[kind])

    @property
    def arc(self) -> str:
        typ = "/".join(dict.fromkeys(t for _, t in self.types))
        return f"{self.related}->{self.out}" + (f" when {self.when}" if self.when else "") + f" ({typ})"


@dataclass
class Fresh:
    """A fresh simulation of a pick: the point it ran at and its values (ns; E_PCH/E_PCL pJ)."""
    slew: float
    load: float
    values: dict


@dataclass
class Row:
    pick: Pick
    kind: str               # a table kind, E_PCH, E_PCL, or '-' for a fault of the whole cell
    table: float | None = None
    fresh: float | None = None
    deviation: float | None = None
    fault: str | None = None
    slew: float | None = None
    load: float | None = None

    @property
    def limit(self) -> float:
        return ENERGY_TOLERANCE if self.kind.startswith("E_") else TOLERANCE

    @property
    def ok(self) -> bool:
        return self.fault is None and self.deviation is not None and self.deviation <= self.limit


# ---------------------------------------------------------------- the rule

def _arcs(cell) -> list[tuple[str, str, str | None, tuple]]:
    """(out, related, when, types) of every arc the rule may pick, sorted."""
    if liberty_run.is_dscrl(cell):
        types = (("cell_rise", "rising_edge"), ("rise_transition", "rising_edge"),
                 ("cell_fall", "falling_edge"), ("fall_transition", "falling_edge"))
        return [(o, "PCL", None, types) for o in DSCRL_OUTPUTS]
    funcs = liberty_run.functions_of(cell)
    seq = cell.spec.get("sequential")
    if seq:
        typ = "combinational" if seq.get("type") == "icg" else "rising_edge"
        return sorted((o, seq["clock"], None, tuple((k, typ) for k in KINDS)) for o in funcs)
    model = static_char.CharCell(cell.full_name, "", tuple(library.pin_order(cell)), tuple(funcs.items()))
    return sorted(((a.out, a.pin, a.when, tuple((k, "combinational") for k in KINDS))
                   for a in static_char.arcs_of(model)), key=lambda a: (a[0], a[1], a[2] or ""))


def picks(cells=None) -> list[Pick]:
    """The rule's pick for every shipped cell whose model has arcs (see the module text)."""
    cells = liberty_run.liberty_cells(cells if cells is not None else library.discover())
    with_arcs = sorted(((c, a) for c in cells for a in [_arcs(c)] if a), key=lambda x: x[0].full_name)
    corners = list(LIBERTY_CORNERS)
    out = []
    for n, (c, arcs) in enumerate(with_arcs):
        o, rel, when, types = arcs[(n // len(corners)) % len(arcs)]
        dscrl = liberty_run.is_dscrl(c)
        kind = "dscrl" if dscrl else "seq" if c.spec.get("sequential") else "static"
        i, j = ((0, 1 + n % (len(dscrl_lib.LOADS_PF) - 1)) if dscrl else
                (1 + n % (len(SLEWS_NS) - 1), 1 + (n // (len(SLEWS_NS) - 1)) % (len(LOAD_FRACTIONS) - 1)))
        out.append(Pick(n, c.full_name, c.name, kind, corners[n % len(corners)], o, rel, when, types, i, j))
    return out


def lib_path(lib_dir: Path, corner: str) -> Path:
    return Path(lib_dir) / f"{LIB}__{corner}.lib"


# ---------------------------------------------------------------- reading the table

class Fault(CellAuditError):
    """A pick the gate cannot check: one line naming the cell, corner and arc."""


def _fault(p: Pick, what: str) -> Fault:
    return Fault(f"{p.short}: corner {p.corner}: arc {p.arc}: {what}")


def table_point(p: Pick, lib_tables: dict, path: Path) -> dict:
    """{kind: (table value, slew ns, load pF)} of the pick's point in a Liberty's tables."""
    arcs = lib_tables.get(p.cell)
    if arcs is None:
        raise _fault(p, f"cell not in {path}")
    out = {}
    for kind in KINDS:
        key = p.key(kind)
        if key not in arcs:
            raise _fault(p, f"{path}: no timing group ({', '.join(str(k) for k in key)})")
        if kind not in arcs[key]:
            raise _fault(p, f"{path}: timing group {key[3]} has no {kind} table")
        tab = arcs[key][kind]
        if p.i >= len(tab["index_1"]) or p.j >= len(tab["index_2"]):
            raise _fault(p, f"{path}: {kind} has no point ({p.i}, {p.j}): index_1 {tab['index_1']}, "
                            f"index_2 {tab['index_2']}")
        out[kind] = (tab["values"][p.i][p.j], tab["index_1"][p.i], tab["index_2"][p.j])
    return out


def energy_point(p: Pick, path: Path, load: float) -> dict:
    """{E_PCH, E_PCL: table value pJ} of a DSCRL pick at its load."""
    out = {}
    for pin in ("PCH", "PCL"):
        try:
            e = dscrl_lib.energy_table(path, p.cell, pin)
        except CellAuditError as exc:
            raise _fault(p, str(exc)) from None
        if load not in e["index_2"]:
            raise _fault(p, f"{path}: {pin} internal_power has no {load:g} pF point ({e['index_2']})")
        out[f"E_{pin}"] = e["values"][0][e["index_2"].index(load)]
    return out


def _engine_slew(p: Pick) -> float:
    return dscrl_lib.pcl_slew_ns(oppoints.dscrl_point(p.corner).t) if p.kind == "dscrl" else SLEWS_NS[p.i]


# ---------------------------------------------------------------- the fresh simulation

def simulate(p: Pick, lib_tables: dict, path: Path, build: Path) -> Fresh:
    """The pick re-simulated by the engine at its table point (the load of `path`'s table, whose
    tables() are `lib_tables`)."""
    point = table_point(p, lib_tables, path)
    slews = {s for _, s, _ in point.values()}
    loads = {ld for _, _, ld in point.values()}
    if len(slews) != 1 or len(loads) != 1:
        raise _fault(p, f"{path}: the arc's tables disagree on the point's slew or load")
    slew, load = slews.pop(), loads.pop()
    if abs(slew - _engine_slew(p)) > AXIS_REL * _engine_slew(p):
        raise _fault(p, f"{path}: slew index {p.i} is {slew:g} ns, the engine's axis has "
                        f"{_engine_slew(p):g} ns")
    cell = library.discover(p.short)[0]
    work = Path(build) / "resim" / p.corner / p.short
    work.mkdir(parents=True, exist_ok=True)
    name = f"resim_{p.short}_{p.corner}"
    try:
        rc = liberty_run.extract_rc(cell, Path(build))
        if p.kind == "dscrl":
            values = _dscrl(p, cell, rc, work, name, load)
        elif p.kind == "seq":
            values = _seq(p, cell, rc, work, name, lib_tables[p.cell], path)
        else:
            values = _static(p, cell, rc, work, name, load)
    except Fault:
        raise
    except CellAuditError as exc:
        raise _fault(p, str(exc)) from None
    return Fresh(slew, load, values)


def _static(p: Pick, cell, rc: Path, work: Path, name: str, load: float) -> dict:
    """The arc alone at the point. The deck scales its load axis from a max_capacitance (axes):
    the one whose LOAD_FRACTIONS[j] is the table's load puts load index j at that load."""
    cc = liberty_run.char_cell(cell, rc.read_text())
    arc = next((a for a in static_char.arcs_of(cc) if (a.out, a.pin, a.when) == (p.out, p.related, p.when)), None)
    if arc is None:
        raise _fault(p, "the extracted netlist's function gives no such arc")
    text, plan = static_char.deck([cc], p.corner, only=[arc], points=[(p.i, p.j)],
                                  axes={(cc.name, p.out): load / LOAD_FRACTIONS[p.j]})
    return static_char.timing_at(plan.benches[0], static_char.run_deck(text, plan, work, name), p.i, p.j)


def _seq(p: Pick, cell, rc: Path, work: Path, name: str, arcs: dict, path: Path) -> dict:
    """Clock to output; every output loaded as its own clock-to-output table (in `arcs`, the
    cell's tables) says, by the same axis scaling as _static's."""
    cc = liberty_run.char_cell(cell, rc.read_text())
    axis = {}
    for o in cc.outputs:
        key = (o, p.related, None, dict(p.types)["cell_rise"])
        if key not in arcs or "cell_rise" not in arcs[key]:
            raise _fault(p, f"{path}: no timing group ({', '.join(str(k) for k in key)})")
        axis[o] = arcs[key]["cell_rise"]["index_2"][p.j] / LOAD_FRACTIONS[p.j]
    res = static_seq.run_timing(cc, p.corner, work, name, axis, points=[(p.i, p.j)])
    typ = dict(p.types)["cell_rise"]
    got = [a for a in res["arcs"] if (a["pin"], a["out"], a["type"]) == (p.related, p.out, typ)]
    if not got or any(k not in got[0]["tables"] for k in KINDS):
        raise _fault(p, "the engine's timing deck gives no such arc")
    return {k: got[0]["tables"][k][p.i][p.j] for k in KINDS}


def _dscrl(p: Pick, cell, rc: Path, work: Path, name: str, load: float) -> dict:
    spec = dscrl_lib.gate_spec(cell, rc)
    op = oppoints.dscrl_point(p.corner)
    (pt,) = dscrl_bench.characterise(spec, work, op, (load,), name=name)
    values = {k: pt.timing[p.out][k] * 1e9 for k in KINDS}
    values.update(E_PCH=pt.e_pch * 1e12, E_PCL=pt.e_pcl * 1e12)
    return values


# ---------------------------------------------------------------- the verdict

def compare(p: Pick, path: Path, lib_tables: dict, fresh: Fresh | str) -> list[Row]:
    """The pick's rows against a Liberty (`path`, its tables() `lib_tables`): one a table kind
    (and E_PCH, E_PCL for DSCRL), or one fault row. `fresh` is the simulation, or the fault line
    it raised."""
    if isinstance(fresh, str):
        return [Row(p, "-", fault=fresh)]
    try:
        point = table_point(p, lib_tables, path)
        energy = energy_point(p, path, fresh.load) if p.kind == "dscrl" else {}
    except Fault as exc:
        return [Row(p, "-", fault=str(exc))]
    rows = []
    for kind, (want, slew, load) in point.items():
        if abs(slew - fresh.slew) > AXIS_REL * fresh.slew or abs(load - fresh.load) > AXIS_REL * fresh.load:
            rows.append(Row(p, kind, want, fresh.values[kind], fault=(
                f"{p.short}: corner {p.corner}: arc {p.arc}: {kind}: the table's point is "
                f"({slew:g} ns, {load:g} pF), the fresh run's ({fresh.slew:g} ns, {fresh.load:g} pF)")))
            continue
        rows.append(_row(p, kind, want, fresh.values[kind], slew, load))
    for kind, want in energy.items():
        rows.append(_row(p, kind, want, fresh.values[kind], fresh.slew, fresh.load))
    return rows


def _row(p: Pick, kind: str, want: float, got: float, slew: float, load: float) -> Row:
    if want == 0:
        return Row(p, kind, want, got, fault=f"{p.short}: corner {p.corner}: arc {p.arc}: {kind}: "
                                             f"the table holds 0 at the point")
    return Row(p, kind, want, got, abs(got - want) / abs(want), slew=slew, load=load)


def failures(rows: list[Row]) -> list[str]:
    """One line a failing row: its fault, or the deviation past the tolerance."""
    out = []
    for r in rows:
        if r.ok:
            continue
        p = r.pick
        out.append(r.fault or (f"{p.short}: corner {p.corner}: arc {p.arc}: {r.kind} at "
                               f"({r.slew:g} ns, {r.load:g} pF): table {r.table:.6g}, fresh "
                               f"{r.fresh:.6g}, deviation {r.deviation:.4f} > {r.limit:g}"))
    return out


def read_libs(lib_dir: Path) -> dict:
    """{corner: tables() of its Liberty in lib_dir, or the line saying why it cannot be read}:
    each file read once for the whole gate."""
    out = {}
    for corner in LIBERTY_CORNERS:
        try:
            out[corner] = tables(lib_path(lib_dir, corner))
        except CellAuditError as exc:
            out[corner] = str(exc)
    return out


def lef_faults(lef: Path, lib_dir: Path, libs: dict | None = None) -> list[str]:
    """A cell of the LEF missing from a shipped Liberty (or a Liberty that cannot be read): one
    line each. `libs`: read_libs(lib_dir), when the caller has it."""
    from ..block import lef as lefmod
    macros = lefmod.read(lef)
    libs = libs if libs is not None else read_libs(lib_dir)
    out = []
    for corner, have in libs.items():
        path = lib_path(lib_dir, corner)
        if isinstance(have, str):
            out.append(have)
            continue
        out += [f"{m}: corner {corner}: in {lef}, not in {path}" for m in sorted(macros) if m not in have]
    return out


# ---------------------------------------------------------------- the run

@dataclass
class Result:
    picks: list
    fresh: dict                              # {cell: Fresh | fault line}
    rows: list = field(default_factory=list)
    lef: list = field(default_factory=list)
    wall: float = 0.0
    cpu: float = 0.0                         # the ngspice runs' CPU seconds

    @property
    def failures(self) -> list[str]:
        return self.lef + failures(self.rows)


def simulate_all(ps: list[Pick], lib_dir: Path, build: Path, jobs: int = 2,
                 libs: dict | None = None) -> dict:
    """{cell: Fresh, or the fault line} of every pick, `jobs` ngspice runs at a time. `libs`:
    read_libs(lib_dir), when the caller has it."""
    libs = libs if libs is not None else read_libs(lib_dir)

    def one(p):
        if isinstance(libs[p.corner], str):
            return str(_fault(p, libs[p.corner]))
        try:
            return simulate(p, libs[p.corner], lib_path(lib_dir, p.corner), build)
        except CellAuditError as exc:
            return str(exc) if isinstance(exc, Fault) else str(_fault(p, str(exc)))
    with ThreadPoolExecutor(max(1, jobs)) as ex:
        return dict(zip((p.cell for p in ps), ex.map(one, ps)))


def check(ps: list[Pick], lib_dir: Path, fresh: dict, libs: dict | None = None) -> list[Row]:
    """Every pick's rows against the Liberty files in lib_dir. `libs`: read_libs(lib_dir), when
    the caller has it."""
    libs = libs if libs is not None else read_libs(lib_dir)
    rows = []
    for p in ps:
        if isinstance(libs[p.corner], str):
            rows.append(Row(p, "-", fault=str(_fault(p, libs[p.corner]))))
            continue
        rows += compare(p, lib_path(lib_dir, p.corner), libs[p.corner], fresh[p.cell])
    return rows


def run(build: Path, lib_dir: Path, lef: Path, jobs: int = 2) -> Result:
    t0 = time.monotonic()
    c0 = _child_cpu()
    ps = picks()
    libs = read_libs(lib_dir)
    res = Result(ps, simulate_all(ps, lib_dir, build, jobs, libs))
    res.rows = check(ps, lib_dir, res.fresh, libs)
    res.lef = lef_faults(lef, lib_dir, libs)
    res.wall, res.cpu = time.monotonic() - t0, _child_cpu() - c0
    return res


def _child_cpu() -> float:
    r = resource.getrusage(resource.RUSAGE_CHILDREN)
    return r.ru_utime + r.ru_stime


def table_md(res: Result, command: str) -> str:
    """The table of every pick: cell, corner, arc, point, Liberty value, fresh value, deviation."""
    L = ["# One arc a cell re-simulated against the Liberty (docs/spec.md 6.8, arc resim)", "",
         f"Written by `{command}`. Tolerance {TOLERANCE:g} on delays and transitions, "
         f"{ENERGY_TOLERANCE:g} on a DSCRL cell's E_PCH and E_PCL; deviation = |fresh - table| / "
         f"|table|. {len(res.picks)} cells, {res.wall:.1f} s wall, {res.cpu:.1f} CPU-s of ngspice.", "",
         "| cell | corner | arc | point (slew ns, load pF) | table | Liberty | fresh | deviation | verdict |",
         "|---|---|---|---|---|---|---|---|---|"]
    for r in res.rows:
        p = r.pick
        if r.kind == "-":
            L.append(f"| {p.short} | {p.corner} | {p.arc} | ({p.i}, {p.j}) | - | - | - | - | FAIL: {r.fault} |")
            continue
        pt = f"({r.slew:g}, {r.load:g})" if r.slew is not None else f"({p.i}, {p.j})"
        dev = f"{r.deviation:.4f}" if r.deviation is not None else "-"
        verdict = "pass" if r.ok else f"FAIL{': ' + r.fault if r.fault else ''}"
        L.append(f"| {p.short} | {p.corner} | {p.arc} | {pt} | {r.kind} | {r.table:.6g} | "
                 f"{r.fresh:.6g} | {dev} | {verdict} |")
    for line in res.lef:
        L.append(f"| - | - | - | - | - | - | - | - | FAIL: {line} |")
    devs = [r for r in res.rows if r.deviation is not None and r.table is not None]
    above = [r for r in devs if r.fresh > r.table]
    below = [r for r in devs if r.fresh < r.table]
    L += [""]
    for what, rs in (("fresh above the table", above), ("fresh below the table", below)):
        if rs:
            w = max(rs, key=lambda r: r.deviation)
            L.append(f"- Largest deviation, {what}: {w.deviation:.5f} ({w.pick.short}, {w.pick.corner}, "
                     f"{w.kind}).")
    L.append(f"- Failing: {len(res.failures)}.")
    return "\n".join(L) + "\n"


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="cellaudit resim", description=__doc__,
                                 formatter_class=argparse.RawDescriptionHelpFormatter)
    add_arguments(ap)
    a = ap.parse_args(argv)
    try:
        return cli(a)
    except CellAuditError as exc:
        print(f"cellaudit resim: error: {exc}", file=sys.stderr)
        return 2


def add_arguments(ap: argparse.ArgumentParser) -> None:
    ap.add_argument("--build", default="build", help="build directory with the extraction (default: build)")
    ap.add_argument("--lib-dir", default=str(ROOT / "lib"), help="the Liberty files (default: lib/)")
    ap.add_argument("--lef", default=None, help="the library LEF (default: LIB_DIR/splitclock_sc12t.lef)")
    ap.add_argument("--jobs", type=int, default=2, help="ngspice runs at a time (default: 2)")
    ap.add_argument("--out", default=None, help="the table to write (default: BUILD/resim/arcs.md)")


def cli(a) -> int:
    """Exit 0 every pick within its tolerance, 1 a failing pick (one line each), 2 bad input."""
    build, lib_dir = Path(a.build), Path(a.lib_dir)
    lef = Path(a.lef) if a.lef else lib_dir / f"{LIB}.lef"
    for path in [lef] + [lib_path(lib_dir, c) for c in LIBERTY_CORNERS]:
        if not path.is_file():
            raise CellAuditError(f"{path}: missing")
    res = run(build, lib_dir, lef, a.jobs)
    out = Path(a.out) if a.out else build / "resim" / "arcs.md"
    from .engine import write_atomic
    write_atomic(out, table_md(res, f"cellaudit resim --build {build} --jobs {a.jobs}"))
    for line in res.failures:
        print(line)
    print(f"resim: {len(res.picks)} cells, {len(res.failures)} failing; table {out}")
    return 1 if res.failures else 0


if __name__ == "__main__":
    sys.exit(main())
