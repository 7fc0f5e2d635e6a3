"""Reader of one cell of a GDS file (klayout.db): the layout and the cell, or one line naming the
file and what is wrong (missing, not readable, no such cell)."""
from __future__ import annotations

from pathlib import Path

import klayout.db as kdb

from ..errors import CellAuditError


def read_cell(path: Path | str, cell: str) -> tuple[kdb.Layout, kdb.Cell]:
    if not Path(path).is_file():
        raise CellAuditError(f"{path}: GDS missing")
    layout = kdb.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as exc:
        raise CellAuditError(f"{path}: GDS not readable ({str(exc).splitlines()[0]})") from None
    top = layout.cell(cell)
    if top is None:
        raise CellAuditError(f"{path}: no cell {cell}")
    return layout, top
