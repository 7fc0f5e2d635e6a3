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
    return library.read_cell(d)


INV = """.subckt splitclock_sc12t__{name} A Y VPWR VGND VPB VNB
XN Y A VGND VNB sky130_fd_pr__nfet_01v8 w={wn} l=0.15
XP Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
.ends
"""
INV_YAML = "kind: static\npins: {A: input, Y: output}\nfunction: {Y: \"~A\"}\n"


def _diff_heights(cv) -> set:
    return {round(s.box[3] - s.box[1], 3) for s in cv.shapes if s.layer == "diff"}


def _met1_off_the_rails(cv) -> list:
    """met1 boxes of a drawn cell that are not one of its two rails (full width, on y = 0 or the
    row height)."""
    w = cv.width
    return [s.box for s in cv.shapes if s.layer == "met1"
            and not (s.box[0] <= 0 and s.box[2] >= w and (s.box[1] < 0 < s.box[3] or s.box[1] < cv.tech.row_h < s.box[3]))]


def test_fillers_carry_no_met1_but_their_rails():
    """A flow places decap and fill cells after routing, into gaps routed met1 may cross: nothing
    of theirs but the rails may be on met1 (decap_8 once routed its gate ties in met1, and every
    routed block then had met1 spacing errors and shorts over it)."""
    fillers = [c for c in library.discover() if (c.spec.get("physical") or {}).get("type") in ("decap", "fill")]
    assert {c.name for c in fillers} >= {"decap_4", "decap_8", "fill_1"}
    for cell in fillers:
        cv = library.draw(cell)
        assert _met1_off_the_rails(cv) == [], cell.name
    # damaged: one more met1 strip inside a decap is found
    cv = library.draw(next(c for c in fillers if c.name == "decap_8"))
    cv.add_nm("met1", (500, 1000, 640, 2000), "VPWR")
    assert len(_met1_off_the_rails(cv)) == 1


def _escape_points(cv, pin: str, tracks) -> list:
    """Site columns x the given tracks where an mcon fits inside the pin's li1 shapes."""
    t = cv.tech
    hz = t.template["tracks"]["horizontal"]
    half = t.rule("ct.1") / 2 - 1e-6     # um, with room for rounding
    out = []
    for k in range(int(round(cv.width / t.site_w)) + 1):
        x = k * t.site_w
        for n in tracks:
            y = hz["offset"] + n * hz["pitch"]
            if any(lay == "li1" and b[0] <= x - half and x + half <= b[2] and b[1] <= y - half and y + half <= b[3]
                   for lay, b in cv.pins[pin]["shapes"]):
                out.append((round(x, 3), round(y, 3)))
    return out


def test_dscrl_pins_leave_between_the_power_clock_bars():
    """Over a DSCRL cell every met2 track crosses its PCH/PCL bars: each signal pin has an access
    point between the bars, two tracks clear of each (a via1 and a met2 stub up to met3 fit), so
    blocks route without free sites beside the cells (flow/adder4: DSCRL_PAD 0)."""
    t = load()
    hz = t.template["tracks"]["horizontal"]
    bar = sorted(round((t.template["pclk"][n]["y"] - hz["offset"]) / hz["pitch"]) for n in ("PCL", "PCH"))
    dscrl = [c for c in library.discover() if c.spec["kind"] == "dscrl"]
    assert len(dscrl) >= 14
    relaxed = []
    for cell in dscrl:
        # a cell may declare one track clear of the bars (its pins then reach met2 over met1)
        m = int((cell.spec.get("search") or {}).get("escape_margin", 2))
        relaxed += [cell.name] if m < 2 else []
        tracks = range(bar[0] + m, bar[1] - m + 1)
        cv = library.draw(cell)
        for pin in cell.spec["pins"]:
            assert _escape_points(cv, pin, tracks), (cell.name, pin)
    assert relaxed == ["dscrl_mux2_lvt"]
    tracks = range(bar[0] + 2, bar[1] - 1)
    # damaged: a pin whose li1 lies below the PCL bar only has no such point
    cv.pins[pin]["shapes"] = [("li1", (0.0, 0.3, cv.width, 0.7))]
    assert _escape_points(cv, pin, tracks) == []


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
    assert re.search(r"^cellaudit build: error: .*bad_1.*XQ", err) and err.count("\n") == 1
    assert (tmp_path / "b/gds/splitclock_sc12t__inv_1.gds").is_file()
    assert not (tmp_path / "b/gds/splitclock_sc12t__bad_1.gds").exists()


def test_unknown_cell_yaml_key_and_kind_are_errors(tmp_path):
    for text, match in (("kind: static\nsites: 3\n", "unknown keys"), ("kind: analog\n", "kind must be")):
        with pytest.raises(CellAuditError, match=match):
            _folder(tmp_path / match.replace(" ", "_"), "x_1", "", text)


def test_declared_port_order_and_bad_supplies(tmp_path):
    """The port order is the pins in cell.yaml order, then the kind's power ports (template.yaml
    `ports`) or the cell's own `supplies`; supplies out of that order, unknown, or also a pin are
    refused."""
    pins = "pins: {B: input, A: input, Y: output}\n"
    c = _folder(tmp_path / "p0", "x_1", "", "kind: static\n" + pins)
    assert library.pin_order(c) == ["B", "A", "Y", "VPWR", "VGND", "VPB", "VNB"]
    d = _folder(tmp_path / "p1", "x_1", "", "kind: dscrl\n" + pins)
    assert library.pin_order(d) == ["B", "A", "Y", "PCH", "PCL", "VPWR", "VGND", "VPB", "VNB"]
    t = _folder(tmp_path / "p2", "x_1", "", "kind: physical\nphysical: {type: tap, sites: 2}\nsupplies: [VPWR, VGND]\n")
    assert library.pin_order(t) == ["VPWR", "VGND"]
    for name, text in (("q1", "kind: static\nsupplies: [VGND, VPWR]\n"),
                       ("q2", "kind: static\nsupplies: [VPWR, PCH]\n"),
                       ("q3", "kind: static\nsupplies: VPWR\n"),
                       ("q4", "kind: static\npins: {VPWR: input}\nsupplies: [VPWR, VGND]\n")):
        with pytest.raises(CellAuditError, match="supplies"):
            _folder(tmp_path / name, "x_1", "", text)


def test_stage_is_declared_and_a_register_is_checked(tmp_path, monkeypatch):
    """stage: library (default) or signoff; a sequential mapping of an unknown type or with a
    clock that is no pin is refused; a register at stage signoff is built and kept out of the
    views."""
    seq = "kind: static\npins: {CLK: input, D: input, Q: output}\nsequential: {type: ff, clock: CLK, next_state: D}\n"
    for name, text, match in (("s1", "kind: static\nstage: beta\n", "stage must be one of"),
                              ("s2", seq.replace("type: ff", "type: sr"), "sequential.type must be"),
                              ("s4", seq.replace("clock: CLK", "clock: CK"), "sequential.clock CK is not a pin")):
        with pytest.raises(CellAuditError, match=match):
            _folder(tmp_path / name, "x_1", "", text)
    _folder(tmp_path / "s3", "x_1", "", seq + "stage: signoff\n")
    monkeypatch.setattr(library, "CELLS_DIR", tmp_path / "s3")
    cells = library.discover()
    assert [c.name for c in cells] == ["x_1"] and library.shipped(cells) == []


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
