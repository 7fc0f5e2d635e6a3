"""`cellaudit liberty`: characterise every static cell at the three corners on its RC-extracted
netlist and write lib/<lib>__<corner>.lib. Cells with no arcs (tie, tap, fill, decap) carry
area, pins, functions and pg_pins only. DSCRL cells (dscrl_*) are characterised by
char/dscrl_lib.py (clocked arcs from PCL, one ngspice run per cell and corner) in the same
process pool and written after the static cells."""
from __future__ import annotations

import concurrent.futures as cf
import os
import re
import resource
import sys
import time
from dataclasses import dataclass
from pathlib import Path

from .. import library
from ..errors import CellAuditError
from ..tech import ROOT, load
from ..tools import magic
from ..views import liberty
from .corners import CORNERS, LOADS_PF, SLEWS_NS
from . import dscrl_lib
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


@dataclass(frozen=True)
class _DscrlJob:
    short: str
    netlist: Path
    full: str
    corner: str
    work: Path


def _dscrl_job(j: "_DscrlJob"):
    # the truth function is a closure (not picklable): the spec is built in the worker
    spec = dscrl_lib.gate_spec(library.discover(j.short)[0], j.netlist)
    return j.full, None, j.corner, dscrl_lib.characterise(spec, CORNERS[j.corner][0], j.work,
                                                          name=f"{j.full}_dscrl_{j.corner}")


def _retryable(exc: Exception) -> bool:
    return bool(re.search(r"timed out|exited with code -\d+", str(exc)))


def dscrl_cells(pattern: str | None = None):
    return [c for c in library.discover(pattern) if c.name.startswith("dscrl")]


def run(build: Path, jobs: int, lib_dir: Path | None = None, pattern: str | None = None) -> int:
    tech = load()
    t0 = time.monotonic()
    committed = lib_dir is None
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
    dmeta = {}
    for c in dscrl_cells(pattern):
        cv = library.draw(c, tech)
        netlist = extract_rc(c, build)
        dscrl_lib.gate_spec(c, netlist)          # ports and logic checked before any run
        dmeta[c.full_name] = {"name": c.full_name, "area": round(cv.width * tech.row_h, 4),
                              "ports": library.pin_order(c), "pins": dict(c.spec.get("pins") or {}),
                              "functions": dict(c.spec.get("logic") or {}), "per_corner": {}}
        for corner in CORNERS:
            jobs_list.append(_DscrlJob(c.name, netlist, c.full_name, corner, build / "char" / c.full_name))
    failed = []

    def _store(full, arc, corner, tab):
        if full in dmeta:
            dmeta[full]["per_corner"][corner] = tab
        else:
            meta[full]["per_corner"][corner].append((arc, tab))

    with cf.ProcessPoolExecutor(max_workers=max(1, jobs), initializer=_one_thread) as pool:
        # DSCRL runs are the longest: submitted first so they do not finish last on their own
        futs = {pool.submit(_dscrl_job if isinstance(j, _DscrlJob) else _job, j): j
                for j in sorted(jobs_list, key=lambda j: not isinstance(j, _DscrlJob))}
        retried = set()
        pending = set(futs)
        while pending:
            done, pending = cf.wait(pending, return_when=cf.FIRST_COMPLETED)
            for fut in done:
                j = futs[fut]
                try:
                    full, arc, corner, tab = fut.result()
                except CellAuditError as exc:
                    # a run that timed out on a loaded machine, or was killed from outside
                    # (signal), is tried once more
                    if _retryable(exc) and id(j) not in retried:
                        retried.add(id(j))
                        print(f"warning: liberty: {exc}; running it again", file=sys.stderr)
                        nf = pool.submit(_dscrl_job if isinstance(j, _DscrlJob) else _job, j)
                        futs[nf] = j
                        pending.add(nf)
                        continue
                    print(f"error: liberty: {exc}", file=sys.stderr)
                    failed.append(j.full if isinstance(j, _DscrlJob) else j[1])
                    continue
                _store(full, arc, corner, tab)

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
        dscrl_out = []
        for full, m in dmeta.items():
            tab = m["per_corner"][corner]
            c = {k: v for k, v in m.items() if k != "per_corner"}
            c["tables"], c["capacitance"] = tab.tables, tab.capacitance
            dscrl_out.append(c)
        path = lib_dir / f"{lib_name}__{corner}.lib"
        path.write_text(liberty.library(f"{lib_name}__{corner}", cond, cells_out, SLEWS_NS, LOADS_PF,
                                        dscrl=dscrl_out, dscrl_slews=(dscrl_lib.pcl_slew_ns(),),
                                        dscrl_loads=dscrl_lib.LOADS_PF))
        print(f"liberty: {path.relative_to(ROOT) if path.is_relative_to(ROOT) else path}: "
              f"{len(cells_out)} static + {len(dscrl_out)} DSCRL cells")
    if committed and pattern is None:
        _write_cost(len(jobs_list), jobs, time.monotonic() - t0)
    return 0


COST_REPORT = ROOT / "reports" / "liberty_run.txt"


def _write_cost(n_runs: int, jobs: int, wall: float) -> None:
    """One line for the datasheet: what the run that wrote lib/*.lib cost (make liberty)."""
    ru = resource.getrusage(resource.RUSAGE_CHILDREN)
    cores = len(os.sched_getaffinity(0))
    COST_REPORT.write_text(
        f"cellaudit liberty: {n_runs} ngspice runs (static arcs and DSCRL cells, 3 corners), "
        f"--jobs {jobs} on {cores} cores, wall time {wall:.0f} s, CPU time "
        f"{ru.ru_utime + ru.ru_stime:.0f} s, load average at the end {os.getloadavg()[0]:.1f}\n")
