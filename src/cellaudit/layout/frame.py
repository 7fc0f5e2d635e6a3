"""The 12-track frame every cell shares, in nm: boundary, areaid.standardc, met1 rails with li1
straps and mcon stitches, n-well from mid-row up, implants, power-clock met2 bars, and the pin
view of the supply, body and power-clock ports (pin-purpose shape + label on the same layer, wells
included: VPB on nwell, VNB on pwell, as the kit's cells carry them)."""
from __future__ import annotations

from dataclasses import dataclass, field

from .prims import Rules, Shape, nm, snap_up, square


@dataclass
class PinView:
    use: str
    direction: str
    shapes: list[tuple[str, tuple]]          # (pin layer, box nm)
    label: tuple[str, int, int]              # (label layer, x, y) nm


@dataclass
class Frame:
    width: int
    shapes: list[Shape] = field(default_factory=list)
    pins: dict[str, PinView] = field(default_factory=dict)


def frame(r: Rules, sites: int, implants: str | None = "logic", pclk: bool = False,
          body_pins: bool = True) -> Frame:
    """The frame of a cell `sites` wide. implants: 'logic' (nsdm below, psdm above the n-well
    edge), 'tap' (the opposite, for tap cells) or None (no diffusion in the cell). body_pins: VPB
    and VNB are ports (every cell but the tap, whose wells are its supplies)."""
    tpl = r.t.template
    w, h = sites * r.site, r.row
    f = Frame(w)
    add = f.shapes.append
    add(("prBoundary", (0, 0, w, h), None))
    add(("areaid.standardc", (0, 0, w, h), None))
    rail_h, li_h = nm(tpl["rails"]["width"]) // 2, nm(tpl["rails"]["li1_width"]) // 2
    for net, y in (("VGND", 0), ("VPWR", h)):
        rail = (0, y - rail_h, w, y + rail_h)
        add(("met1", rail, net))
        add(("li1", (0, y - li_h, w, y + li_h), net))
        for k in range(sites):
            add(("mcon", square(k * r.site + r.site // 2, y, r["ct.1"]), net))
        f.pins[net] = PinView("POWER" if net == "VPWR" else "GROUND", "INOUT", [("met1", rail)],
                              ("met1", w // 2, y))
    ov, edge = nm(tpl["nwell"]["overhang"]), r.nwell_edge
    add(("nwell", (-ov, edge, w + ov, h + ov), "VPB"))
    if body_pins:
        f.pins["VPB"] = PinView("POWER", "INOUT", [("nwell", (0, edge, w, h))],
                                ("nwell", w // 2, (edge + h) // 2))
        f.pins["VNB"] = PinView("GROUND", "INOUT", [("pwell", (0, 0, w, edge))],
                                ("pwell", w // 2, edge // 2))
    # Logic implants overhang the rail edges by nsd.2/2, so they overlap the same implant of the
    # flipped row beyond and never meet it only at a corner; taps carry the opposite implants,
    # held nsd.2 off the n-well edge and nsd.2/2 off the rail edges, clear of every overhang.
    sp = r["nsd.2"]
    half = snap_up(sp // 2, r.grid)
    if implants == "logic":
        add(("nsdm", (0, -half, w, edge), None))
        add(("psdm", (0, edge, w, h + half), None))
    elif implants == "tap":
        add(("psdm", (0, half, w, edge - sp), None))
        add(("nsdm", (0, edge + sp, w, h - half), None))
    if pclk:
        inset = snap_up(r["m2.2"] // 2, r.grid)
        bh = nm(tpl["pclk"]["width"]) // 2
        for net in ("PCH", "PCL"):
            y = nm(tpl["pclk"][net]["y"])
            bar = (inset, y - bh, w - inset, y + bh)
            add(("met2", bar, net))
            f.pins[net] = PinView("CLOCK", "INPUT", [("met2", bar)], ("met2", w // 2, y))
    return f


def pclk_track(r: Rules, net: str) -> int:
    """The horizontal track a power-clock bar runs on."""
    y = nm(r.t.template["pclk"][net]["y"])
    for n in range(r.n_tracks):
        if r.track_y(n) == y:
            return n
    raise ValueError(f"template.yaml: pclk {net} y={y} nm is not on a horizontal track")
