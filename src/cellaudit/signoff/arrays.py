"""Test layouts for sign-off, composed with gdstk from one-cell GDS files.

- between_taps(): a cell placed between two tap cells (`<lib>__tap_1`), so n-well/substrate taps
  and LU.2/LU.3 tap reach are those of a real row.
- abutment_array(): the whole library in one GDS: a cell sequence in which every ordered pair of
  cells (a, b) sits side by side somewhere (an Eulerian circuit of the complete directed graph,
  self-pairs included) while n*n + 1 placements stay within max_placements; a larger library
  (ours: 97 cells) gets each cell beside itself and its neighbours in library order only
  (docs/spec.md 6.3, every ordered pair: not built). The sequence is cut into tap-bounded segments no wider than the tap pitch the template
  declares (and never more than twice the LU.2/LU.3 reach), segments filling rows of bounded width,
  every second row mirrored about x so rows share rails and wells; rows padded with tap cells to
  one width.

Cells are aligned on their boundary: areaid.standardc, else prBoundary, else the bounding box.
"""
from __future__ import annotations

from dataclasses import dataclass, field
from pathlib import Path
from typing import Sequence

import gdstk

from .. import tech as techmod
from ..errors import CellAuditError

TOOL = "gdstk"


@dataclass
class Placed:
    name: str
    cell: gdstk.Cell
    deps: list
    box: tuple[float, float, float, float]

    @property
    def width(self) -> float:
        return self.box[2] - self.box[0]

    @property
    def height(self) -> float:
        return self.box[3] - self.box[1]


def lib_prefix(cell_name: str) -> str:
    if "__" not in cell_name:
        raise CellAuditError(f"{cell_name}: {TOOL}: cell name has no '<lib>__' prefix")
    return cell_name.split("__", 1)[0]


def _boundary(cell: gdstk.Cell, tech) -> tuple[float, float, float, float]:
    for lname in ("areaid.standardc", "prBoundary"):
        layer, dtype = tech.layer(lname)
        polys = [p for p in cell.get_polygons(depth=0) if p.layer == layer and p.datatype == dtype]
        if polys:
            xs = [x for p in polys for x, _ in p.points]
            ys = [y for p in polys for _, y in p.points]
            return (min(xs), min(ys), max(xs), max(ys))
    bb = cell.bounding_box()
    if bb is None:
        raise CellAuditError(f"{cell.name}: {TOOL}: cell is empty")
    (x0, y0), (x1, y1) = bb
    return (x0, y0, x1, y1)


def load_cell(gds: Path | str, top: str | None = None) -> Placed:
    """The top cell (default: the file stem) of a one-cell GDS file, with its subcells."""
    gds = Path(gds)
    top = top or gds.stem
    if not gds.is_file():
        raise CellAuditError(f"{top}: {TOOL}: GDS file missing: {gds}")
    try:
        lib = gdstk.read_gds(str(gds))
    except Exception as exc:  # gdstk raises plain RuntimeError/OSError on a bad file
        raise CellAuditError(f"{top}: {TOOL}: cannot read {gds}: {exc}") from None
    cells = {c.name: c for c in lib.cells}
    if top not in cells:
        raise CellAuditError(f"{top}: {TOOL}: no cell '{top}' in {gds}")
    cell = cells[top]
    return Placed(top, cell, list(cell.dependencies(True)), _boundary(cell, techmod.load()))


class _Builder:
    def __init__(self, top: str):
        self.lib = gdstk.Library()
        self.top = gdstk.Cell(top)
        self.lib.add(self.top)
        self.names = {top}

    def add(self, p: Placed) -> None:
        for c in [p.cell, *p.deps]:
            if c.name not in self.names:
                self.names.add(c.name)
                self.lib.add(c)

    def place(self, p: Placed, x: float, y: float, mirror: bool = False) -> None:
        """Put p's boundary's lower-left corner at (x, y); mirrored about x when `mirror`."""
        self.add(p)
        x0, y0, _, y1 = p.box
        oy = y + y1 if mirror else y - y0
        self.top.add(gdstk.Reference(p.cell, (x - x0, oy), x_reflection=mirror))

    def write(self, path: Path) -> Path:
        path.parent.mkdir(parents=True, exist_ok=True)
        self.lib.write_gds(str(path))
        return path


def between_taps(cell_gds: Path | str, tap_gds: Path | str, out_gds: Path | str,
                 top: str | None = None) -> tuple[Path, str]:
    """tap | cell | tap in one GDS; returns (path, top cell name)."""
    cell = load_cell(cell_gds)
    tap = load_cell(tap_gds)
    top = top or f"{cell.name}__taps"
    b = _Builder(top)
    x = 0.0
    for p in (tap, cell, tap):
        b.place(p, x, 0.0)
        x += p.width
    return b.write(Path(out_gds)), top


