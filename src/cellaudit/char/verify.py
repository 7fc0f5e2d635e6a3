"""Re-simulate one point of one arc from scratch and compare it with the Liberty table."""
from __future__ import annotations

from pathlib import Path

from .. import library
from ..views.liberty_read import tables
from .liberty_run import extract_rc
from .static_char import arcs_of, characterise

KINDS = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


def resim_point(lib_path: Path, cell_short: str, corner: str, build: Path, i: int = 2, j: int = 2,
                tol: float = 0.10) -> dict:
    """Table value vs a fresh simulation at index (i, j) of every delay/transition table of the
    cell's first arc; returns {kind: (table, simulated, rel_error, ok)}."""
    cell = next(iter(library.discover(cell_short)))
    arc = arcs_of(cell.spec)[0]
    lib = tables(lib_path)[cell.full_name][(arc.out, arc.pin)]
    slew, load = lib["cell_rise"]["index_1"][i], lib["cell_rise"]["index_2"][j]
    netlist = extract_rc(cell, build)
    fresh = characterise(netlist, cell.full_name, library.pin_order(cell), arc, corner,
                         build / "char" / "resim" / cell.full_name, slews=(slew,), loads=(load,))
    out = {}
    for kind in KINDS:
        want, got = lib[kind]["values"][i][j], fresh[kind][0][0]
        err = abs(want - got) / abs(got)
        out[kind] = (want, got, err, err <= tol)
    return out
