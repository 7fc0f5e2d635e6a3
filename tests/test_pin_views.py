"""GDS pin views as the kit draws them: every port has a pin-purpose shape and a label on the same
layer (wells too), so a lone cell extracted from its GDS alone matches its schematic with all its
ports. Sign-off extracts that way; a GDS that lacks one pin shape fails sign-off LVS."""
from __future__ import annotations

import gdstk
import pytest

from cellaudit import library
from cellaudit.signoff import runner
from cellaudit.tech import load
from cellaudit.signoff import extraction
from cellaudit.tools import netgen


def _cell(name):
    return next(c for c in library.discover() if c.name == name)


def _gds_without_pin_shape(cell, work, net, layer):
    """The cell's GDS with the pin-purpose shapes of `net` on `layer` removed (labels kept)."""
    t = load()
    cv = library.draw(cell)
    info = cv.pins[net]
    boxes = {b for lay, b in info["shapes"] if lay == layer}
    assert boxes, (net, layer)
    gcell = cv.to_gds_cell()
    pl, pd = t.layer(layer, "pin")
    drop = [p for p in gcell.polygons if (p.layer, p.datatype) == (pl, pd)
            and tuple(round(v, 3) for v in (*p.bounding_box()[0], *p.bounding_box()[1])) in boxes]
    assert drop
    gcell.remove(*drop)
    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    lib.add(gcell)
    work.mkdir(parents=True, exist_ok=True)
    path = work / f"{cell.full_name}.gds"
    lib.write_gds(str(path))
    return path


def test_every_port_has_a_pin_shape_and_label_on_its_layer():
    t = load()
    for cell in library.discover():
        cv = library.draw(cell)
        gcell = cv.to_gds_cell()
        for port in library.pin_order(cell):
            layer = cv.pins[port]["layer"]
            pin = t.layer(layer, "pin")
            lab = t.layer(layer, "label")
            shapes = [p for p in gcell.polygons if (p.layer, p.datatype) == pin]
            labels = [lb for lb in gcell.labels if lb.text == port and (lb.layer, lb.texttype) == lab]
            assert labels, (cell.name, port)
            assert any(gdstk.inside([lb.origin], p)[0] for lb in labels for p in shapes), (cell.name, port)


def test_signoff_lvs_fails_when_a_signal_pin_shape_is_missing(tmp_path):
    cell = _cell("inv_1")
    gds = _gds_without_pin_shape(cell, tmp_path / "gds", "A", "li1")
    library.draw(_cell("tap_1")).write_gds(tmp_path / "gds" / f"{_cell('tap_1').full_name}.gds")
    entry = runner.signoff_cell(str(gds), str(tmp_path / "out"), str(cell.folder))
    assert entry["lvs"] == "mismatch" and not entry["ok"]
    assert "pin" in entry["lvs_reason"].lower()
    assert entry["drc_magic"] == 0 and entry["drc_klayout"] == 0      # only the pin view is damaged


@pytest.mark.parametrize("net,layer", [("VNB", "pwell"), ("VPB", "nwell")])
def test_body_pin_shape_missing_fails_lvs_from_gds_alone(tmp_path, net, layer):
    cell = _cell("inv_1")
    gds = _gds_without_pin_shape(cell, tmp_path, net, layer)
    ext = extraction.extract(gds, cell.full_name, tmp_path, "none")
    res = netgen.lvs(ext.lvs_netlist, cell.full_name, cell.schematic, cell.full_name, tmp_path)
    assert not res.ok and "pin" in res.reason.lower(), res.reason


def test_dscrl_cell_extracts_with_every_port_from_gds_alone(tmp_path):
    cell = _cell("dscrl_buf")
    gds = tmp_path / f"{cell.full_name}.gds"
    library.draw(cell).write_gds(gds)
    ext = extraction.extract(gds, cell.full_name, tmp_path, "none")
    ports, _ = netgen.subckt_body(ext.lvs_netlist, cell.full_name)
    assert sorted(ports) == sorted(library.pin_order(cell))
    res = netgen.lvs(ext.lvs_netlist, cell.full_name, cell.schematic, cell.full_name, tmp_path)
    assert res.ok, res.reason
