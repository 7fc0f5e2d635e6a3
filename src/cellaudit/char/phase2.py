"""`make phase2`: every DSCRL cell, RC-extracted, at the typical operating point of
tech/sky130/operating_points.yaml (VDL, VDH, temperature), under
the 4-phase (period 8T) and the 6-phase (period 6T) power clock; Eq. (1) parameters from the
extracted netlist, its prediction against the simulated energy, and a least-squares fit.

    python -m cellaudit.char.phase2 run    --build build --out build/phase2 --jobs N
    python -m cellaudit.char.phase2 report --out build/phase2 --reports reports

`run` simulates and writes <out>/results.json (under build/, not committed); `report` writes
reports/phase2.md, phase2_*.csv, phase2_*.png and phase2_fit.json from it. `all` does both.
"""
from __future__ import annotations

import argparse
import json
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from .. import oppoints
from ..errors import CellAuditError
from . import clocks
from . import dscrl_bench as b
from . import phase2_fit as fm
from . import phase2_params as pp
from . import phase2_sim as ps

CL_ALL = list(b.CL_PAPER)                        # the paper's 20 CL values, pF (buffers)
CL_FEW = [0.01, 0.1, 0.3, 0.95]                  # the 12 non-buffer cells (0.1: the Liberty's load too)
# clock comparison, buffers: equal T (4 ns, 30 ns) and equal f (4.1667 MHz: T4 30 / T6 40 ns;
# 41.667 MHz: T4 3 / T6 4 ns); the other cells: equal T 4 ns and equal f 41.667 MHz only
COMPARE = {"4phase": [3e-9, 4e-9, 30e-9], "6phase": [4e-9, 30e-9, 40e-9]}
COMPARE_FEW = {"4phase": [3e-9, 4e-9], "6phase": [4e-9]}
# Eq. (1) fit grid (dscrl_buf, 4-phase): the compare runs (20 CL) plus these T at CL_FIT
FIT_T = [3e-9, 4e-9, 8e-9, 15e-9, 30e-9, 60e-9]
FIT_T_EXTRA = [8e-9, 15e-9, 60e-9]
CL_FIT = CL_ALL[::2]                              # 0.01, 0.1, 0.2 .. 0.9 pF
CL_SPLIT = 2                                      # 20-CL buffer sweeps split over 2 runs
HELD_OUT = [(0.12, 6e-9), (0.42, 12e-9), (0.77, 22e-9)]   # (CL pF, T s): not in the fit grid
FUNC_RUNS = [("4phase", 4e-9), ("6phase", 4e-9), ("4phase", 3e-9)]   # T3: buffers only
FUNC_CL = 0.1
FIT_CELLS = ("dscrl_buf", "dscrl_buf_lvt")         # full CL sweeps
FIT_CELL = "dscrl_buf"                             # the Eq. (1) fit and held-out points
GROUP = 3                                        # non-buffer cells per task (a deck each)
HELD_OUT_TOL = 0.15                              # stated error of the fitted model, E_PCH+E_PCL


def dscrl_cells(pattern: str | None = None):
    from .. import library
    return [c for c in library.discover(pattern) if c.name.startswith("dscrl")]


def specs(build: Path) -> dict[str, b.GateSpec]:
    """GateSpecs on the RC-extracted netlists: the build's one extraction of each cell
    (liberty_run.extract_rc, the engine cache)."""
    from .liberty_run import extract_rc
    return {c.name: b.cell_spec(c, extract_rc(c, build)) for c in dscrl_cells()}


