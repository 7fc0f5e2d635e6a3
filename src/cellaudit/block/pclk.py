"""Our own power-clock check on a routed block: PCH1, PCL1, PCH2, PCL2 are neither shorted (to
each other, to a rail or to another signal) nor open.

The router's own violation count does not see either: two power-clock bars that touch inside
abutting cells count as a pin shape of each net, and an open power clock is a net the router
skipped. So we extract the conductor stack li1 .. met5 (with mcon and via1..via4) of the merged
GDS with KLayout's netlist extractor, flat, and probe it:

* each power-clock net at its top-level pin (DEF PINS) and each rail at its block pin;
* every DSCRL instance's PCH and PCL bar (LEF pin shape, placed by the DEF COMPONENTS), and the
  top-level net the DEF connects it to.

A bar on another conductor than its net's pin is OPEN; two of {PCH1, PCL1, PCH2, PCL2, VPWR,
VGND, other top-level pins} on one conductor is a SHORT.
"""
from __future__ import annotations

from dataclasses import dataclass, field
from pathlib import Path

from ..errors import CellAuditError
from . import defread, lef as lefmod
from .merge import CUTS, ROUTING, layer_table
from .netlist import PCLK_NETS

RAILS = ("VPWR", "VGND")
STACK = ["li1", "mcon", "met1", "via", "met2", "via2", "met3", "via3", "met4", "via4", "met5"]


@dataclass
class PclkResult:
    ok: bool
    shorts: list[str] = field(default_factory=list)
    opens: list[str] = field(default_factory=list)
    pins_checked: int = 0

    def as_dict(self) -> dict:
        return {"ok": self.ok, "shorts": self.shorts, "opens": self.opens,
                "pins_checked": self.pins_checked}


def _center(rect):
    return (rect[0] + rect[2]) / 2.0, (rect[1] + rect[3]) / 2.0


def check(gds: Path | str, def_path: Path | str, cell_lef: Path | str) -> PclkResult:
    import klayout.db as db

    d = defread.read(def_path)
    macros = lefmod.read(cell_lef)
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.cell(d.design)
    if top is None:
        raise CellAuditError(f"{gds}: no top cell {d.design}")
    if layout.dbu * d.dbu != 1.0 and abs(layout.dbu * d.dbu - 1.0) > 1e-9:
        raise CellAuditError(f"{gds}: database unit {layout.dbu} um does not match DEF units {d.dbu}")
    table = layer_table()
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    regions = {}
    for name in STACK:
        info = table[name]["drawing"]
        li = layout.find_layer(*info)
        regions[name] = l2n.make_layer(li if li is not None else layout.layer(*info), name)
    for name in STACK:
        l2n.connect(regions[name])
    for lower, cut, upper in zip(STACK[0::2], STACK[1::2], STACK[2::2]):
        l2n.connect(regions[lower], regions[cut])
        l2n.connect(regions[cut], regions[upper])
    l2n.extract_netlist()

    def probe(layer: str, x: float, y: float):
        if layer not in regions:
            return None
        net = l2n.probe_net(regions[layer], db.DPoint(x, y))
        return None if net is None else net.cluster_id

    um = 1.0 / d.dbu
    owner: dict[int, set[str]] = {}
    res = PclkResult(True)
    pin_net: dict[str, int | None] = {}
    for name, pin in d.pins.items():
        if pin.rect is None or pin.layer is None:
            continue
        cx, cy = _center(pin.rect)
        cid = probe(pin.layer, (pin.x + cx) * um, (pin.y + cy) * um)
        pin_net[pin.net] = cid
        if cid is not None:
            owner.setdefault(cid, set()).add(pin.net)
    for net in PCLK_NETS + RAILS:
        if net not in pin_net:
            res.opens.append(f"{net}: no top-level pin in the DEF")
        elif pin_net[net] is None:
            res.opens.append(f"{net}: no metal under its top-level pin")
    for cid, nets in owner.items():
        hit = sorted(nets)
        if len(hit) > 1 and set(hit) & set(PCLK_NETS):
            res.shorts.append("short: " + " - ".join(hit))
    # every DSCRL bar on its own net's conductor
    for net in PCLK_NETS:
        want = pin_net.get(net)
        for inst, pin in d.nets.get(net, []):
            comp = d.components.get(inst)
            if comp is None or comp.macro not in macros:
                continue
            m = macros[comp.macro]
            shapes = [s for s in m.pins[pin].shapes if s[0] in ROUTING] if pin in m.pins else []
            if not shapes:
                res.opens.append(f"{net}: {inst}/{pin} has no pin shape in the LEF")
                continue
            layer, rect = shapes[0]
            px, py = _center(rect)
            x, y = defread.place_point(comp, round(m.width * d.dbu), round(m.height * d.dbu),
                                       round(px * d.dbu), round(py * d.dbu))
            cid = probe(layer, x * um, y * um)
            res.pins_checked += 1
            if cid is None:
                res.opens.append(f"{net}: {inst}/{pin}: no metal at the bar")
            elif cid != want:
                others = sorted(owner.get(cid, set()))
                if others:
                    res.shorts.append(f"short: {inst}/{pin} (net {net}) sits on {', '.join(others)}")
                else:
                    res.opens.append(f"open: {inst}/{pin} is not connected to {net}")
    res.shorts = sorted(set(res.shorts))
    res.ok = not res.shorts and not res.opens
    return res
