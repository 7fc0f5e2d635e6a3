"""`cellaudit place`: run the width-ranked placement search (layout/generate.py, counted in tries,
never timed) for every cell with transistors and write what it chooses to
cells/<name>/placement.yaml (layout/placement_file.py), which `cellaudit build` then draws as is.

--check writes nothing: it runs the search again and lists every cell whose committed placement
is not the one the search finds (narrower, wider, or the same width in another order, profile or
count of attempts); exit 1 when there is one."""
from __future__ import annotations

import os
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import yaml

from . import library
from .errors import CellAuditError
from .layout import placement_file
from .layout.prims import Rules
from .tech import load


def searched(cell: library.CellSpec) -> dict:
    """Worker: {'text': placement.yaml text} of the search's choice, or {'error': line}."""
    try:
        tech = load()
        res = library.generate_cell(cell, tech, search=True)
        if res.placement is None:
            return {"none": True}
        return {"text": placement_file.dump(res.placement, res.sites, res.profile, res.escape_margin,
                                            res.attempts, Rules(tech).site)}
    except CellAuditError as exc:
        return {"error": str(exc)}


def differences(cell: library.CellSpec, found_text: str) -> str | None:
    """One line naming how the committed placement.yaml differs from the search's, or None."""
    found = yaml.safe_load(found_text)
    if not cell.placement_path.is_file():
        return f"{cell.placement_path}: missing (the search finds {found['sites']} sites)"
    have = placement_file.read(cell.placement_path)
    keys = placement_file.same(have, found)
    if not keys:
        return None
    if have["sites"] != found["sites"]:
        side = "narrower" if found["sites"] < have["sites"] else "wider"
        return (f"{cell.placement_path}: the search finds {found['sites']} sites ({side}), the committed "
                f"placement holds {have['sites']}")
    return f"{cell.placement_path}: the search finds another placement of {found['sites']} sites (differs in {', '.join(keys)})"


def run(pattern: str | None = None, jobs: int | None = None, check: bool = False,
        cells_dir: Path | None = None) -> int:
    cells = library.discover(pattern, cells_dir)
    if not cells:
        raise CellAuditError(f"{cells_dir or library.CELLS_DIR}: no cell matches '{pattern or '*'}'")
    jobs = max(1, jobs or os.cpu_count() or 1)
    with ProcessPoolExecutor(max_workers=min(jobs, len(cells))) as pool:
        results = list(pool.map(searched, cells))
    bad = 0
    for cell, res in zip(cells, results):
        if "error" in res:
            print(f"cellaudit place: error: {res['error']}", file=sys.stderr)
            bad += 1
            continue
        if "none" in res:       # no transistors: nothing to place
            if cell.placement_path.is_file():
                print(f"cellaudit place: {cell.placement_path}: the cell has no placement to keep",
                      file=sys.stderr)
                bad += 1
            continue
        if check:
            diff = differences(cell, res["text"])
            if diff:
                print(f"cellaudit place: {diff}", file=sys.stderr)
                bad += 1
            continue
        tmp = cell.placement_path.with_suffix(".yaml.tmp")
        tmp.write_text(res["text"])
        os.replace(tmp, cell.placement_path)
    placed = sum("text" in r for r in results)
    verb = "checked" if check else "written"
    print(f"place: {placed} placements {verb}, {sum('none' in r for r in results)} cells without "
          f"transistors, {bad} {'differ or fail' if check else 'failed'}")
    return 1 if bad else 0


def add_arguments(ap) -> None:
    ap.add_argument("--cells", default=None, help="glob over cell folder names (default: every cell)")
    ap.add_argument("--jobs", type=int, default=None, help="cells searched in parallel (default: every core)")
    ap.add_argument("--check", action="store_true",
                    help="write nothing; exit 1 if a committed placement is not the one the search finds")
