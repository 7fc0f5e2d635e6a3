"""No cell of ours equals a kit cell; a kit cell renamed into our library is caught."""
from __future__ import annotations

import os
from pathlib import Path

import gdstk
import pytest

from cellaudit.signoff.kit_xor import HD_GDS, compare
from cellaudit.tech import ROOT, load

LIB_GDS = ROOT / "build" / "gds" / "splitclock_sc12t.gds"
KIT = Path(os.environ.get("PDK_ROOT", "")) / HD_GDS


def test_no_cell_of_ours_equals_a_kit_cell(tmp_path):
    doc = compare(LIB_GDS, tmp_path / "x.json")
    assert doc["cells"] and not doc["any_equal"]
    assert all(c["min_xor_area_um2"] > 0 for c in doc["cells"].values() if c["compared"])


def test_renamed_kit_cell_is_caught(tmp_path):
    kit = gdstk.read_gds(str(KIT))
    inv = next(c for c in kit.cells if c.name == "sky130_fd_sc_hd__inv_1")
    copy = inv.copy("splitclock_sc12t__stolen_1", deep_copy=True)
    copy.flatten()
    # our prBoundary layer marks the width the comparison pairs cells by
    lay, dt = load().layer("prBoundary")
    copy.add(gdstk.rectangle((0, 0), (1.38, 2.72), layer=lay, datatype=dt))
    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    lib.add(copy)
    lib.write_gds(str(tmp_path / "lib.gds"))
    doc = compare(tmp_path / "lib.gds")
    assert doc["any_equal"] and doc["cells"]["splitclock_sc12t__stolen_1"]["equal"]
