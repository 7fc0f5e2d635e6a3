"""Run the audit: check the inputs and the report directory, read the views, run the checks,
write DIR/<check>.json and .lyrdb (each to a temporary file, then renamed) and summary.json last.

Processes (on 2+ cores): odb is started on the LEF first; a views worker is forked that reads the
Liberty corners and runs the liberty check, while the main process reads the Verilog, the CDL and
the GDS. Then geometry workers are forked on the library (shared copy-on-write; one on two cores,
two on three or more), and the geometry checks, as a list of tasks (abutment in groups of layers,
the per-cell checks in slices of the cells), are taken one at a time from a shared counter by them
and the main process, so no core waits while work is left. The main process then runs views on what
was read (docs/audit.md, "Run time and memory")."""
from __future__ import annotations

import contextlib
import dataclasses
import gc
import multiprocessing
import os
import re
import sys
import time
import traceback
from pathlib import Path

from .. import tech as techmod
from ..errors import CellAuditError
from . import NAMES, lefread
# the check modules (KLayout, numpy) are imported once odb is reading the LEF

OUTPUT_SUFFIXES = (".json", ".lyrdb")
# abutment looks at every pair of cells at once, layer by layer: a task per group of layers
BY_LAYER = ("abutment",)
# per-cell checks, the costliest first (their slices are handed out in this order, so the last
# ones taken are small)
PER_CELL = ("pin_access", "lef_vs_gds", "grid", "gds_pins", "wells", "pclk_rails")
SLICES = 16                        # slices of the cells per per-cell check


# Set by a process that exits right after the run (python -m cellaudit.checks.cli_audit ends with
# os._exit): the run's library and reports are kept here instead of being freed one object at a
# time when it returns (hd x 10: 0.8 s to free, then as long again at interpreter exit).
KEEP: list | None = None


class InternalError(Exception):
    """A failure of the audit itself (not of its input): exit 3. `detail` is the traceback."""

    def __init__(self, msg: str, detail: str = ""):
        super().__init__(msg)
        self.detail = detail


def _progress(enabled: bool, i: int, n: int, label: str):
    if not enabled:
        return
    width = 24
    done = int(width * i / max(n, 1))
    sys.stderr.write(f"\r[{'#' * done}{'.' * (width - done)}] {i}/{n} {label:<12}")
    if i == n:
        sys.stderr.write("\n")
    sys.stderr.flush()


def _cores() -> int:
    try:
        return len(os.sched_getaffinity(0))
    except AttributeError:
        return os.cpu_count() or 1


def prepare_out(out) -> Path:
    """The report directory, checked before any work: not a file, writable (also by its mode bits:
    a directory marked read-only is not written into, even by root), created if missing."""
    out = Path(out)
    if out.exists() and not out.is_dir():
        raise CellAuditError(f"{out}: --out is a file, not a directory")
    if not out.exists():
        parent = out.parent if str(out.parent) else Path(".")
        anc = parent
        while not anc.exists():
            anc = anc.parent
        if not anc.is_dir():
            raise CellAuditError(f"{out}: --out cannot be created ({anc} is a file)")
        try:
            out.mkdir(parents=True, exist_ok=True)
        except OSError as exc:
            raise CellAuditError(f"{out}: --out cannot be created ({exc.strerror})") from None
    if not (out.stat().st_mode & 0o222) or not os.access(out, os.W_OK | os.X_OK):
        raise CellAuditError(f"{out}: --out is read-only")
    probe = out / f".cellaudit_probe.{os.getpid()}"
    try:
        probe.write_text("")
        probe.unlink()
    except OSError as exc:
        raise CellAuditError(f"{out}: --out is not writable ({exc.strerror})") from None
    return out


def _clear(out: Path):
    """Remove earlier results (and temporary files of a killed run) so nothing stale can pass
    for this run's report; summary.json first."""
    for name in ["summary", *NAMES]:
        for suf in OUTPUT_SUFFIXES:
            p = out / f"{name}{suf}"
            if p.exists():
                p.unlink()
    for p in out.glob(".*.tmp"):
        p.unlink()


