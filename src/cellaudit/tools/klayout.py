"""Thin wrapper around batch KLayout: the kit DRC deck and our own KLayout Python scripts.

run_deck() runs $PDK_ROOT/sky130A/libs.tech/klayout/drc/sky130A_mr.drc with feol, beol and
offgrid on (without feol/beol the deck checks nothing) and counts the items of its lyrdb report.
"""
from __future__ import annotations

import xml.etree.ElementTree as ET
from collections import Counter
from dataclasses import dataclass, field
from pathlib import Path
from typing import Mapping

from ..errors import CellAuditError
from .common import DEFAULT_TIMEOUT, pdk_file, require_file, run_tool

TOOL = "klayout"
DECK = "sky130A/libs.tech/klayout/drc/sky130A_mr.drc"


@dataclass
class KlayoutDrcResult:
    cell: str
    count: int                                            # items in the lyrdb
    rules: dict[str, int] = field(default_factory=dict)   # category -> items
    report: str = ""
    log: str = ""


def count_lyrdb(path: Path | str, top: str | None = None) -> tuple[int, dict[str, int]]:
    """Number of ./items/item in a KLayout report database, and per category. A report that does
    not show the deck ran (no rule categories, no items list, another top cell) raises
    ValueError: a clean cell's report still lists every rule of the deck and an empty items list."""
    root = ET.parse(path).getroot()
    if root.tag != "report-database" or root.find("./items") is None:
        raise ValueError("no items list: not a report of a finished deck")
    if root.find("./categories/category") is None:
        raise ValueError("no rule categories: the deck checked nothing")
    if top is not None and (root.findtext("top-cell") or "").strip() != top:
        raise ValueError(f"top cell {root.findtext('top-cell')!r}, not {top}")
    cats: Counter = Counter()
    n = 0
    for item in root.findall("./items/item"):
        n += 1
        cat = (item.findtext("category") or "?").strip().strip("'")
        cats[cat] += 1
    return n, dict(cats)


def run_deck(gds: Path | str, top: str, work_dir: Path | str, threads: int = 1,
             timeout: float = DEFAULT_TIMEOUT) -> KlayoutDrcResult:
    gds = require_file(gds, top, TOOL, "GDS").resolve()
    deck = pdk_file(DECK, top, TOOL)
    work_dir = Path(work_dir).resolve()
    work_dir.mkdir(parents=True, exist_ok=True)
    report = work_dir / f"{top}.lyrdb"
    if report.exists():
        report.unlink()
    log = work_dir / f"{top}.klayout.log"
    run_tool(TOOL, ["klayout", "-b", "-r", str(deck), "-rd", f"input={gds}", "-rd", f"top_cell={top}",
                    "-rd", f"report={report}", "-rd", "feol=1", "-rd", "beol=1", "-rd", "offgrid=1",
                    "-rd", f"thr={threads}"],
             cwd=work_dir, log_path=log, timeout=timeout, cell=top)
    if not report.exists():
        raise CellAuditError(f"{top}: {TOOL}: DRC deck wrote no report (log: {log})")
    try:
        n, cats = count_lyrdb(report, top)
    except ET.ParseError:
        raise CellAuditError(f"{top}: {TOOL}: report {report.name} is not valid XML (log: {log})") from None
    except ValueError as exc:
        raise CellAuditError(f"{top}: {TOOL}: report {report.name}: {exc} (log: {log})") from None
    return KlayoutDrcResult(top, n, cats, str(report), str(log))


def items_by_cell(path: Path | str) -> list[tuple[str, str, tuple[float, float, float, float] | None]]:
    """(cell, category, bbox of the marker in that cell's coordinates) of every lyrdb item."""
    import re
    root = ET.parse(path).getroot()
    out = []
    for item in root.findall("./items/item"):
        cell = (item.findtext("cell") or "").strip().strip("'")
        cat = (item.findtext("category") or "?").strip().strip("'")
        nums = [float(v) for v in re.findall(r"-?\d+(?:\.\d+)?(?:e-?\d+)?",
                                             " ".join(v.text or "" for v in item.iter("value")))]
        pts = list(zip(nums[0::2], nums[1::2]))
        box = (min(x for x, _ in pts), min(y for _, y in pts),
               max(x for x, _ in pts), max(y for _, y in pts)) if pts else None
        out.append((cell, cat, box))
    return out


def run_script(script: Path | str, work_dir: Path | str, log_name: str, cell: str = "-",
               variables: Mapping[str, str] | None = None, timeout: float = DEFAULT_TIMEOUT):
    """Run a KLayout Python/Ruby script in batch (`klayout -b -r script -rd k=v ...`)."""
    script = require_file(script, cell, TOOL, "script").resolve()
    argv = ["klayout", "-b", "-r", str(script)]
    for k, v in (variables or {}).items():
        argv += ["-rd", f"{k}={v}"]
    work_dir = Path(work_dir).resolve()
    return run_tool(TOOL, argv, cwd=work_dir, log_path=work_dir / log_name, timeout=timeout, cell=cell)
