"""The sign-off loop: per cell, Magic DRC(full) and the kit KLayout deck on the cell placed
between two tap cells, Magic extraction + netgen LVS of the lone cell against its hand-written
schematic, by position and name in the library's declared port order (library.pin_order), and
the function test of the RC-extracted netlist; then both DRCs on the abutment array of the whole
library. Cells run in a process pool. Results go to <build>/signoff/summary.json.

Sign-off fails closed: every cell of the library (cells/, or the folder given) must have its GDS,
every GDS its cell.yaml, and every step its result; a step that cannot run or gives no result (a
missing input, a tool failure, an empty count, a report without a final result, a deck ngspice
refuses, a test that did not finish) is an error naming the cell and the step, and the other
cells go on.
"""
from __future__ import annotations

import fnmatch
import json
import os
import time
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from .. import library
from .. import tech as techmod
from ..errors import CellAuditError
from ..tools import klayout, magic, netgen
from ..char import dscrl_rc, static_func
from . import arrays, extraction, kit_xor

ARRAY_TOP_SUFFIX = "__abutment_array"
TIMEOUTS = {"cell": 300.0, "array": 1800.0}


def _rel(path) -> str:
    try:
        return os.path.relpath(path)
    except ValueError:
        return str(path)


def find_cells(gds_dir: Path, pattern: str | None = None) -> list[Path]:
    """One-cell GDS files <lib>__<name>.gds; `pattern` (fnmatch) matches the cell or its <name>."""
    files = sorted(p for p in Path(gds_dir).glob("*.gds") if "__" in p.stem)
    if pattern:
        files = [p for p in files
                 if fnmatch.fnmatchcase(p.stem, pattern) or fnmatch.fnmatchcase(p.stem.split("__", 1)[1], pattern)]
    return files


def tap_gds_for(gds: Path) -> Path:
    return gds.parent / f"{arrays.lib_prefix(gds.stem)}__tap_1.gds"


def _step(entry: dict, cell: str, name: str, fn):
    """Run one step; any failure is recorded as '<cell>: <step>: <what>' and gives None."""
    t0 = time.monotonic()
    try:
        return fn()
    except CellAuditError as exc:
        msg = str(exc)
        entry["errors"].append(f"{cell}: {name}: {msg[len(cell) + 2:] if msg.startswith(cell + ': ') else msg}")
        return None
    except Exception as exc:  # a crash of our own code is a failure of the step, not a traceback
        entry["errors"].append(f"{cell}: {name}: crashed: {exc.__class__.__name__}: {exc}")
        return None
    finally:
        entry["times"][name] = round(time.monotonic() - t0, 2)


