"""LEF antenna data computed from the layout: per pin, ANTENNAGATEAREA (the area of the gates the
pin's net drives: poly over diff) and ANTENNADIFFAREA (the source/drain diffusion on the net:
diff not under poly), in um^2.

The layout is traced with KLayout's LayoutToNetlist over the conducting stack (diff/tap, poly,
licon1, li1, mcon, met1, via, met2), nets named by the pin labels. It reads either the drawn
shapes of a cell (a layout.canvas.Canvas: the LEF writer's hook `pin_lines`) or a GDS file (the
check `check_lef`, which compares a LEF's antenna lines with the layout)."""
from __future__ import annotations

import re
from pathlib import Path

import klayout.db as kdb

from ..errors import CellAuditError
from ..formats.gds import read_cell
from ..tech import Tech, load

CONDUCTORS = ("poly", "licon1", "li1", "mcon", "met1", "via", "met2")
STACK = (("poly", "licon1"), ("sd", "licon1"), ("tap", "licon1"), ("licon1", "li1"),
         ("li1", "mcon"), ("mcon", "met1"), ("met1", "via"), ("via", "met2"))
LABELLED = ("li1", "met1", "met2")
TOL_UM2 = 1e-3          # LEF values are written to 4 decimals


def _areas(ly: kdb.Layout, cell: kdb.Cell, tech: Tech, where: str) -> dict[str, tuple[float, float]]:
    """{net name: (gate area, diff area)} of every labelled net."""
    l2n = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(ly, cell, []))
    l2n.threads = 1

    def layer(name, purpose="drawing"):
        return ly.layer(*tech.layer(name, purpose))

    reg = {n: l2n.make_layer(layer(n), n) for n in CONDUCTORS + ("diff", "tap")}
    sd = reg["diff"] - reg["poly"]
    l2n.register(sd, "sd")
    reg["sd"] = sd
    for a, b in STACK:
        l2n.connect(reg[a], reg[b])
    for n in LABELLED:
        txt = l2n.make_text_layer(layer(n, "label"), f"{n}_label")
        l2n.connect(reg[n], txt)
    for n in CONDUCTORS + ("sd", "tap"):
        l2n.connect(reg[n])
    l2n.extract_netlist()
    gate_region = reg["poly"] & reg["diff"]
    dbu2 = ly.dbu * ly.dbu
    out: dict[str, tuple[float, float]] = {}
    circuit = l2n.netlist().circuit_by_name(cell.name)
    if circuit is None:
        raise CellAuditError(f"{where}: antenna: no circuit {cell.name} after tracing")
    for net in circuit.each_net():
        name = net.name
        if not name:
            continue
        poly = l2n.shapes_of_net(net, reg["poly"], True)
        gate = (poly & gate_region.dup().flatten()).area() * dbu2
        diff = l2n.shapes_of_net(net, reg["sd"], True).area() * dbu2
        g, d = out.get(name, (0.0, 0.0))
        out[name] = (g + gate, d + diff)
    return out


def from_canvas(cv) -> dict[str, tuple[float, float]]:
    """Antenna areas of a drawn cell (the shapes that become its GDS)."""
    ly = kdb.Layout()
    ly.dbu = 0.001
    top = ly.create_cell(cv.name)
    for sh in cv.shapes:
        lay = ly.layer(*cv.tech.layer(sh.layer))
        top.shapes(lay).insert(kdb.DBox(*sh.box))
    for layer, text, x, y in cv.labels:
        try:
            lay = ly.layer(*cv.tech.layer(layer, "label"))
        except CellAuditError:
            continue
        top.shapes(lay).insert(kdb.DText(text, x, y))
    return _areas(ly, top, cv.tech, cv.name)


def from_gds(path: Path | str, cell: str, tech: Tech | None = None) -> dict[str, tuple[float, float]]:
    ly, top = read_cell(path, cell)
    return _areas(ly, top, tech or load(), str(path))


_CACHE: dict[int, tuple[object, dict]] = {}


def pin_lines(cv, net: str, direction: str) -> list[str]:
    """The LEF lines of one pin (the LEF writer's hook): ANTENNAGATEAREA on inputs,
    ANTENNADIFFAREA on every pin whose net touches diffusion (outputs, diodes)."""
    if net in ("VPWR", "VGND", "VPB", "VNB"):
        return []
    hit = _CACHE.get(id(cv))
    if hit is None or hit[0] is not cv:
        hit = (cv, from_canvas(cv))
        _CACHE.clear()
        _CACHE[id(cv)] = hit
    gate, diff = hit[1].get(net, (0.0, 0.0))
    out = []
    if gate > 0 and direction != "OUTPUT":
        out.append(f"    ANTENNAGATEAREA {gate:.4f} ;")
    if diff > 0:
        out.append(f"    ANTENNADIFFAREA {diff:.4f} ;")
    return out


def read_lef(path: Path | str) -> dict[str, dict[str, dict[str, float]]]:
    """{macro: {pin: {'DIRECTION': str, 'ANTENNAGATEAREA': v, 'ANTENNADIFFAREA': v}}}."""
    try:
        text = Path(path).read_text()
    except OSError as exc:
        raise CellAuditError(f"{path}: cannot read LEF ({exc.strerror})") from None
    out: dict = {}
    for m in re.finditer(r"^MACRO (\S+)(.*?)^END \1", text, re.M | re.S):
        pins = out.setdefault(m.group(1), {})
        for p in re.finditer(r"^\s*PIN (\S+)(.*?)^\s*END \1", m.group(2), re.M | re.S):
            vals = dict((k, float(v)) for k, v in re.findall(r"(ANTENNA(?:GATE|DIFF)AREA) ([\d.eE+-]+)", p.group(2)))
            d = re.search(r"DIRECTION (\w+)", p.group(2))
            pins[p.group(1)] = {**vals, "DIRECTION": d.group(1) if d else ""}
    return out


def check_lef(lef: Path | str, gds_dir: Path | str, cells: list[str] | None = None) -> list[str]:
    """Every signal pin's antenna lines in the LEF against the areas traced in the cell's GDS
    (gds_dir/<cell>.gds); [] when all agree, else one line per difference."""
    tech = load()
    lef_vals = read_lef(lef)
    bad = []
    for macro, pins in sorted(lef_vals.items()):
        if cells is not None and macro not in cells:
            continue
        gds = Path(gds_dir) / f"{macro}.gds"
        areas = from_gds(gds, macro, tech)
        for pin, vals in pins.items():
            if pin in ("VPWR", "VGND", "VPB", "VNB"):
                continue
            gate, diff = areas.get(pin, (0.0, 0.0))
            checks = [("ANTENNADIFFAREA", diff)]
            if vals["DIRECTION"] != "OUTPUT":          # outputs carry no gate area (pin_lines)
                checks.append(("ANTENNAGATEAREA", gate))
            for key, want in checks:
                got = vals.get(key, 0.0)
                if abs(got - want) > TOL_UM2:
                    bad.append(f"{macro} pin {pin}: LEF {key} {got:g}, layout {want:.4f} um^2")
    return bad
