"""Our sky130 technology for laygo2 0.6.9, generated from tech/sky130/*.yaml (nothing typed twice).

Units: laygo2 works on integers; one unit is 1 nm. The manufacturing grid (rules.yaml `grid`,
5 nm) is the pitch of the fine grids.

Placement grids
  site   x pitch = site width, y pitch = row height (the frame)
  mfg    the manufacturing grid in x and y (device islands, placed left to right relative to the
         island before them in their row: `right` of it plus the rule gap the placer computed)
Routing grids (RoutingGrid, one per layer; primary direction vertical)
  poly / li1 / met1   horizontal wires on the template's 12 tracks (template.yaml tracks.horizontal:
                      track n at y = offset + n * pitch), vertical wires on the manufacturing grid
                      (the device columns move with the gate pitches 2*cg / width step / diffusion
                      break, so no coarser x pitch holds them: tech/sky130/README.md); widths
                      poly.1a, li.1, m1.1, wire ends extended by half a width so abutting
                      segments overlap. Via of each grid: poly -> pcont (gate contact), li1 ->
                      mcon, met1 -> via (to the met2 power-clock tracks).
  met2                the power-clock tracks of template.yaml pclk (PCL, PCH): horizontal only.
Templates (laygo2 UserDefinedTemplate -> VirtualInstance with pins)
  frame(sites, implants, pclk, body_pins)  pins VPWR, VGND (met1 rails), VPB/VNB (wells),
                                           PCH/PCL (met2 bars)
  island(row, gates, widths, nets, ...)    a transistor island of n fingers; pins C<i> (li1
                                           contact columns, net of the diffusion node), G<i>
                                           (poly of gate i, its net)
  pcont / mcon / via                       gate contact, mcon, via1 with their landings
"""
from __future__ import annotations

import numpy as np

from ..errors import CellAuditError
from ..tech import Tech
from . import prims
from .frame import frame as draw_frame
from .prims import Rules

try:  # laygo2 0.6.9 imports matplotlib and pyyaml at import time
    from laygo2.object.grid import (CircularMapping as CM, CircularMappingArray as CMA,
                                    OneDimGrid, PlacementGrid, RoutingGrid)
    from laygo2.object.physical import Pin, Rect, VirtualInstance
    from laygo2.object.template import UserDefinedTemplate
    import laygo2.object.database as ldb
    _IMPORT_ERROR = None
except ImportError as exc:  # reported as a cell generation error
    _IMPORT_ERROR = exc


def _bbox(shapes) -> np.ndarray:
    b = np.array([s[1] for s in shapes], dtype=np.int64)
    return np.array([[b[:, 0].min(), b[:, 1].min()], [b[:, 2].max(), b[:, 3].max()]])