def _check_files(lefs, gds, libs, verilogs, cdls):
    if not lefs:
        raise CellAuditError("no --lef given")
    for what, paths in (("LEF", lefs), ("GDS", [gds]), ("Liberty", libs), ("Verilog", verilogs), ("CDL", cdls)):
        for p in paths:
            if not os.path.exists(p):
                raise CellAuditError(f"{p}: {what} file not found")
            if not os.path.isfile(p):
                raise CellAuditError(f"{p}: {what} is not a file")
            if not os.access(p, os.R_OK):
                raise CellAuditError(f"{p}: {what} file not readable")


def select_checks(checks=None, skip=None, have_lib=False) -> tuple[list, dict]:
    """Names of the checks to run (in report order) and {check: why not run}."""
    def split(s):
        if isinstance(s, (list, tuple)):
            return list(s)
        return [w for w in re.split(r"[,\s]+", s or "") if w]
    want = split(checks) or list(NAMES)
    drop = split(skip)
    for w in want + drop:
        if w not in NAMES:
            raise CellAuditError(f"unknown check '{w}' (checks: {', '.join(NAMES)})")
    not_run = {n: "skipped (--skip)" for n in drop}
    names = [n for n in NAMES if n in want and n not in drop]
    if "liberty" in names and not have_lib:
        names.remove("liberty")
        not_run["liberty"] = "no --lib given"
    return names, not_run


# --- forked workers -----------------------------------------------------------------------------

def _child(conn, fn, *args):
    try:
        conn.send(("ok", fn(*args)))
    except CellAuditError as exc:
        conn.send(("bad", str(exc)))
    except BaseException as exc:  # reported by the parent as an internal error
        msg = str(exc) if isinstance(exc, CheckFailed) else f"{type(exc).__name__}: {exc}"
        conn.send(("internal", msg, traceback.format_exc()))
    finally:
        conn.close()


class _Job:
    """fn(*args) in a forked process (or inline on one core / CELLAUDIT_SERIAL)."""

    def __init__(self, label, fn, *args, fork=True):
        self.label, self.proc, self.conn, self.result = label, None, None, None
        if not fork:
            self.result = _capture(fn, *args)
            return
        mp = multiprocessing.get_context("fork")
        parent, child = mp.Pipe(duplex=False)
        self.proc = mp.Process(target=_child, args=(child, fn, *args), daemon=True)
        self.proc.start()
        child.close()
        self.conn = parent

    def get(self):
        if self.result is None:
            try:
                self.result = self.conn.recv()
            except EOFError:
                self.result = ("internal", f"worker for {self.label} died (exit {self.proc.exitcode})", "")
            self.proc.join()
        status, *rest = self.result
        if status == "bad":
            raise CellAuditError(rest[0])
        if status == "internal":
            raise InternalError(rest[0], rest[1] if len(rest) > 1 else "")
        return rest[0]

    def kill(self):
        if self.proc is not None and self.proc.is_alive():
            self.proc.kill()
            self.proc.join()


def _capture(fn, *args):
    try:
        return ("ok", fn(*args))
    except CellAuditError as exc:
        return ("bad", str(exc))
    except Exception as exc:
        msg = str(exc) if isinstance(exc, CheckFailed) else f"{type(exc).__name__}: {exc}"
        return ("internal", msg, traceback.format_exc())


def _views_worker(libs, pats, run_liberty):
    """Parse the Liberty corners; run the liberty check. Returns (what views needs of each corner,
    liberty report, seconds)."""
    from . import liberty as liberty_check
    from . import viewread
    from . import views as views_check
    t0 = time.perf_counter()
    parsed = [viewread.read_liberty(p) for p in libs]
    data = [views_check.compact_liberty(lb) for lb in parsed]
    t1 = time.perf_counter()
    rep = liberty_check.run_views(parsed, {}, pats) if run_liberty else None
    return data, rep, {"read": round(t1 - t0, 3), "liberty": round(time.perf_counter() - t1, 3)}


def _read_netlists(verilogs, cdls) -> dict:
    """Ports of the Verilog modules and CDL subcircuits (the main process reads them while the
    views worker reads the Liberty corners and odb the LEF)."""
    from . import viewread
    data = {}
    if verilogs:
        data["verilog"] = {}
        for p in verilogs:
            data["verilog"].update(viewread.read_verilog(p))
    if cdls:
        data["cdl"] = {}
        for p in cdls:
            data["cdl"].update(viewread.read_cdl(p))
    return data


class CheckFailed(Exception):
    """A check raised (a bug of the audit): names the check."""


