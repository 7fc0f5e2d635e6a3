"""`cellaudit liberty`: characterise every static cell at the three corners on its RC-extracted
netlist and write lib/<lib>__<corner>.lib. Cells with no arcs (tie, tap, fill, decap) carry
area, pins, functions and pg_pins only. DSCRL cells join through their own benches."""
from __future__ import annotations

import concurrent.futures as cf
import os
import sys
from pathlib import Path

from .. import library
from ..errors import CellAuditError
from ..tech import ROOT, load
from ..tools import magic
from ..views import liberty
from .corners import CORNERS, LOADS_PF, SLEWS_NS
from .static_char import arcs_of, characterise

FUNCTION = {"1'b1": "1", "1'b0": "0"}


def _lib_expr(expr: str) -> str:
    return FUNCTION.get(expr.strip(), expr.replace("~", "!"))


def extract_rc(cell, build: Path) -> Path:
    work = build / "char" / cell.full_name
    res = magic.extract(build / "gds" / f"{cell.full_name}.gds", cell.full_name, work,
                        port_spice=cell.schematic, rc=True)
    return res.rc_netlist


def _one_thread():
    # ngspice's OpenMP model evaluation fights the process pool for cores: one thread a run.
    os.environ["OMP_NUM_THREADS"] = "1"


def _job(args):
    netlist, full, ports, arc, corner, work = args
    return full, arc, corner, characterise(netlist, full, ports, arc, corner, work)


def run(build: Path, jobs: int, lib_dir: Path | None = None, pattern: str | None = None) -> int:
    tech = load()
    lib_dir = lib_dir or ROOT / "lib"
    cells = [c for c in library.discover(pattern) if not c.name.startswith("dscrl")]
    jobs_list, meta = [], {}
    for c in cells:
        ports = library.pin_order(c)
        cv = library.draw(c, tech)
        arcs = arcs_of(c.spec)
        meta[c.full_name] = {"name": c.full_name, "area": round(cv.width * tech.row_h, 4),
                             "ports": ports, "kind": c.kind, "pins": dict(c.spec.get("pins") or {}),
                             "functions": {o: _lib_expr(e) for o, e in (c.spec.get("logic") or {}).items()},
                             "per_corner": {k: [] for k in CORNERS}}
        if arcs:
            netlist = extract_rc(c, build)
            for arc in arcs:
                for corner in CORNERS:
                    jobs_list.append((netlist, c.full_name, ports, arc, corner,
                                      build / "char" / c.full_name))
    failed = []
    with cf.ProcessPoolExecutor(max_workers=max(1, jobs), initializer=_one_thread) as pool:
        futs = {pool.submit(_job, j): j for j in jobs_list}
        for fut in cf.as_completed(futs):
            j = futs[fut]
            try:
                full, arc, corner, tab = fut.result()
            except CellAuditError as exc:
                print(f"error: liberty: {exc}", file=sys.stderr)
                failed.append(j[1])
                continue
            meta[full]["per_corner"][corner].append((arc, tab))
    if failed:
        return 1
    lib_name = tech.template["library"]
    for corner, cond in CORNERS.items():
        cells_out = []
        for full, m in meta.items():
            c = {k: v for k, v in m.items() if k != "per_corner"}
            c["arcs"], c["capacitance"], c["leakage"] = [], {}, {}
            for arc, tab in m["per_corner"][corner]:
                c["arcs"].append({"pin": arc.pin, "out": arc.out, "positive": arc.positive, "tables": tab})
                c["capacitance"][arc.pin] = tab["capacitance"]
                c["leakage"].update(tab["leakage"])
            cells_out.append(c)
        path = lib_dir / f"{lib_name}__{corner}.lib"
        path.write_text(liberty.library(f"{lib_name}__{corner}", cond, cells_out, SLEWS_NS, LOADS_PF))
        print(f"liberty: {path.relative_to(ROOT) if path.is_relative_to(ROOT) else path}: {len(cells_out)} cells")
    return 0
