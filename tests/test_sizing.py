"""Pre-layout sizing bench (char/sizing.py): table interpolation, arc events from the model, and
one cell measured against its hd peer: the committed inv_8 lands within +-15 %, a copy with two
fingers instead of eight does not."""
from __future__ import annotations

import re

import pytest

from cellaudit import library, oppoints
from cellaudit.char import sizing
from cellaudit.char import static_func as sf
from cellaudit.tech import ROOT
from cellaudit.tools import ngspice


def test_interpolate_is_exact_on_the_grid_and_bilinear_between():
    t = {"index_1": [0.0, 1.0], "index_2": [0.0, 2.0], "values": [[1.0, 3.0], [5.0, 7.0]]}
    assert sizing.interpolate(t, 0.0, 2.0) == 3.0
    assert sizing.interpolate(t, 0.5, 1.0) == pytest.approx(4.0)
    assert sizing.interpolate(t, 2.0, 0.0) == pytest.approx(9.0)     # linear past the edge


def test_events_are_single_input_changes_that_flip_an_output():
    cell = library.read_cell(ROOT / "cells" / "nand2_1")
    steps = [{"A": 0, "B": 0}, {"A": 1, "B": 0}, {"A": 1, "B": 1}, {"A": 0, "B": 0}]
    expect = [{"Y": "1"}, {"Y": "1"}, {"Y": "0"}, {"Y": "1"}]
    ev = sizing.events(cell, steps, expect)
    assert [(e.step, e.pin, e.out_rises) for e in ev] == [(2, "B", False)]   # step 3 changes two pins


@pytest.fixture(scope="module")
def hd():
    corner = oppoints.typical()
    return sizing.HdLibrary(ngspice.pdk_file(sizing.HD_LIB.format(corner=corner.name)))


def test_inv_8_within_and_two_finger_copy_slow(hd, tmp_path):
    corner = oppoints.typical()
    cell = library.read_cell(ROOT / "cells" / "inv_8")
    peer = hd.cell("sky130_fd_sc_hd__inv_8")
    good = sizing.size_cell(cell, peer, corner, tmp_path / "good")
    assert good.ok, good.points
    text = cell.schematic.read_text()
    two = "\n".join(line for line in text.splitlines() if not re.match(r"X[NP]1[c-h] ", line)) + "\n"
    assert two.count("XN1") == 2 and two.count("XP1") == 2
    (tmp_path / "two.spice").write_text(two)
    bad = sizing.size_cell(cell, peer, corner, tmp_path / "bad", tmp_path / "two.spice")
    assert not bad.ok and bad.ratio("drive") > 1 + sizing.TOLERANCE, bad.points
