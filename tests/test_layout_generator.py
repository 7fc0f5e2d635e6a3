"""The one layout generator (src/cellaudit/layout/): every cell from its schematic and cell.yaml,
widths read from the schematic, bad input reported in one line naming cell and device or pin,
the other cells still built; no import cycle and no cell-specific data in the generator."""
from __future__ import annotations

import ast
import re
import shutil
from pathlib import Path

import pytest

from cellaudit import build as buildmod, library
from cellaudit.errors import CellAuditError
from cellaudit.layout.generate import generate
from cellaudit.tech import ROOT, load
from cellaudit.views import lef

LAYOUT = ROOT / "src" / "cellaudit" / "layout"


def lef_pins(text: str) -> list[str]:
    return re.findall(r"^\s*PIN (\S+)", text, re.M)


@pytest.mark.parametrize("cell", library.discover(), ids=lambda c: c.name)
def test_cell_builds_and_pins_are_the_schematic_ports(cell):
    cv = library.draw(cell)
    ports = library.pin_order(cell)
    assert lef_pins(lef.macro_lef(cv, cell.kind, ports)) == ports
    for p in ports:
        info = cv.pins[p]
        assert info["shapes"], p
        layer = {"VPB": "nwell", "VNB": "pwell"}.get(p, info["layer"])
        # a label of the pin's own name on the pin's layer, inside one of its pin shapes
        assert any(lay == layer and text == p and any(b[0] <= x <= b[2] and b[1] <= y <= b[3]
                                                      for _, b in info["shapes"])
                   for lay, text, x, y in cv.labels), p
    sites = cv.width / load().site_w
    assert abs(sites - round(sites)) < 1e-9


def _folder(tmp_path: Path, name: str, spice: str, yaml_text: str) -> library.CellSpec:
    d = tmp_path / name
    d.mkdir(parents=True)
    (d / f"{name}.spice").write_text(spice)
    (d / "cell.yaml").write_text(yaml_text)
    raw = __import__("yaml").safe_load(yaml_text)
    return library.CellSpec(name, d, library._normalise(d / "cell.yaml", raw))


INV = """.subckt splitclock_sc12t__{name} A Y VPWR VGND VPB VNB
XN Y A VGND VNB sky130_fd_pr__nfet_01v8 w={wn} l=0.15
XP Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
.ends
"""
INV_YAML = "kind: static\npins: {A: input, Y: output}\nfunction: {Y: \"~A\"}\n"


def _diff_heights(cv) -> set:
    return {round(s.box[3] - s.box[1], 3) for s in cv.shapes if s.layer == "diff"}


def test_widths_come_from_the_schematic(tmp_path):
    a = _folder(tmp_path, "tinv_1", INV.format(name="tinv_1", wn=0.65), INV_YAML)
    b = _folder(tmp_path / "b", "tinv_1", INV.format(name="tinv_1", wn=0.84), INV_YAML)
    ha = _diff_heights(generate(load(), a.generator_input()).canvas)
    hb = _diff_heights(generate(load(), b.generator_input()).canvas)
    assert ha == {0.65, 1.0} and hb == {0.84, 1.0}


def test_hvt_pmos_gets_hvtp_over_the_pmos_row(tmp_path):
    c = _folder(tmp_path, "tinv_1", INV.format(name="tinv_1", wn=0.65), INV_YAML)
    cv = generate(load(), c.generator_input()).canvas
    t = load()
    hv = [s.box for s in cv.shapes if s.layer == "hvtp"]
    assert len(hv) == 1
    pd = [s.box for s in cv.shapes if s.layer == "diff" and s.box[1] > t.template["nwell"]["edge"]]
    enc = t.rule("hvtp.3")
    assert all(hv[0][1] <= d[1] - enc + 1e-9 and d[3] + enc <= hv[0][3] + 1e-9 for d in pd)
    # half the hvtp spacing off the rail edge: flipped rows never meet it at a corner only
    assert abs(hv[0][3] - (t.row_h - t.rule("hvtp.2") / 2)) < 1e-9