SHEET_GAP = 10.0   # um between the units of a sheet: beyond every rule's reach but LU (Magic's)


def sheet(units: Sequence[tuple[Path | str, str]], out_gds: Path | str, top: str) -> dict[str, tuple[float, float]]:
    """Many test layouts (e.g. every cell between its taps) stacked in one GDS, SHEET_GAP apart,
    so the KLayout deck starts once for all of them; returns {unit top: (y0, y1)}."""
    b = _Builder(top)
    spans, y = {}, 0.0
    for gds, name in units:
        p = load_cell(gds, name)
        b.place(p, 0.0, y)
        spans[name] = (y, y + p.height)
        y += p.height + SHEET_GAP
    b.write(Path(out_gds))
    return spans


def pair_sequence(n: int, max_placements: int = 4000) -> list[int]:
    """Indices 0..n-1 in an order where every ordered pair (i, j), i == j included, is adjacent
    (Eulerian circuit of the complete digraph with loops: n*n + 1 placements). When that would
    exceed max_placements, a shorter order covering (i, i), (i, i+1) and (i+1, i)."""
    if n == 0:
        return []
    if n * n + 1 > max_placements:
        seq = []
        for i in range(n):
            seq += [i, i]
        return seq + list(range(n - 1, -1, -1))
    out_edges = {i: list(range(n)) for i in range(n)}
    stack, circuit = [0], []
    while stack:
        v = stack[-1]
        if out_edges[v]:
            stack.append(out_edges[v].pop())
        else:
            circuit.append(stack.pop())
    return circuit[::-1]


@dataclass
class ArrayInfo:
    path: Path
    top: str
    rows: int
    placements: int
    pairs: int
    width: float
    height: float
    segments: list = field(default_factory=list)


def abutment_array(cell_gds: Sequence[Path | str], tap_gds: Path | str, out_gds: Path | str,
                   top: str, row_segments: int = 4, max_placements: int = 4000) -> ArrayInfo:
    """The whole library in one GDS (see module doc). `row_segments` tap-bounded segments a row."""
    tech = techmod.load()
    cells = [load_cell(g) for g in cell_gds]
    tap = load_cell(tap_gds)
    if not cells:
        raise CellAuditError(f"{top}: {TOOL}: no cells for the abutment array")
    # Widest run of cells between two taps: the template's tap pitch, and never past the tap
    # reach of LU.2/LU.3 on either side.
    reach = min(tech.rule("LU.2"), tech.rule("LU.3"))
    max_run = min(float(tech.template["tap"]["max_spacing"]), 2 * reach)
    seq = pair_sequence(len(cells), max_placements)
    segments: list[list[int]] = []
    cur: list[int] = []
    width = 0.0
    for idx in seq:
        w = cells[idx].width
        if cur and width + w > max_run + 1e-9:
            segments.append(cur)
            last = cur[-1]
            cur, width = [last], cells[last].width     # repeat: the pair (last, idx) stays abutted
            if width + w > max_run + 1e-9:             # a cell too wide to share a segment
                segments.append(cur)
                cur, width = [], 0.0
        cur.append(idx)
        width += w
    if cur:
        segments.append(cur)
    rows = [segments[i:i + row_segments] for i in range(0, len(segments), row_segments)]
    row_w = [tap.width + sum(sum(cells[i].width for i in s) + tap.width for s in r) for r in rows]
    full_w = max(row_w)
    row_h = tap.height
    b = _Builder(top)
    placements = 0
    for r, (row, rw) in enumerate(zip(rows, row_w)):
        mirror = bool(r % 2)
        y = r * row_h
        x = 0.0
        b.place(tap, x, y, mirror)
        x += tap.width
        for seg in row:
            for i in seg:
                b.place(cells[i], x, y, mirror)
                x += cells[i].width
                placements += 1
            b.place(tap, x, y, mirror)
            x += tap.width
        while x + tap.width <= full_w + 1e-9:          # pad to the common row width
            b.place(tap, x, y, mirror)
            x += tap.width
    path = b.write(Path(out_gds))
    names = [c.name for c in cells]
    return ArrayInfo(path, top, len(rows), placements, len(cells) ** 2 if len(seq) == len(cells) ** 2 + 1 else -1,
                     round(full_w, 4), round(len(rows) * row_h, 4),
                     [[names[i] for i in s] for s in segments])