def _run_check(name, ctx, **kw):
    from . import CTX_CHECKS
    try:
        return CTX_CHECKS[name].run(ctx, **kw)
    except CellAuditError:
        raise
    except Exception as exc:
        raise CheckFailed(f"check {name}: {type(exc).__name__}: {exc}") from exc


def _tasks(names, lib) -> list:
    """The geometry checks as tasks (check, slice of the cells or None for all, layers or None):
    abutment in groups of layers first, then the per-cell checks in slices of the cells,
    costliest first."""
    from .abutment import LAYER_RULES, TASK_GROUPS
    groups = list(TASK_GROUPS) + [(lay,) for lay in LAYER_RULES if not any(lay in g for g in TASK_GROUPS)]
    tasks = [(n, None, g) for n in BY_LAYER if n in names for g in groups]
    cells = list(lib.cells)
    k = max(1, min(SLICES, len(cells)))
    bounds = [len(cells) * i // k for i in range(k + 1)]
    return tasks + [(n, cells[bounds[i]:bounds[i + 1]], None) for n in PER_CELL if n in names
                    for i in range(k) if bounds[i] < bounds[i + 1]]


def _geometry(ctx, tasks, counter):
    """Take tasks (by index, from the shared counter) until none is left. Returns
    [(task index, report, s)]."""
    parts = []
    while True:
        with counter.get_lock():
            i = counter.value
            counter.value = i + 1
        if i >= len(tasks):
            return parts
        name, cells, layers = tasks[i]
        t = time.perf_counter()
        if layers is not None:
            rep = _run_check(name, ctx, layers=list(layers))
        else:
            sub = dataclasses.replace(ctx.lib, cells={c: ctx.lib.cells[c] for c in cells})
            part = dataclasses.replace(ctx, lib=sub)
            rep = _run_check(name, part)
        parts.append((i, rep, time.perf_counter() - t))


def _merge(tasks, parts) -> dict:
    """{check: (report, s)}: the tasks' reports joined in task order (cells in the library's order,
    each cell's findings in task order), seconds summed."""
    out = {}
    for i, rep, sec in sorted(parts, key=lambda p: p[0]):
        name = tasks[i][0]
        if name not in out:
            out[name] = [rep, sec]
            continue
        into = out[name][0].cells
        for cell, e in rep.cells.items():
            if cell not in into:
                into[cell] = e
                continue
            into[cell]["findings"] += e["findings"]
            if e["status"] == "fail":
                into[cell]["status"] = "fail"
        out[name][1] += sec
    return {n: (rep, round(sec, 3)) for n, (rep, sec) in out.items()}


# --- the run -------------------------------------------------------------------------------------

@contextlib.contextmanager
def _no_gc():
    """The cyclic garbage collector off for the run: the audit allocates millions of objects that
    live until it ends (Liberty trees, regions, reports), and every full collection walks them all
    again (hd x 10: 10 s of 68 s CPU), in the forked workers also touching, and so copying, every
    page they share with the parent. Turned back on (if it was on) when the run ends."""
    was = gc.isenabled()
    gc.disable()
    try:
        yield
    finally:
        if was:
            gc.enable()


def audit(lefs, gds, out, rules=None, site=None, cells=None, libs=(), verilogs=(), cdls=(),
          checks=None, skip=None, progress=None) -> dict:
    """Returns the summary dict; raises CellAuditError on bad input, InternalError on a failure of
    the audit itself (in both cases no report of this run is left in `out`)."""
    with _no_gc():
        return _audit(lefs, gds, out, rules, site, cells, libs, verilogs, cdls, checks, skip, progress)


def _audit(lefs, gds, out, rules, site, cells, libs, verilogs, cdls, checks, skip, progress) -> dict:
    t0 = time.perf_counter()
    names, not_run = select_checks(checks, skip, have_lib=bool(libs))
    out = prepare_out(out)
    _clear(out)
    lefs, libs, verilogs, cdls = list(lefs), list(libs), list(verilogs), list(cdls)
    _check_files(lefs, gds, libs, verilogs, cdls)
    if progress is None:
        progress = sys.stderr.isatty() and not os.environ.get("CI")
    tech = techmod.load(str(rules) if rules else None)
    pats = [p for p in re.split(r"[,\s]+", cells) if p] if cells else None
    fork = _cores() >= 2 and not os.environ.get("CELLAUDIT_SERIAL")
    started = lefread.start_odb(lefs)          # odb reads the LEF while the rest is loaded
    jobs = []
    try:
        from . import library
        from . import views as views_check
        from .common import Ctx
        from .report import write_atomic_json
        views_job = None
        netlists = {}
        if "views" in names or "liberty" in names:
            views_job = _Job("views", _views_worker, libs, pats, "liberty" in names, fork=fork)
            jobs.append(views_job)
            t = time.perf_counter()
            netlists = _read_netlists(verilogs, cdls)
            t_netlists = time.perf_counter() - t
        lib = library.load(tech, lefs, str(gds), site=site, cells=cells, started=started)
        t_load = time.perf_counter() - t0
        inputs = {"lef": [str(p) for p in lefs], "gds": str(gds), "rules": str(tech.rules_path),
                  "site": lib.site, "cells": cells, "lib": [str(p) for p in libs],
                  "verilog": [str(p) for p in verilogs], "cdl": [str(p) for p in cdls]}
        ctx = Ctx(tech=tech, lib=lib, inputs=dict(inputs, cell_patterns=pats))
        tasks = _tasks(names, lib)
        counter = multiprocessing.get_context("fork").Value("i", 0)
        geo_jobs = []
        if fork:
            # the main process takes tasks too: one worker per further core, at most two
            geo_jobs = [_Job("checks", _geometry, ctx, tasks, counter) for _ in range(min(_cores(), 3) - 1)]
            jobs += geo_jobs
        mine = _Job("checks", _geometry, ctx, tasks, counter, fork=False)
        reports, times = {}, {}
        _progress(progress, 0, len(names), "running")
        results = [mine.get()]
        if views_job is not None:
            lib_data, lib_rep, vt = views_job.get()
            data = {"liberty": lib_data, **netlists}
            times["views_read"] = round(vt["read"] + t_netlists, 3)
            if lib_rep is not None:
                lib_rep.inputs = inputs
                reports["liberty"], times["liberty"] = lib_rep, vt["liberty"]
            if "views" in names:
                t = time.perf_counter()
                reports["views"] = views_check.run(ctx, data)
                reports["views"].inputs = inputs
                times["views"] = round(time.perf_counter() - t, 3)
        results += [j.get() for j in geo_jobs]
        for n, (rep, sec) in _merge(tasks, [p for parts in results for p in parts]).items():
            reports[n], times[n] = rep, sec
        _progress(progress, len(reports), len(names), "checks")
    except BaseException:
        for j in jobs:
            j.kill()
        lefread.stop_odb(started)
        raise
    _progress(progress, len(names), len(names), "done")
    for rep in reports.values():
        rep.inputs = inputs
    # every check ran: now write, summary last
    summary = {"complete": True, "inputs": inputs, "site": lib.site,
               "site_size": [lib.site_w / 1000, lib.site_h / 1000], "library_profile": lib.profile.get("library"),
               "cells": len(lib.cells), "skipped": lib.skipped, "not_run": not_run, "checks": {},
               "errors": 0, "warnings": 0}
    for name in names:
        rep = reports[name]
        try:
            rep.write_json(out / f"{name}.json")
            rep.write_lyrdb(out / f"{name}.lyrdb", lib.gds_tops, str(gds))
        except OSError as exc:
            _clear(out)      # no half set of reports
            raise InternalError(f"{out / name}.json/.lyrdb: cannot write ({exc.strerror or exc})") from None
        cnt = rep.counts()
        summary["checks"][name] = {**cnt, "report": f"{name}.json", "markers": f"{name}.lyrdb",
                                   "seconds": times.get(name)}
        summary["errors"] += cnt["errors"]
        summary["warnings"] += cnt["warnings"]
    summary["failed_cells"] = sorted({c for rep in reports.values() for c, e in rep.cells.items()
                                      if e["status"] == "fail"})
    summary["exit_code"] = 1 if summary["errors"] else 0
    summary["seconds"] = {"load": round(t_load, 3), "views_read": times.get("views_read"),
                          "total": round(time.perf_counter() - t0, 3)}
    try:
        write_atomic_json(out / "summary.json", summary)
    except OSError as exc:
        _clear(out)
        raise InternalError(f"{out / 'summary.json'}: cannot write ({exc.strerror or exc})") from None
    if KEEP is not None:
        KEEP.append((lib, ctx, reports))
    return summary
