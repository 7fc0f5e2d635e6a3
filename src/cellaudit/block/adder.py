"""flow/adder4: a 4-bit dual-rail DSCRL ripple-carry adder (see flow/adder4/README.md).

Needs splitclock_sc12t__dscrl_xor2_1 and splitclock_sc12t__dscrl_maj3_1 (and the buffer for
the pipeline balancing); until they are in lib/splitclock_sc12t.lef the block is reported as
blocked.
"""
from __future__ import annotations

from pathlib import Path

from ..errors import CellAuditError
from .lef import Macro
from .netlist import Netlist

LIB = "splitclock_sc12t"
REQUIRED = (f"{LIB}__dscrl_xor2_1", f"{LIB}__dscrl_maj3_1", f"{LIB}__dscrl_buf_1")


def missing_cells(macros: dict[str, Macro]) -> list[str]:
    return [c for c in REQUIRED if c not in macros]


def adder4(macros: dict[str, Macro]) -> Netlist:
    missing = missing_cells(macros)
    if missing:
        raise CellAuditError(f"adder4: cells not in the LEF yet: {', '.join(missing)}")
    raise CellAuditError("adder4: netlist generator not written yet (cells arrived after the flow)")


def simulate(out: Path) -> dict:
    return {"sim_ok": False, "sim": "not run"}
