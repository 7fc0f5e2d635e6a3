"""DSCRL gate family (issue 5): every cell builds from its schematic and short spec, its LEF pins are
its schematic ports, widths come from the schematic, and LVS tells the MUX2 inputs apart."""
import re
import shutil

import pytest

from cellaudit import library
from cellaudit.errors import CellAuditError
from cellaudit.layout.canvas import Canvas
from cellaudit.layout.dscrl_gate import Gate, generate, read_schematic
from cellaudit.tech import load
from cellaudit.views import lef

FAMILY = [c for c in library.discover("dscrl_*") if c.spec.get("generator") == "laygo2_dscrl_gate"]
BY_NAME = {c.name: c for c in FAMILY}


def lef_pins(text: str) -> list[str]:
    return re.findall(r"^\s*PIN (\S+)", text, re.M)


def draw(cell, spec=None):
    t = load()
    return generate(Canvas(t, cell.full_name), spec or dict(cell.spec))


def test_family_has_12_cells_with_the_two_buffers():
    names = {c.name for c in library.discover("dscrl*")}
    assert 12 <= len(names) <= 16, names
    for g in ("and2", "or2", "xor2", "mux2", "maj3"):
        assert f"dscrl_{g}" in names and f"dscrl_{g}_lvt" in names


@pytest.mark.parametrize("name", sorted(BY_NAME))
def test_cell_builds_and_lef_pins_are_the_schematic_ports(name):
    cell = BY_NAME[name]
    cv = library.draw(cell)
    ports = library.pin_order(cell)
    pins = lef_pins(lef.macro_lef(cv, cell.kind, ports))
    assert pins == ports
    # every signal pin is an li1 shape carrying a label of its own name
    for p in ports:
        if p not in library.SUPPLY_PINS + ("PCH", "PCL"):
            assert cv.net_shapes(p, "li1"), p
            assert any(text == p for _, text, _, _ in cv.labels), p
    assert abs(cv.width / load().site_w - round(cv.width / load().site_w)) < 1e-9
    assert cv.width <= 20 * load().site_w  # at most twice the buffer's 10 sites


@pytest.mark.parametrize("name", sorted(BY_NAME))
def test_widths_and_gates_come_from_the_schematic(name):
    cell = BY_NAME[name]
    _, devs = read_schematic(library.ROOT / "cells" / cell.spec["schematic"], cell.full_name)
    g = Gate(Canvas(load(), cell.full_name), dict(cell.spec))
    seen = []
    for isl in g.islands:
        for d, w, gate in zip(isl["devs"], isl["widths"], isl["gates"]):
            assert (w, gate) == (devs[d.name].w, devs[d.name].g)
            seen.append(d.name)
    assert sorted(seen) == sorted(n for n, d in devs.items() if d.model.endswith("nfet_01v8"))
    assert g.pmos["l"] == devs["XP1"].l and g.lvt == devs["XP1"].model.endswith("_lvt")


def test_schematic_width_change_moves_the_layout(tmp_path):
    # damaged case of the above: the generator really reads W from the schematic
    cell = BY_NAME["dscrl_and2"]
    src = (library.ROOT / "cells" / cell.spec["schematic"]).read_text()
    (tmp_path / "s.spice").write_text(src.replace("XN1A nb A n1 VNB sky130_fd_pr__nfet_01v8 w=0.65",
                                                  "XN1A nb A n1 VNB sky130_fd_pr__nfet_01v8 w=0.84"))
    spec = dict(cell.spec, schematic=str(tmp_path / "s.spice"))
    g = Gate(Canvas(load(), cell.full_name), spec)
    ws = {d.name: w for isl in g.islands for d, w in zip(isl["devs"], isl["widths"])}
    assert ws["XN1A"] == 0.84


def test_order_missing_a_device_is_an_error():
    cell = BY_NAME["dscrl_and2"]
    spec = dict(cell.spec, order=[n for n in cell.spec["order"] if n != "XN1B"])
    with pytest.raises(CellAuditError, match="XN1B"):
        draw(cell, spec)


def test_core_pair_split_is_an_error():
    cell = BY_NAME["dscrl_and2"]
    order = [n for n in cell.spec["order"] if n != "XN7"] + ["XN7"]
    with pytest.raises(CellAuditError, match="XN8 and XN7"):
        draw(cell, dict(cell.spec, order=order))


TOOLS = all(shutil.which(x) for x in ("magic", "netgen"))


@pytest.fixture(scope="module")
def mux_netlist(tmp_path_factory):
    from cellaudit.tools import magic
    cell = BY_NAME["dscrl_mux2"]
    work = tmp_path_factory.mktemp("mux2")
    cv = library.draw(cell)
    gds = work / f"{cell.full_name}.gds"
    cv.write_gds(gds)
    ext = magic.extract(gds, cell.full_name, work, port_spice=cell.schematic, rc=False)
    return cell, work, ext.lvs_netlist


def test_mux2_matches_its_schematic(mux_netlist):
    from cellaudit.tools import netgen
    cell, work, net = mux_netlist
    r = netgen.lvs(net, cell.full_name, cell.schematic, cell.full_name, work / "ok")
    assert r.ok, r.reason


def test_mux2_with_a0_a1_swapped_fails_lvs(mux_netlist):
    # the schematic with inputs A0 and A1 exchanged on the devices (ports unchanged): X = S ? A0 : A1
    from cellaudit.tools import netgen
    cell, work, net = mux_netlist
    text = cell.schematic.read_text()
    body = []
    for line in text.splitlines():
        if line.startswith("X"):
            line = re.sub(r"\bA([01])\b", lambda m: "A" + ("1" if m.group(1) == "0" else "0"), line)
        body.append(line)
    swapped = work / "swapped.spice"
    swapped.write_text("\n".join(body) + "\n")
    assert swapped.read_text() != text
    r = netgen.lvs(net, cell.full_name, swapped, cell.full_name, work / "swapped")
    assert not r.ok


def test_mux2_with_a0_a1_labels_swapped_fails_lvs(tmp_path):
    # the same on the layout side: pin labels A0 and A1 exchanged
    from cellaudit.tools import magic, netgen
    cell = BY_NAME["dscrl_mux2"]
    cv = library.draw(cell)
    pos = {text: (layer, x, y) for layer, text, x, y in cv.labels}
    cv.labels = [(layer, {"A0": "A1", "A1": "A0"}.get(text, text), x, y)
                 for layer, text, x, y in cv.labels]
    assert pos["A0"] != pos["A1"]
    gds = tmp_path / f"{cell.full_name}.gds"
    cv.write_gds(gds)
    ext = magic.extract(gds, cell.full_name, tmp_path, port_spice=cell.schematic, rc=False)
    r = netgen.lvs(ext.lvs_netlist, cell.full_name, cell.schematic, cell.full_name, tmp_path / "l")
    assert not r.ok