@pytest.mark.parametrize("spice,yaml_text,match", [
    # cell.yaml names a device the schematic lacks
    (INV.format(name="bad_1", wn=0.65), INV_YAML + "order: {nmos: [XN, XN9]}\n", r"bad_1.*XN9"),
    # a device that cannot be placed: an NMOS too wide for its row
    (INV.format(name="bad_1", wn=2.0), INV_YAML, r"bad_1.*device XN"),
    # a pin that reaches no device
    (INV.format(name="bad_1", wn=0.65).replace("A Y VPWR", "A B Y VPWR"),
     "kind: static\npins: {A: input, B: input, Y: output}\n", r"bad_1.*pin B"),
    # pins of cell.yaml and ports of the schematic differ
    (INV.format(name="bad_1", wn=0.65), "kind: static\npins: {A: input}\n", r"bad_1.*Y"),
])
def test_bad_input_is_one_line_naming_cell_and_device_or_pin(tmp_path, spice, yaml_text, match):
    c = _folder(tmp_path, "bad_1", spice, yaml_text)
    with pytest.raises(CellAuditError, match=match) as exc:
        library.draw(c)
    assert "\n" not in str(exc.value)


def test_build_reports_the_bad_cell_and_builds_the_others(tmp_path, monkeypatch, capsys):
    cells = tmp_path / "cells"
    for name in ("inv_1", "tap_1"):
        shutil.copytree(ROOT / "cells" / name, cells / name)
    _folder(cells, "bad_1", INV.format(name="bad_1", wn=0.65), INV_YAML + "order: {nmos: [XQ]}\n")
    monkeypatch.setattr(library, "CELLS_DIR", cells)
    rc = buildmod.build(tmp_path / "b", pattern=None, lib_dir=tmp_path / "lib")
    err = capsys.readouterr().err
    assert rc == 1
    assert re.search(r"error: build: .*bad_1.*XQ", err) and err.count("\n") == 1
    assert (tmp_path / "b/gds/splitclock_sc12t__inv_1.gds").is_file()
    assert not (tmp_path / "b/gds/splitclock_sc12t__bad_1.gds").exists()


def test_unknown_cell_yaml_key_and_kind_are_errors(tmp_path):
    for text, match in (("kind: static\nsites: 3\n", "unknown keys"), ("kind: analog\n", "kind must be")):
        with pytest.raises(CellAuditError, match=match):
            _folder(tmp_path / match.replace(" ", "_"), "x_1", "", text)


def _imports(path: Path) -> set[str]:
    out = set()
    for node in ast.walk(ast.parse(path.read_text())):
        if isinstance(node, ast.ImportFrom) and node.level == 1:
            if node.module:
                out.add(node.module.split(".")[0])
            else:
                out |= {a.name for a in node.names}
    return out


def test_layout_package_has_no_import_cycle():
    graph = {p.stem: _imports(p) & {q.stem for q in LAYOUT.glob("*.py")} for p in LAYOUT.glob("*.py")}
    state: dict = {}

    def visit(n, stack):
        if state.get(n) == 1:
            raise AssertionError(f"import cycle: {' -> '.join(stack + [n])}")
        if state.get(n) == 2:
            return
        state[n] = 1
        for m in graph[n]:
            visit(m, stack + [n])
        state[n] = 2
    for n in graph:
        visit(n, [])
    # the shared primitives import nothing of the layout package
    assert graph["prims"] == set()


def test_no_cell_names_in_the_generator():
    names = {c.name for c in library.discover()} | {c.spec.get("cell", "") for c in library.discover()}
    devices = {d.name for c in library.discover() for d in c.devices()}
    text = "\n".join(p.read_text() for p in LAYOUT.glob("*.py"))
    found = sorted(n for n in names | devices if n and re.search(rf"\b{re.escape(n)}\b", text))
    assert found == [], found