def signoff_cell(gds: str, out_dir: str, cell_folder: str, timeout: float = TIMEOUTS["cell"],
                 klayout_deck: bool = True, store: str | None = None) -> dict:
    """DRC (between taps), the one extraction (split pins, the RC netlist's capacitance per net
    against the plain netlist's: docs/spec.md 6.5), LVS and the RC function test of one cell,
    described by `cell_folder`/cell.yaml (its declared ports, schematic and function); never
    raises, records each failure instead. klayout_deck False: the KLayout deck runs later on the
    sheet of every cell (klayout_sheet). `store`: the folder holding the build's extractions
    (default `out_dir`), read back where made from the same inputs."""
    gds_p = Path(gds)
    cell = gds_p.stem
    work = Path(out_dir) / cell
    work.mkdir(parents=True, exist_ok=True)
    entry: dict = {"drc_magic": None, "drc_magic_boxes": None, "drc_klayout": None, "lvs": None,
                   "rc_function": None, "parasitics": None, "logs": _rel(work), "errors": [], "times": {}}
    spec = _step(entry, cell, "cell.yaml", lambda: _spec_of(cell_folder, cell))

    def compose():
        return arrays.between_taps(gds_p, tap_gds_for(gds_p), work / f"{cell}__taps.gds")
    taps = _step(entry, cell, "compose", compose)
    if taps:
        tpath, ttop = taps
        entry["taps_gds"], entry["taps_top"] = str(tpath), ttop
        r = _step(entry, cell, "drc_magic", lambda: magic.drc(tpath, ttop, work, timeout=timeout))
        if r:
            entry.update(drc_magic=r.count, drc_magic_boxes=r.boxes, drc_magic_rules=r.rules)
        if klayout_deck:
            k = _step(entry, cell, "drc_klayout", lambda: klayout.run_deck(tpath, ttop, work, timeout=timeout))
            if k:
                entry.update(drc_klayout=k.count, drc_klayout_rules=k.rules)
    if spec is None:
        entry["ok"] = False
        return entry

    order = library.pin_order(spec)

    def do_extract():
        # from the GDS alone: ports are the cell's pin shapes and labels (no schematic hints),
        # written in the declared order; one Magic run per cell and GDS (extraction.py)
        return extraction.of_gds(spec, gds_p, Path(store or out_dir) / extraction.STORE, timeout)
    ex = _step(entry, cell, "extract", do_extract)
    if ex:
        entry.update(extracted="magic" if ex.ran else "read back", devices=ex.devices,
                     rc_netlist=_rel(ex.rc_netlist or ex.lvs_netlist))
        entry["split_pins"] = extraction.split_pin_errors(ex, order)
        entry["errors"] += [f"{cell}: extract: {e}" for e in entry["split_pins"]]
        if ex.rc_netlist is not None:
            par = _step(entry, cell, "parasitics",
                        lambda: extraction.compare(ex.c_netlist, ex.rc_netlist, cell))
            if par:
                worst = largest_difference(par["nets"])
                entry["parasitics"] = {"nets": len(par["nets"]), "over": par["over"],
                                       "devices": par["devices"], "worst": [round(worst[0], 6), worst[1]]}
                entry["errors"] += [f"{cell}: parasitics: {x}" for x in par["over"] + par["devices"]]
        lv = _step(entry, cell, "lvs", lambda: netgen.lvs(ex.lvs_netlist, cell, spec.schematic, cell,
                                                          work, timeout=timeout, port_order=order))
    else:
        lv = None
    if lv:
        entry["lvs"] = lv.result
        if not lv.ok:
            entry["lvs_report"] = _rel(lv.report)
            entry["lvs_reason"] = lv.reason
            entry["errors"].append(f"{cell}: lvs: mismatch: {lv.reason} ({_rel(lv.report)})")
    if entry.get("rc_netlist"):
        # static cells: extracted-netlist function (tt, ss) against the Verilog model, or the
        # stated supply test for cells without logic; DSCRL cells: the 4-phase-clock function
        # test (dscrl_bench.function_test) at tt and ss, VDL 0.95 V, T 4 ns, stated swing
        dscrl = dscrl_rc.is_dscrl(spec)
        test = dscrl_rc.run_cell if dscrl else static_func.run_cell
        fr = _step(entry, cell, "rc_function",
                   lambda: test(spec, Path(entry["rc_netlist"]), work / ("rc_func" if dscrl else "func")))
        if fr:
            entry["rc_function"] = {r.corner: "pass" if r.ok else "fail" for r in fr}
            entry["rc_function_detail"] = {r.corner: r.detail for r in fr}
            if not all(r.ok for r in fr):
                entry["errors"].append(f"{cell}: rc_function: " + "; ".join(
                    f"{r.corner} {r.detail}" for r in fr if not r.ok))
    entry["ok"] = _entry_ok(entry, lvs=True)
    return entry


def largest_difference(nets: dict[str, tuple[float, float]]) -> tuple[float, str]:
    """(relative difference, net) of the net whose RC total differs most from its plain total
    ({net: (plain, rc)}, as extraction.compare gives them); (0.0, '-') for no net."""
    return max(((abs(g - w) / w, n) for n, (w, g) in nets.items() if w), default=(0.0, "-"))


def _spec_of(cell_folder: str, cell: str) -> library.CellSpec:
    spec = library.read_cell(cell_folder)
    if spec.full_name != cell:
        raise CellAuditError(f"{cell}: {Path(cell_folder) / 'cell.yaml'} describes {spec.full_name}")
    return spec


