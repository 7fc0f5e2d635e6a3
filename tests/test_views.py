"""Netlist and LEF views: lib/*.cdl and lib/*.spice equal a fresh generation from the
schematics; netgen LVS of every cell's extracted layout against the CDL matches (a CDL copy with
two device terminals swapped does not; the comparison is by position in the declared port order
as well as by name); the LEF antenna areas equal the areas traced in each
cell's GDS (a copy with one gate area divided by 10 is caught)."""
from __future__ import annotations

import re
import shutil

import pytest

from cellaudit import library
from cellaudit.char import engine, liberty_run
from cellaudit.tech import ROOT
from cellaudit.tools import netgen
from cellaudit.views import antenna, cdl

LIB = "splitclock_sc12t"
BUILD = ROOT / "build"
CDL = ROOT / "lib" / f"{LIB}.cdl"
LEF = ROOT / "lib" / f"{LIB}.lef"
CELLS = library.shipped(library.discover())   # the cells of the library views
CELLS_BY_NAME = {c.name: c for c in CELLS}


def test_netlist_views_equal_a_fresh_generation():
    for path, text in cdl.views(ROOT / "lib").items():
        assert path.is_file() and path.read_text() == text, f"{path.name} is stale: run make views"


@pytest.fixture(scope="module")
def extracted():
    """Every cell's one extraction (build/extract, shared with sign-off and make liberty)."""
    assert shutil.which("magic") and shutil.which("netgen"), "magic and netgen must be on PATH"
    return liberty_run.extract_all(CELLS, BUILD, engine.Stats(), workers=2, progress=False)


@pytest.mark.parametrize("cell", CELLS, ids=lambda c: c.name)
def test_netgen_lvs_layout_against_cdl(extracted, cell, tmp_path):
    res = netgen.lvs(extracted[cell.name].lvs_netlist, cell.full_name, CDL, cell.full_name, tmp_path,
                     port_order=library.pin_order(cell))
    assert res.ok, f"{cell.name}: {res.reason} ({res.report})"


def test_damaged_cdl_is_caught(extracted, tmp_path):
    """buf_1 with the gate and drain of its output NMOS swapped in a CDL copy."""
    text = CDL.read_text()
    block = re.search(rf"\.SUBCKT {LIB}__buf_1 .*?\.ENDS", text, re.S).group(0)
    line = next(l for l in block.splitlines() if l.startswith("XMN2"))
    w = line.split()
    w[1], w[2] = w[2], w[1]
    damaged = tmp_path / "damaged.cdl"
    damaged.write_text(text.replace(block, block.replace(line, " ".join(w))))
    res = netgen.lvs(extracted["buf_1"].lvs_netlist, f"{LIB}__buf_1", damaged, f"{LIB}__buf_1", tmp_path,
                     port_order=library.pin_order(CELLS_BY_NAME["buf_1"]))
    assert not res.ok


def test_lef_antenna_areas_equal_the_layout():
    assert (BUILD / "gds").is_dir(), "build/gds missing: run make cells"
    assert antenna.check_lef(LEF, BUILD / "gds") == []
    vals = antenna.read_lef(LEF)
    inv = vals[f"{LIB}__inv_1"]
    # inv_1: A drives one NMOS and one PMOS gate of L 0.15 um (widths from the schematic)
    widths = [float(w) for w in re.findall(r"w=([\d.]+)", (ROOT / "cells/inv_1/inv_1.spice").read_text())]
    assert inv["A"]["ANTENNAGATEAREA"] == pytest.approx(0.15 * sum(widths), abs=1e-3)
    assert inv["Y"]["ANTENNADIFFAREA"] > 0


def test_gate_area_divided_by_ten_is_caught(tmp_path):
    text = LEF.read_text()
    m = re.search(r"ANTENNAGATEAREA ([\d.]+) ;", text)
    damaged = tmp_path / "damaged.lef"
    damaged.write_text(text[:m.start(1)] + f"{float(m.group(1)) / 10:.4f}" + text[m.end(1):])
    bad = antenna.check_lef(damaged, BUILD / "gds")
    assert len(bad) == 1 and "ANTENNAGATEAREA" in bad[0], bad


def _order_misses(views: dict[str, dict[str, list[str]]]) -> list[str]:
    """'<view> <cell>: <ports>' for every cell of the library views whose ports a view lists in
    another order than library.pin_order (or not at all)."""
    return [f"{view} {c.name}: {got.get(c.full_name)}" for view, got in views.items() for c in CELLS
            if got.get(c.full_name) != library.pin_order(c)]


def _verilog_ports(path) -> dict[str, list[str]]:
    from cellaudit.checks import viewread
    return {m: list(p) for m, p in viewread.read_verilog(str(path)).items()}


def test_every_view_lists_the_ports_in_the_declared_order():
    """One port order, declared by the library (library.pin_order: cell.yaml pins, then the kind's
    power ports): the LEF PINs (read by odb), the Verilog module ports with USE_POWER_PINS, the
    pin and pg_pin groups of every shipped corner's Liberty, the CDL and SPICE .subckt lines."""
    import os
    from cellaudit import oppoints
    from cellaudit.checks import lefread, viewread
    tlef = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef")
    lefs = [tlef, str(LEF)]
    macros = lefread.finish_odb(lefs, lefread.start_odb(lefs))["macros"]
    views = {"LEF": {m: list(d["pins"]) for m, d in macros.items()},
             "Verilog": _verilog_ports(ROOT / "lib" / f"{LIB}.v"),
             "CDL": {m: list(p) for m, p in viewread.read_cdl(str(CDL)).items()},
             "SPICE": {m: list(p) for m, p in viewread.read_cdl(str(ROOT / "lib" / f"{LIB}.spice")).items()}}
    shipped = list(oppoints.corners().values())
    assert shipped
    for corner in shipped:
        path = ROOT / "lib" / f"{LIB}__{corner.name}.lib"
        lib = viewread.parse_liberty_text(path.read_text(), str(path))
        views[f"Liberty {corner.name}"] = {c.arg: [g.arg for g in c.groups if g.kind in ("pin", "pg_pin")]
                                           for c in lib.sub("cell")}
    bad = _order_misses(views)
    assert not bad, f"{len(bad)} not in the declared order, first: {bad[:3]}"


def test_a_view_out_of_order_is_caught(tmp_path):
    """The order check on a damaged Verilog copy (two ports of nand2_1 exchanged in its header)
    names that cell and no other."""
    text = (ROOT / "lib" / f"{LIB}.v").read_text()
    head = f"module {LIB}__nand2_1 (\n    input A,\n    input B,"
    assert head in text
    damaged = tmp_path / "damaged.v"
    damaged.write_text(text.replace(head, f"module {LIB}__nand2_1 (\n    input B,\n    input A,"))
    assert [m.split(":")[0] for m in _order_misses({"Verilog": _verilog_ports(damaged)})] == ["Verilog nand2_1"]
