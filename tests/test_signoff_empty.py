"""Device-less cells (tap, fill): netgen skips them, so the wrapper compares devices and ports."""
from __future__ import annotations

import pytest

from cellaudit import library
from cellaudit.tools import magic, netgen


def _write(path, text):
    path.write_text(text)
    return path


def test_compare_empty_ports_and_devices(tmp_path):
    sch = _write(tmp_path / "s.spice", ".subckt c VPWR VGND VPB VNB\n.ends\n")
    same = _write(tmp_path / "l1.spice", ".subckt c VGND VPWR VNB VPB\n.ends\n")
    fewer = _write(tmp_path / "l2.spice", ".subckt c VPWR VGND VNB\n.ends\n")
    device = _write(tmp_path / "l3.spice", ".subckt c VPWR VGND VPB VNB\nX0 VGND VPWR VGND VNB n w=1 l=1\n.ends\n")
    assert netgen.compare_empty(same, "c", sch, "c")[0] == "match"
    assert netgen.compare_empty(fewer, "c", sch, "c")[0] == "mismatch"
    assert netgen.compare_empty(device, "c", sch, "c")[0] == "mismatch"


@pytest.mark.parametrize("drop", [None, "VPB"])
def test_fill_lvs_catches_a_missing_body_label(tmp_path, drop):
    cell = next(iter(library.discover("fill_1")))
    cv = library.draw(cell)
    if drop:
        cv.labels = [lab for lab in cv.labels if lab[1] != drop]
    gds = tmp_path / f"{cv.name}.gds"
    cv.write_gds(gds)
    ext = magic.extract(gds, cv.name, tmp_path, rc=False)   # from the GDS alone, as sign-off
    res = netgen.lvs(ext.lvs_netlist, cv.name, cell.schematic, cv.name, tmp_path)
    assert res.result == ("match" if drop is None else "mismatch"), res.reason
