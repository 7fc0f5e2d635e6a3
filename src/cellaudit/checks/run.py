"""Run the audit: load, run the six checks, write DIR/<check>.json, .lyrdb and summary.json."""
from __future__ import annotations

import multiprocessing
import os
import sys
import time
from pathlib import Path

from .. import tech as techmod
from ..errors import CellAuditError
from . import CHECKS, library
from .common import Ctx
from .report import write_atomic_json

OUTPUT_SUFFIXES = (".json", ".lyrdb")


def _progress(enabled: bool, i: int, n: int, label: str):
    if not enabled:
        return
    width = 24
    done = int(width * i / n)
    sys.stderr.write(f"\r[{'#' * done}{'.' * (width - done)}] {i}/{n} {label:<12}")
    if i == n:
        sys.stderr.write("\n")
    sys.stderr.flush()


# Two groups of about equal cost on sky130_fd_sc_hd (abutment ~ all the others together)
GROUPS = (("abutment",), ("pin_access", "grid", "wells", "lef_vs_gds", "pclk_rails"))


def _cores() -> int:
    try:
        return len(os.sched_getaffinity(0))
    except AttributeError:
        return os.cpu_count() or 1


def _run_group(ctx, names, conn):
    try:
        res = {}
        for name in names:
            t = time.perf_counter()
            res[name] = (CHECKS[name].run(ctx), round(time.perf_counter() - t, 3))
        conn.send(("ok", res))
    except BaseException as exc:  # reported by the parent
        conn.send(("error", f"{type(exc).__name__}: {exc}"))
    finally:
        conn.close()


def _run_checks(ctx, names, progress):
    """Run the checks; on 2+ cores in two forked workers (the library is shared copy-on-write)."""
    reports, times = {}, {}
    groups = [[n for n in g if n in names] for g in GROUPS]
    groups = [g for g in groups if g] + [[n for n in names if not any(n in g for g in GROUPS)]]
    groups = [g for g in groups if g]
    if _cores() < 2 or len(groups) < 2 or os.environ.get("CELLAUDIT_SERIAL"):
        for i, name in enumerate(names):
            _progress(progress, i, len(names), name)
            t = time.perf_counter()
            reports[name] = CHECKS[name].run(ctx)
            times[name] = round(time.perf_counter() - t, 3)
        return reports, times
    mp = multiprocessing.get_context("fork")
    procs = []
    for g in groups:
        parent, child = mp.Pipe(duplex=False)
        pr = mp.Process(target=_run_group, args=(ctx, g, child), daemon=True)
        pr.start()
        child.close()
        procs.append((pr, parent, g))
    done = 0
    _progress(progress, 0, len(names), "running")
    for pr, conn, g in procs:
        try:
            status, res = conn.recv()
        except EOFError:
            status, res = "error", f"worker for {', '.join(g)} died (exit {pr.exitcode})"
        pr.join()
        if status != "ok":
            for other, _, _ in procs:
                if other.is_alive():
                    other.kill()
            raise RuntimeError(f"audit check {', '.join(g)} failed: {res}")
        for name, (rep, sec) in res.items():
            reports[name], times[name] = rep, sec
            done += 1
            _progress(progress, done, len(names), name) if done < len(names) else None
    return {n: reports[n] for n in names}, times


def _clear(out: Path):
    """Remove earlier results so nothing stale can pass for this run's report."""
    for name in ["summary", *CHECKS]:
        for suf in OUTPUT_SUFFIXES:
            p = out / f"{name}{suf}"
            if p.exists():
                p.unlink()


def audit(lefs, gds, out, rules=None, site=None, cells=None, progress=None, checks=None) -> dict:
    """Returns the summary dict; raises CellAuditError on bad input (nothing left in `out`)."""
    t0 = time.perf_counter()
    out = Path(out)
    if progress is None:
        progress = sys.stderr.isatty() and not os.environ.get("CI")
    out.mkdir(parents=True, exist_ok=True)
    _clear(out)
    tech = techmod.load(str(rules) if rules else None)
    lib = library.load(tech, list(lefs), str(gds), site=site, cells=cells)
    t_load = time.perf_counter() - t0
    inputs = {"lef": [str(p) for p in lefs], "gds": str(gds), "rules": str(tech.rules_path),
              "site": lib.site, "cells": cells}
    ctx = Ctx(tech=tech, lib=lib, inputs=inputs)
    names = list(checks or CHECKS)
    reports, times = _run_checks(ctx, names, progress)
    _progress(progress, len(names), len(names), "done")
    # all checks ran: now write, summary last
    summary = {"complete": True, "inputs": inputs, "site": lib.site,
               "site_size": [lib.site_w / 1000, lib.site_h / 1000], "library_profile": lib.profile.get("library"),
               "cells": len(lib.cells), "skipped": lib.skipped, "checks": {}, "errors": 0, "warnings": 0}
    for name, rep in reports.items():
        rep.write_json(out / f"{name}.json")
        rep.write_lyrdb(out / f"{name}.lyrdb")
        cnt = rep.counts()
        summary["checks"][name] = {**cnt, "report": f"{name}.json", "markers": f"{name}.lyrdb",
                                   "seconds": times[name]}
        summary["errors"] += cnt["errors"]
        summary["warnings"] += cnt["warnings"]
    summary["failed_cells"] = sorted({c for rep in reports.values() for c, e in rep.cells.items()
                                      if e["status"] == "fail"})
    summary["exit_code"] = 1 if summary["errors"] else 0
    summary["seconds"] = {"load": round(t_load, 3), "total": round(time.perf_counter() - t0, 3)}
    write_atomic_json(out / "summary.json", summary)
    return summary