def run(build: Path, out: Path, jobs: int) -> dict:
    t0 = time.monotonic()
    out.mkdir(parents=True, exist_ok=True)
    sp = specs(build)
    names = sorted(sp)
    bufs = [n for n in names if n in FIT_CELLS]
    others = [n for n in names if n not in FIT_CELLS]
    tasks = []   # (kind, key, callable)
    for n in names:
        tasks.append(("params", n, lambda n=n: pp.extract(sp[n], out / "params" / n).as_dict()))
    for system, ts in COMPARE_FEW.items():
        for t in ts:
            for k in range(0, len(others), GROUP):
                grp = others[k:k + GROUP]
                tasks.append(("energy", (system, t, tuple(grp)), lambda g=grp, s=system, t=t:
                              ps.energy_sweep([sp[x] for x in g], out / "energy", s, t, CL_FEW,
                                              f"e_{s}_T{t * 1e9:g}_{g[0]}")))
    runs = [(n, s, t, CL_ALL[k::CL_SPLIT], k) for n in bufs for s, ts in COMPARE.items()
            for t in ts for k in range(CL_SPLIT)]
    runs += [(FIT_CELL, "4phase", t, CL_FIT, 0) for t in FIT_T_EXTRA]
    for n, s, t, cls, k in runs:
        tasks.append(("energy", (s, t, (n,), len(cls)), lambda n=n, s=s, t=t, cls=cls, k=k:
                      ps.energy_sweep([sp[n]], out / "energy", s, t, cls,
                                      f"e_{s}_T{t * 1e9:g}_{n}_{k}")))
    for n in [FIT_CELL]:
        for cl, t in HELD_OUT:
            tasks.append(("heldout", (n, cl, t), lambda n=n, cl=cl, t=t:
                          ps.energy_sweep([sp[n]], out / "heldout", "4phase", t, [cl],
                                          f"h_{n}_T{t * 1e9:g}_CL{cl:g}")))
    for n in names:
        for s, t in FUNC_RUNS:
            if t == 3e-9 and n not in FIT_CELLS:
                continue
            tasks.append(("func", (n, s, t), lambda n=n, s=s, t=t:
                          b.function_test(sp[n], out / "func", oppoints.dscrl_point(t=t, system=s),
                                          FUNC_CL, name=f"f_{n}_{s}_T{t * 1e9:g}")))
    # longest first (buffer decks with 20 CL, then function tests of 3-input cells)
    def weight(task):
        kind, key, _ = task
        if kind == "energy":
            return len(key[2]) * (key[3] if len(key) > 3 else len(CL_FEW)) * 3
        if kind == "func":
            return 30 if "mux2" in key[0] or "maj3" in key[0] else 8
        return 10
    tasks.sort(key=weight, reverse=True)
    results = {"params": {}, "energy": [], "func": [], "errors": []}

    def go(task):
        kind, key, fn = task
        t_ = time.monotonic()
        try:
            return kind, key, fn(), time.monotonic() - t_
        except CellAuditError as exc:
            return kind, key, exc, time.monotonic() - t_
    busy = {}
    with ThreadPoolExecutor(max(1, jobs)) as ex:
        for kind, key, val, secs in ex.map(go, tasks):
            if isinstance(val, Exception):
                results["errors"].append(f"{kind} {key}: {val}")
                print(f"phase2: ERROR {kind} {key}: {val}", file=sys.stderr)
                continue
            busy[kind] = busy.get(kind, 0.0) + secs
            if kind == "params":
                results["params"][key] = val
            elif kind in ("energy", "heldout"):
                pts, secs_run = val
                results[kind] = results.get(kind, []) + [p.__dict__ | {"name": _short(p.cell, sp)}
                                                         for p in pts]
            else:
                fr = val
                hi = [c.value for c in fr.checks if c.expect]
                lo = [c.value for c in fr.checks if not c.expect]
                results["func"].append({"name": key[0], "cell": fr.cell, "system": key[1], "t": key[2],
                                        "passed": fr.passed, "checks": len(fr.checks),
                                        "failures": len(fr.failures()),
                                        "min_high_frac": min(hi) / fr.vdl, "max_low": max(lo),
                                        "seconds": fr.seconds})
    results["cells"] = {n: sp[n].cell for n in names}
    results["wall_s"] = time.monotonic() - t0
    results["busy_s"] = busy
    results["jobs"] = jobs
    results["n_tasks"] = len(tasks)
    (out / "results.json").write_text(json.dumps(results, indent=1))
    print(f"phase2: {len(tasks)} runs, {results['wall_s']:.0f} s wall on {jobs} jobs, "
          f"{len(results['errors'])} errors")
    return results


def simulate_points(spec: b.GateSpec, points, work: Path, system: str = "4phase", jobs: int = 2):
    """Fresh E_PCH/E_PCL at (CL pF, T s) points, one ngspice run each, `jobs` in parallel."""
    def one(pt):
        cl, t = pt
        pts, _ = ps.energy_sweep([spec], work, system, t, [cl], f"h_{spec.cell}_T{t * 1e9:g}_CL{cl:g}")
        return pts[0]
    with ThreadPoolExecutor(max(1, jobs)) as ex:
        return list(ex.map(one, points))


def _short(cell: str, sp) -> str:
    for n, s in sp.items():
        if s.cell == cell:
            return n
    return cell


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="cellaudit.char.phase2")
    ap.add_argument("cmd", choices=("run", "report", "all"))
    ap.add_argument("--build", default="build", type=Path)
    ap.add_argument("--out", default="build/phase2", type=Path)
    ap.add_argument("--reports", default="reports", type=Path)
    ap.add_argument("--jobs", default=min(os.cpu_count() or 1, 6), type=int)
    a = ap.parse_args(argv)
    try:
        if a.cmd in ("run", "all"):
            res = run(a.build, a.out, a.jobs)
            if res["errors"]:
                return 1
        if a.cmd in ("report", "all"):
            from . import phase2_report
            phase2_report.write(a.out, a.reports)
    except CellAuditError as exc:
        print(f"phase2: {exc}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