def signoff_array(gds_files: list[str], out_dir: str, timeout: float = TIMEOUTS["array"]) -> dict:
    work = Path(out_dir) / "array"
    work.mkdir(parents=True, exist_ok=True)
    entry: dict = {"drc_magic": None, "drc_magic_boxes": None, "drc_klayout": None,
                   "logs": _rel(work), "errors": [], "times": {}}
    paths = [Path(g) for g in gds_files]

    def compose():
        lib = arrays.lib_prefix(paths[0].stem)
        return arrays.abutment_array(paths, tap_gds_for(paths[0]), work / f"{lib}{ARRAY_TOP_SUFFIX}.gds",
                                     f"{lib}{ARRAY_TOP_SUFFIX}")
    info = _step(entry, "array", "compose", compose)
    if info:
        entry.update(top=info.top, rows=info.rows, placements=info.placements,
                     width=info.width, height=info.height)
        r = _step(entry, "array", "drc_magic", lambda: magic.drc(info.path, info.top, work, timeout=timeout))
        if r:
            entry.update(drc_magic=r.count, drc_magic_boxes=r.boxes, drc_magic_rules=r.rules)
        k = _step(entry, "array", "drc_klayout", lambda: klayout.run_deck(info.path, info.top, work, timeout=timeout))
        if k:
            entry.update(drc_klayout=k.count, drc_klayout_rules=k.rules)
    entry["ok"] = _entry_ok(entry, lvs=False)
    return entry


def klayout_sheet(results: dict, out_dir: Path, threads: int, timeout: float) -> dict:
    """The kit's KLayout deck once over every cell between its taps (arrays.sheet) instead of once
    a cell (the deck's start-up was 5-7 s of each cell's sign-off). Each marker goes to the cell
    it lies in: a unit's own top or the cell itself by name, a marker in the sheet's top by its
    position. Fills drc_klayout(_rules) of every entry; returns the sheet's own entry."""
    work = out_dir / "sheet"
    lib = techmod.load().template["library"]
    top = f"{lib}__taps_sheet"
    entry: dict = {"logs": _rel(work), "errors": [], "times": {}, "unattributed": 0}
    units = {e["taps_top"]: name for name, e in results.items() if e.get("taps_top")}
    if not units:
        entry["errors"].append(f"{top}: klayout: no cell placed between taps: nothing to check")
        return entry
    spans = _step(entry, top, "compose", lambda: arrays.sheet(
        [(results[n]["taps_gds"], t) for t, n in units.items()], work / f"{top}.gds", top))
    k = spans and _step(entry, top, "drc_klayout", lambda: klayout.run_deck(
        work / f"{top}.gds", top, work, threads=threads, timeout=timeout))
    if not k:
        if not entry["errors"]:
            entry["errors"].append(f"{top}: klayout: the sheet gave no report")
        for n in units.values():
            results[n]["errors"].append(f"{n}: drc_klayout: the sheet run failed: {'; '.join(entry['errors'])}")
        return entry
    for n in units.values():
        results[n].update(drc_klayout=0, drc_klayout_rules={})
    for cell, cat, box in klayout.items_by_cell(k.report):
        name = units.get(cell) or (cell if cell in results else None)
        if name is None and cell == top and box:
            yc = (box[1] + box[3]) / 2
            name = next((units[t] for t, (y0, y1) in spans.items() if y0 - 1e-3 <= yc <= y1 + 1e-3), None)
        if name is None:
            entry["unattributed"] += 1
            entry["errors"].append(f"{top}: klayout: {cat} marker in {cell or '?'} outside every cell")
            continue
        r = results[name]
        r["drc_klayout"] += 1
        r["drc_klayout_rules"][cat] = r["drc_klayout_rules"].get(cat, 0) + 1
    entry["report"] = _rel(k.report)
    return entry


def _entry_ok(e: dict, lvs: bool) -> bool:
    """Every step ran and passed: no error, both DRC counts 0; for a cell also LVS 'match', the
    parasitics compared where it has devices, and an RC function result at every corner it
    ran, each a pass."""
    ok = (not e["errors"] and e["drc_magic"] == 0 and e["drc_magic_boxes"] == 0
          and e["drc_klayout"] == 0)
    if lvs:
        ok = ok and e["lvs"] == "match" and bool(e.get("rc_function")) \
            and (e.get("parasitics") is not None or e.get("devices") is False) \
            and all(v == "pass" for v in e["rc_function"].values())
    return ok


