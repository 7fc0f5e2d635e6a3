"""Device-less cells (tap, fill): LVS compares them too, inside the wrapper of declared ports."""
from __future__ import annotations

import pytest

from cellaudit import library
from cellaudit.signoff import extraction
from cellaudit.tools import netgen


@pytest.mark.parametrize("drop", [None, "VPB"])
def test_fill_lvs_catches_a_missing_body_label(tmp_path, drop):
    cell = next(iter(library.discover("fill_1")))
    cv = library.draw(cell)
    if drop:
        cv.labels = [lab for lab in cv.labels if lab[1] != drop]
    gds = tmp_path / f"{cv.name}.gds"
    cv.write_gds(gds)
    order = library.pin_order(cell)
    ext = extraction.extract(gds, cv.name, tmp_path, "none", order)   # from the GDS alone
    res = netgen.lvs(ext.lvs_netlist, cv.name, cell.schematic, cv.name, tmp_path, port_order=order)
    assert res.result == ("match" if drop is None else "mismatch"), res.reason
    if drop:
        assert "missing ['VPB']" in res.reason


def _write(path, text):
    path.write_text(text)
    return path


@pytest.mark.parametrize("layout,result", [
    (".subckt c VPWR VGND VPB VNB\n.ends\n", "match"),
    (".subckt c VGND VPWR VNB VPB\n.ends\n", "mismatch"),          # order differs
    (".subckt c VPWR VGND VNB\n.ends\n", "mismatch"),               # a port lost
    (".subckt c VPWR VGND VPB VNB\nX0 VPWR VGND VGND VNB sky130_fd_pr__nfet_01v8 w=1 l=0.15\n.ends\n",
     "mismatch"),                                                   # a device the schematic lacks
])
def test_device_less_cell_by_position(tmp_path, layout, result):
    sch = _write(tmp_path / "s.spice", ".subckt c VPWR VGND VPB VNB\n.ends\n")
    lay = _write(tmp_path / "l.spice", layout)
    res = netgen.lvs(lay, "c", sch, "c", tmp_path / "w", port_order=["VPWR", "VGND", "VPB", "VNB"])
    assert res.result == result, res.reason