class LaygoTech:
    def __init__(self, tech: Tech):
        if _IMPORT_ERROR is not None:
            raise CellAuditError(f"laygo2 not importable ({_IMPORT_ERROR}); install the project's "
                                 "dependencies (make venv)")
        self.t = tech
        self.r = r = Rules(tech)
        g = r.grid
        hz = tech.template["tracks"]["horizontal"]
        self.track_pitch, self.track_offset = prims.nm(hz["pitch"]), prims.nm(hz["offset"])
        self.grids = {
            "site": PlacementGrid(name="site",
                                  vgrid=OneDimGrid(name="site_x", scope=[0, r.site], elements=[0]),
                                  hgrid=OneDimGrid(name="site_y", scope=[0, r.row], elements=[0])),
            "mfg": PlacementGrid(name="mfg",
                                 vgrid=OneDimGrid(name="mfg_x", scope=[0, g], elements=[0]),
                                 hgrid=OneDimGrid(name="mfg_y", scope=[0, g], elements=[0])),
        }
        self.templates = {
            "pcont": self._template("pcont", lambda p: prims.poly_contact(r, 0, 0, p.get("net"), p.get("wide", "x"))),
            "mcon": self._template("mcon", lambda p: prims.mcon(r, 0, 0, p.get("net"), p.get("wide", "y"))),
            "via": self._template("via", lambda p: prims.via1(r, 0, 0, p.get("net"), p.get("wide", "y"))),
            "island": self._template("island", self._island, self._island_pins),
            "frame": self._template("frame", self._frame, self._frame_pins),
        }
        self.grids["poly"] = self._routing("poly", r["poly.1a"], "pcont")
        self.grids["li1"] = self._routing("li1", r["li.1"], "mcon")
        self.grids["met1"] = self._routing("met1", r["m1.1"], "via")

    # -- templates --------------------------------------------------------------------------------
    def _template(self, name: str, draw, pins=None) -> "UserDefinedTemplate":
        def bbox_func(params):
            return _bbox(draw(params or {}))

        def pins_func(params):
            return pins(params or {}) if pins else {}

        def generate_func(name=None, shape=None, pitch=None, transform="R0", params=None):
            params = params or {}
            shapes = draw(params)
            bb = _bbox(shapes)
            size = params.get("size")
            elements = {f"R{i}": Rect(xy=[[b[0], b[1]], [b[2], b[3]]], layer=[lay, "drawing"], netname=net)
                        for i, (lay, b, net) in enumerate(shapes)}
            return VirtualInstance(name=name, libname="splitclock_laygo", cellname=f"{name}_{name or 'v'}",
                                   xy=np.array([0, 0]), native_elements=elements, shape=shape,
                                   pitch=pitch, unit_size=np.array(size) if size else bb[1],
                                   pins=pins_func(params), transform=transform, params=params)

        return UserDefinedTemplate(name=name, bbox_func=bbox_func, pins_func=pins_func,
                                   generate_func=generate_func)

    def _island(self, p):
        return prims.island(self.r, p["spec"], p["rail"])[0]

    def _island_pins(self, p):
        _, pins = prims.island(self.r, p["spec"], p["rail"])
        out = {}
        for name, (net, b) in pins.items():
            lay = "li1" if name.startswith("C") else "poly"
            out[name] = Pin(xy=[[b[0], b[1]], [b[2], b[3]]], layer=[lay, "pin"], netname=net)
        return out

    def _frame(self, p):
        return draw_frame(self.r, p["sites"], p.get("implants", "logic"), p.get("pclk", False),
                          p.get("body_pins", True)).shapes

    def _frame_pins(self, p):
        f = draw_frame(self.r, p["sites"], p.get("implants", "logic"), p.get("pclk", False),
                       p.get("body_pins", True))
        return {net: Pin(xy=[[b[0], b[1]], [b[2], b[3]]], layer=[lay, "pin"], netname=net)
                for net, pv in f.pins.items() for lay, b in pv.shapes[:1]}

    # -- routing grids ----------------------------------------------------------------------------
    def _routing(self, layer: str, width: int, via: str) -> "RoutingGrid":
        g = self.r.grid
        half = width // 2
        vgrid = OneDimGrid(name=f"{layer}_x", scope=[0, g], elements=[0])
        hgrid = OneDimGrid(name=f"{layer}_y", scope=[0, self.track_pitch], elements=[self.track_offset])
        tvia = self.templates[via]
        return RoutingGrid(name=layer, vgrid=vgrid, hgrid=hgrid,
                           vwidth=CM([width]), hwidth=CM([width]),
                           vextension=CM([half]), hextension=CM([half]),
                           vlayer=CM([[layer, "drawing"]], dtype=object),
                           hlayer=CM([[layer, "drawing"]], dtype=object),
                           pin_vlayer=CM([[layer, "pin"]], dtype=object),
                           pin_hlayer=CM([[layer, "pin"]], dtype=object),
                           viamap=CMA(elements=np.array([[tvia]], dtype=object), dtype=object),
                           primary_grid="vertical",
                           xcolor=CM([None], dtype=object), ycolor=CM([None], dtype=object),
                           vextension0=CM([half]), hextension0=CM([half]))

    def mn(self, layer: str, x: int, y: int) -> list[int]:
        """Abstract coordinates of (x nm, y nm) on a routing grid: y must be on a track."""
        k, rem = divmod(y - self.track_offset, self.track_pitch)
        if rem or x % self.r.grid:
            raise CellAuditError(f"({x}, {y}) nm is not on the {layer} routing grid")
        return [x // self.r.grid, k]

    def design(self, name: str):
        return ldb.Design(name=name, libname=self.t.template["library"])


def shapes_of(dsn) -> list[prims.Shape]:
    """Flatten a laygo2 Design (Rects with their extensions, VirtualInstances) into shapes (nm)."""
    out = []
    for r in dsn.rects.values():
        out.append((str(r.layer[0]), _rect_box(r), r.netname))
    for vi in dsn.virtual_instances.values():
        if vi.transform != "R0":
            raise CellAuditError(f"{dsn.name}: only R0 virtual instances are exported")
        ox, oy = (int(v) for v in vi.xy)
        for el in vi.native_elements.values():
            (x0, y0), (x1, y1) = el.bbox
            out.append((str(el.layer[0]), (int(x0) + ox, int(y0) + oy, int(x1) + ox, int(y1) + oy),
                        el.netname))
    return out


def _rect_box(r) -> prims.Box:
    (x0, y0), (x1, y1) = (tuple(int(v) for v in p) for p in np.sort(np.array(r.xy), axis=0))
    hx, vy = int(r.hextension or 0), int(r.vextension or 0)
    return (x0 - hx, y0 - vy, x1 + hx, y1 + vy)
