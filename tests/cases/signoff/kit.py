"""Test inputs for the sign-off tests, made at run time in tmp dirs: small self-drawn GDS and
one-cell copies of kit cells read from $PDK_ROOT (never stored in the repo)."""
from __future__ import annotations

import os
import re
from pathlib import Path

import gdstk

from cellaudit import tech as techmod

KIT_LIB = "sky130_fd_sc_hd"


def kit_root() -> Path:
    return Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.ref" / KIT_LIB


_KIT = {}


def kit_lib() -> gdstk.Library:
    if "lib" not in _KIT:
        _KIT["lib"] = gdstk.read_gds(str(kit_root() / "gds" / f"{KIT_LIB}.gds"))
    return _KIT["lib"]


def kit_cell_gds(name: str, out_dir: Path, rename: str | None = None, drop=None) -> Path:
    """One-cell GDS of kit cell <lib>__<name> in out_dir (top cell renamed if asked). `drop` is a
    predicate on polygons to remove (a damaged copy)."""
    src = next(c for c in kit_lib().cells if c.name == f"{KIT_LIB}__{name}")
    cell = src.copy(rename or src.name, deep_copy=True)
    if drop is not None:
        bad = [p for p in cell.polygons if drop(cell, p)]
        assert bad, "damage predicate matched nothing"
        cell.remove(*bad)
    lib = gdstk.Library()
    lib.add(cell, *src.dependencies(True))
    out_dir.mkdir(parents=True, exist_ok=True)
    path = out_dir / f"{cell.name}.gds"
    lib.write_gds(str(path))
    return path


def kit_schematic(name: str, out: Path, rename: str | None = None) -> Path:
    text = (kit_root() / "spice" / f"{KIT_LIB}.spice").read_text()
    m = re.search(rf"^\.subckt {KIT_LIB}__{name} .*?^\.ends", text, re.M | re.S)
    body = m.group(0)
    if rename:
        body = body.replace(f"{KIT_LIB}__{name}", rename, 1)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(body + "\n")
    return out


def gate_contact(cell: gdstk.Cell, poly) -> bool:
    """A licon1 that lands on poly (the gate contact of the input node)."""
    t = techmod.load()
    if (poly.layer, poly.datatype) != t.layer("licon1"):
        return False
    (x0, y0), (x1, y1) = poly.bounding_box()
    cx, cy = (x0 + x1) / 2, (y0 + y1) / 2
    player = t.layer("poly")
    return any(gdstk.inside([(cx, cy)], p)[0] for p in cell.polygons
               if (p.layer, p.datatype) == player)


def li1_pair(path: Path, top: str, gap: float) -> Path:
    """Two li1 bars of width 2*li.1 and area above li.6, `gap` apart, as one-cell GDS."""
    t = techmod.load()
    layer, dtype = t.layer("li1")
    w = t.snap_up(2 * t.rule("li.1"))
    length = t.snap_up(max(4 * w, 2 * t.rule("li.6") / w))
    cell = gdstk.Cell(top)
    cell.add(gdstk.rectangle((0, 0), (w, length), layer=layer, datatype=dtype))
    cell.add(gdstk.rectangle((w + gap, 0), (2 * w + gap, length), layer=layer, datatype=dtype))
    lib = gdstk.Library()
    lib.add(cell)
    path.parent.mkdir(parents=True, exist_ok=True)
    lib.write_gds(str(path))
    return path
