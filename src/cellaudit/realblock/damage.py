"""A damaged copy of a merged GDS for the tests: one routed signal wire cut open."""
from __future__ import annotations

from pathlib import Path

from ..errors import CellAuditError
from ..tech import load

SUPPLIES = ("VPWR", "VGND", "VDD", "VSS")


def cut_wire(gds: Path | str, out: Path | str, top: str, layer: str = "met1",
             gap_um: float = 0.6, min_length_um: float = 3.0) -> str:
    """Write `out`: `gds` with a `gap_um` gap cut into the middle of the longest straight routed
    wire (a path of `layer` in the top cell carrying a signal net's name) of `top`. Returns the
    net's name."""
    import klayout.db as db

    ly = db.Layout()
    ly.read(str(gds))
    cell = ly.cell(top)
    if cell is None:
        raise CellAuditError(f"{gds}: no top cell {top}")
    li = ly.find_layer(*load().layer(layer))
    if li is None:
        raise CellAuditError(f"{gds}: no {layer} shapes")
    best, best_len = None, 0.0
    for sh in cell.shapes(li).each():
        if not sh.is_path():
            continue
        net = str(sh.property(1) or "")
        pts = list(sh.dpath.each_point())
        if not net or net in SUPPLIES or len(pts) != 2:
            continue
        length = pts[0].distance(pts[1])
        if length >= max(min_length_um, best_len):
            best, best_len = sh, length
    if best is None:
        raise CellAuditError(f"{gds}: no straight {layer} signal wire of {min_length_um} um or more to cut")
    net = str(best.property(1))
    path = best.dpath
    a, b = list(path.each_point())
    mid = db.DPoint((a.x + b.x) / 2, (a.y + b.y) / 2)
    unit = db.DVector((b.x - a.x) / best_len, (b.y - a.y) / best_len)
    half = gap_um / 2                           # the pieces end flush at the gap (no extension)
    pieces = [db.DPath([a, mid - unit * half], path.width, path.bgn_ext, 0),
              db.DPath([mid + unit * half, b], path.width, 0, path.end_ext)]
    cell.shapes(li).erase(best)
    for p in pieces:
        cell.shapes(li).insert(p)
    ly.write(str(out))
    return net
