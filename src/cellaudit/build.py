"""`cellaudit build`: draw every cell, write build/gds/<cell>.gds (one cell a file), a merged
library GDS, and the committed views lib/<lib>.lef and lib/<lib>.v (the merged GDS and the views
hold the cells at stage library only). A cell that fails to generate is reported by name and the
others are still built.

Each cell is drawn from its committed placement (cells/<name>/placement.yaml, written by
`cellaudit place`); a cell without one is placed by the search. Cells are drawn in parallel (--jobs), and a cell whose inputs (schematic, cell.yaml, the
technology files and the generator's and views' source) are unchanged since the last build is
taken from build/cells_cache/ instead of being drawn again."""
from __future__ import annotations

import hashlib
import json
import os
import shutil
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import gdstk

from . import library
from .errors import CellAuditError
from .tech import ROOT, TECH_DIR, load
from .views import lef, verilog

SRC = Path(__file__).resolve().parent
# what a drawn cell and its views depend on besides its own folder
DEPENDS = [*sorted((SRC / "layout").glob("*.py")), SRC / "library.py", SRC / "tech.py",
           SRC / "views" / "lef.py", SRC / "views" / "antenna.py", SRC / "views" / "verilog.py",
           *sorted(TECH_DIR.glob("*.yaml"))]


def _inputs_digest() -> str:
    h = hashlib.sha256()
    for p in DEPENDS:
        if p.is_file():
            h.update(p.name.encode())
            h.update(p.read_bytes())
    return h.hexdigest()


def _cell_key(cell: library.CellSpec, common: str) -> str:
    h = hashlib.sha256(common.encode())
    for p in sorted(cell.folder.iterdir()):
        if p.is_file():
            h.update(p.name.encode())
            h.update(p.read_bytes())
    return h.hexdigest()[:24]


def _draw(cell: library.CellSpec, gds_path: str) -> dict:
    """Worker: draw one cell, write its GDS; its LEF macro and Verilog module as text."""
    try:
        tech = load()
        cv = library.draw(cell, tech)
        ports = library.pin_order(cell)
        cv.write_gds(gds_path)
        return {"lef": lef.macro_lef(cv, cell.kind, ports),
                "verilog": verilog.module(cell.full_name, ports, cell.spec),
                "searched": not cell.placement_path.is_file() and bool(cell.devices())}
    except CellAuditError as exc:
        return {"error": str(exc)}


def build(out: Path, pattern: str | None = None, lib_dir: Path | None = None,
          jobs: int | None = None) -> int:
    tech = load()
    lib_name = tech.template["library"]
    cells = library.discover(pattern)
    if not cells:
        raise CellAuditError(f"{library.CELLS_DIR.name}/: no cell matches '{pattern or '*'}'")
    for cell in cells:      # a garbled placement.yaml is bad input: refused before anything is written
        cell.placement()
    gds_dir = out / "gds"
    gds_dir.mkdir(parents=True, exist_ok=True)
    cache = out / "cells_cache"
    cache.mkdir(parents=True, exist_ok=True)
    lib_dir = lib_dir or ROOT / "lib"
    lib_dir.mkdir(parents=True, exist_ok=True)
    common = _inputs_digest()
    results, todo = {}, []
    for cell in cells:
        key = _cell_key(cell, common)
        hit = cache / f"{key}.json"
        if hit.is_file():   # the generator is deterministic: a failure is kept as well
            results[cell.name] = json.loads(hit.read_text())
            if "error" not in results[cell.name]:
                shutil.copyfile(cache / f"{key}.gds", gds_dir / f"{cell.full_name}.gds")
        else:
            todo.append((cell, key))
    jobs = max(1, jobs or os.cpu_count() or 1)
    with ProcessPoolExecutor(max_workers=min(jobs, max(1, len(todo)))) as pool:
        futs = {cell.name: (pool.submit(_draw, cell, str(gds_dir / f"{cell.full_name}.gds")), key)
                for cell, key in todo}
        for name, (fut, key) in futs.items():
            res = fut.result()
            results[name] = res
            if "error" not in res:
                full = next(c.full_name for c, _ in todo if c.name == name)
                shutil.copyfile(gds_dir / f"{full}.gds", cache / f"{key}.gds")
            # the GDS first, the record last: a record of a drawn cell always has its GDS
            tmp = cache / f".{key}.json.tmp"
            tmp.write_text(json.dumps(res))
            os.replace(tmp, cache / f"{key}.json")
    merged = gdstk.Library(unit=1e-6, precision=1e-9)
    macros, modules, failed = [], [], []
    for cell in cells:   # library order, whatever order the workers finished in
        res = results[cell.name]
        if "error" in res:
            print(f"cellaudit build: error: {res['error']}", file=sys.stderr)
            failed.append(cell.name)
            continue
        if not cell.shipped:     # stage signoff: its own GDS for sign-off, not in the views
            continue
        for c in gdstk.read_gds(str(gds_dir / f"{cell.full_name}.gds")).cells:
            merged.add(c)
        macros.append(res["lef"])
        modules.append(res["verilog"])
    merged.write_gds(str(gds_dir / f"{lib_name}.gds"))
    if pattern is None:  # only a full build rewrites the committed views
        (lib_dir / f"{lib_name}.lef").write_text(lef.library_lef(tech, macros))
        head = f"// {lib_name}: functional models, generated by `cellaudit build` from cells/*/\n"
        (lib_dir / f"{lib_name}.v").write_text(head + "\n".join(modules))
    n_ok = len(cells) - len(failed)
    searched = [c.name for c in cells if results[c.name].get("searched")]
    if searched:
        print(f"build: placed by the search (no placement.yaml; `make placements` keeps one): "
              f"{' '.join(searched)}")
    print(f"build: {n_ok} cells -> {gds_dir} ({len(todo)} drawn, {len(cells) - len(todo)} "
          f"unchanged), {len(failed)} failed; {len(macros)} in the library views "
          f"({n_ok - len(macros)} at stage signoff)")
    return 1 if failed else 0