def run_signoff(build_dir: Path | str, jobs: int = 1, cells: str | None = None,
                schematic_dir: Path | str | None = None, timeout: float | None = None) -> dict:
    """Sign off every cell of `schematic_dir` (a cells folder as cells/: <folder>/cell.yaml and
    its schematic; default the library's cells/) from <build>/gds/<lib>__<name>.gds, or those
    whose name, <name> or folder matches `cells`; returns and writes <build>/signoff/summary.json.
    A cell without its GDS and a GDS without its cell.yaml are failures."""
    build = Path(build_dir)
    gds_dir = build / "gds"
    if schematic_dir is not None and not any(Path(schematic_dir).glob("*/cell.yaml")):
        raise CellAuditError(f"{schematic_dir}: no cell folder (<folder>/cell.yaml) in it")
    specs = {c.full_name: c for c in library.discover(cells_dir=schematic_dir)
             if not cells or any(fnmatch.fnmatchcase(n, cells)
                                 for n in (c.full_name, c.full_name.split("__", 1)[1], c.name))}
    matched = {p.stem for p in find_cells(gds_dir, cells)}
    files = {p.stem: p for p in find_cells(gds_dir) if p.stem in matched or p.stem in specs}
    if not files:
        raise CellAuditError(f"{gds_dir}: no cell GDS matching {cells or '*'}")
    out_dir = build / "signoff"
    out_dir.mkdir(parents=True, exist_ok=True)
    t0 = time.monotonic()
    results: dict = {}
    with ProcessPoolExecutor(max_workers=max(1, jobs)) as pool:
        fut_array = pool.submit(signoff_array, [str(f) for f in files.values()], str(out_dir),
                                timeout or TIMEOUTS["array"])
        futs = {}
        for name in sorted(set(files) | set(specs)):
            if name not in files:
                results[name] = _failed(name, f"{name}: gds: {gds_dir / (name + '.gds')} missing "
                                        f"(run `make cells`)")
            elif name not in specs:
                results[name] = _failed(name, f"{name}: cell.yaml: no cell folder in "
                                        f"{schematic_dir or library.CELLS_DIR} describes it")
            else:
                futs[name] = pool.submit(signoff_cell, str(files[name]), str(out_dir),
                                         str(specs[name].folder), timeout or TIMEOUTS["cell"], False,
                                         str(build))
        for name, fut in futs.items():
            results[name] = _collect(fut, name)
        sheet = klayout_sheet(results, out_dir, max(1, jobs), timeout or TIMEOUTS["array"])
        for e in results.values():
            if "drc_magic" in e and e.get("times") is not None:
                e["ok"] = _entry_ok(e, lvs=True)
        array = _collect(fut_array, "array")
    xor = _kit_xor(list(files.values()), out_dir)
    results = dict(sorted(results.items()))
    summary = {"cells": results, "array": array, "kit_xor": xor, "klayout_sheet": sheet,
               "ok": (all(e["ok"] for e in results.values()) and array["ok"] and xor["ok"]
                      and not sheet["errors"]),
               "seconds": round(time.monotonic() - t0, 1), "jobs": jobs}
    (out_dir / "summary.json").write_text(json.dumps(summary, indent=2, sort_keys=False) + "\n")
    return summary


def _kit_xor(files: list[Path], out_dir: Path) -> dict:
    """No cell of ours may equal a sky130_fd_sc_hd cell of the same width (diff/poly/li1/met1):
    every cell signed off, those at stage signoff too (the library GDS holds the shipped ones)."""
    import gdstk
    every = gdstk.Library(unit=1e-6, precision=1e-9)
    try:
        for f in files:
            for c in gdstk.read_gds(str(f)).cells:
                every.add(c)
        every.write_gds(str(out_dir / "signed_off_cells.gds"))
        doc = kit_xor.compare(out_dir / "signed_off_cells.gds", out_dir / "kit_xor.json")
    except CellAuditError as exc:
        return {"ok": False, "errors": [str(exc)]}
    smallest = min((c for c in doc["cells"].values() if c["min_xor_area_um2"] is not None),
                   key=lambda c: c["min_xor_area_um2"], default=None)
    return {"ok": not doc["any_equal"], "equal": [n for n, c in doc["cells"].items() if c["equal"]],
            "smallest_xor_um2": smallest and smallest["min_xor_area_um2"],
            "smallest_pair": smallest and smallest["closest"], "report": _rel(out_dir / "kit_xor.json")}


def _failed(name: str, error: str) -> dict:
    return {"drc_magic": None, "drc_magic_boxes": None, "drc_klayout": None, "lvs": None,
            "rc_function": None, "parasitics": None, "errors": [error], "ok": False}


def _collect(fut, name: str) -> dict:
    try:
        return fut.result()
    except Exception as exc:  # a worker that died: record it, keep the others
        return _failed(name, f"{name}: signoff worker failed: {exc.__class__.__name__}: {exc}")
