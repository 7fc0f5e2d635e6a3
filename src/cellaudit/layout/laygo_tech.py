"""Our sky130 technology description for laygo2, built in Python from tech/sky130/*.yaml.

Nothing here is copied from a laygo2 technology example: the grids come from template.yaml (site,
horizontal tracks) and the cell's own device columns, the templates draw their shapes with our stick
primitives (layout/stick.py) and frame (layout/template.py) on a scratch Canvas, so every rule value
still comes from rules.yaml through cellaudit.tech.

Units: laygo2 works on integers; one unit is 1 nm (UNIT um). The manufacturing grid (0.005 um) is
5 units.

Grids
  placement 'site'   x pitch = site width, y pitch = row height (the frame is placed here)
  placement 'mfg'    the manufacturing grid (device stacks are placed here)
  routing   'poly' / 'li1' / 'met1' / 'met2' (routing_grid): vertical wires on the cell's own x
            positions (contact columns, gates, site columns), horizontal wires on the template's
            12 horizontal tracks (pitch 0.34, offset 0.17: track n is at y = 0.17 + 0.34 n). The
            via of each grid goes one layer up: poly -> li1 (gate contact), li1 -> met1 (mcon),
            met1 -> met2 (via).

Templates (laygo2 UserDefinedTemplate, generating VirtualInstances)
  frame(sites, pclk)  the 12-track frame (rails, n-well, implants, power-clock bars)
  mos_stack           a transistor stack (stick.mos_stack), params: row, cxs, gxs, widths, nets,
                      gates, l, lvt (x relative to the instance origin)
  pcont / mcon / via  gate contact, mcon, via with their landings (params: net)
"""
from __future__ import annotations

import numpy as np

from ..errors import CellAuditError
from ..tech import Tech
from .canvas import Canvas
from . import stick
from .template import frame as draw_frame

try:  # laygo2 0.6.9 imports matplotlib and pyyaml at import time
    import laygo2
    from laygo2.object.grid import (CircularMapping as CM, CircularMappingArray as CMA,
                                    OneDimGrid, PlacementGrid, RoutingGrid)
    from laygo2.object.physical import Rect, VirtualInstance
    from laygo2.object.template import UserDefinedTemplate
except ImportError as exc:  # pragma: no cover - reported as a cell generation error
    laygo2 = None
    _IMPORT_ERROR = exc

UNIT = 0.001  # um per laygo2 unit


def iu(v: float) -> int:
    """um -> laygo2 integer units."""
    return int(round(v / UNIT))


def canvas_to_elements(cv: Canvas) -> dict:
    """The shapes of a scratch Canvas as laygo2 Rects (layer [name, 'drawing'], netname)."""
    out = {}
    for i, sh in enumerate(cv.shapes):
        x0, y0, x1, y1 = (iu(v) for v in sh.box)
        out[f"R{i}"] = Rect(xy=[[x0, y0], [x1, y1]], layer=[sh.layer, "drawing"], netname=sh.net)
    return out


class LaygoTech:
    def __init__(self, tech: Tech):
        if laygo2 is None:
            raise CellAuditError(f"laygo2 not importable ({_IMPORT_ERROR}); "
                                 "pip install laygo2 pyyaml matplotlib")
        self.t = tech
        tpl = tech.template
        self.site_w, self.row_h = iu(tech.site_w), iu(tech.row_h)
        hz = tpl["tracks"]["horizontal"]
        self.track_pitch, self.track_offset = iu(hz["pitch"]), iu(hz["offset"])
        self.track_count = int(hz["count"])
        g = iu(tech.grid)
        self.grids = {
            "site": PlacementGrid(name="site",
                                  vgrid=OneDimGrid(name="site_x", scope=[0, self.site_w], elements=[0]),
                                  hgrid=OneDimGrid(name="site_y", scope=[0, self.row_h], elements=[0])),
            "mfg": PlacementGrid(name="mfg",
                                 vgrid=OneDimGrid(name="mfg_x", scope=[0, g], elements=[0]),
                                 hgrid=OneDimGrid(name="mfg_y", scope=[0, g], elements=[0])),
        }
        self.templates = {
            "mos_stack": self._template("mos_stack", self._draw_stack),
            "pcont": self._template("pcont", lambda cv, p: stick.poly_contact(cv, p.get("net"), 0, 0,
                                                                          p.get("li", "y"))),
            "mcon": self._template("mcon", lambda cv, p: stick.mcon_pad(cv, p.get("net"), 0, 0,
                                                                       p.get("wide", "x"))),
            "via": self._template("via", lambda cv, p: stick.via_pad(cv, p.get("net"), 0, 0)),
        }

    def track_y(self, n: int) -> float:
        return (self.track_offset + n * self.track_pitch) * UNIT

    # -- templates -------------------------------------------------------------------------------
    def _template(self, name: str, draw) -> "UserDefinedTemplate":
        tech = self.t

        def shapes(params):
            cv = Canvas(tech, name)
            draw(cv, params or {})
            return cv

        def bbox_func(params):
            cv = shapes(params)
            boxes = np.array([[iu(s.box[0]), iu(s.box[1]), iu(s.box[2]), iu(s.box[3])]
                              for s in cv.shapes])
            return np.array([[boxes[:, 0].min(), boxes[:, 1].min()],
                             [boxes[:, 2].max(), boxes[:, 3].max()]])

        def pins_func(params):
            return {}

        def generate_func(name=None, shape=None, pitch=None, transform="R0", params=None):
            cv = shapes(params)
            bb = bbox_func(params)
            return VirtualInstance(name=name, libname="splitclock_laygo", cellname=name or "v",
                                   xy=np.array([0, 0]), native_elements=canvas_to_elements(cv),
                                   shape=shape, pitch=pitch, unit_size=bb[1] - bb[0],
                                   pins=pins_func(params), transform=transform, params=params)

        return UserDefinedTemplate(name=name, bbox_func=bbox_func, pins_func=pins_func,
                                   generate_func=generate_func)

    def _draw_stack(self, cv: Canvas, p: dict) -> None:
        stick.mos_stack(cv, p["row"], p["cxs"], p["gxs"], p["widths"], p["nets"], p["gates"],
                        p["l"], p.get("lvt", False))

    def frame_template(self, sites: int, pclk: bool) -> "UserDefinedTemplate":
        return self._template("frame", lambda cv, p: draw_frame(cv, sites, "logic", pclk))

    def frame_canvas(self, name: str, sites: int, pclk: bool) -> Canvas:
        """The frame drawn on a scratch canvas: its pins and labels go to the exported cell."""
        cv = Canvas(self.t, name)
        draw_frame(cv, sites, "logic", pclk)
        return cv

    # -- routing grids ---------------------------------------------------------------------------
    def routing_grid(self, layer: str, xs_um: list[float], width_um: float, cell_w_um: float,
                     via: str | None, vwidths_um: dict | None = None,
                     hwidth_um: float | None = None, ext_um: float = 0.0,
                     ext0_um: float | None = None) -> "RoutingGrid":
        """Vertical wires of `layer` on the x positions xs_um (the cell's own columns), horizontal
        wires on the template tracks; `via` names the template placed by Design.via on this grid."""
        xs = sorted({iu(x) for x in xs_um})
        nx, ny = len(xs), 1
        vw = [iu((vwidths_um or {}).get(round(x * UNIT, 3), width_um)) for x in xs]
        hw = iu(hwidth_um if hwidth_um is not None else width_um)
        ext = iu(ext_um)
        ext0 = iu(ext0_um if ext0_um is not None else ext_um)
        vgrid = OneDimGrid(name=f"{layer}_x", scope=[0, iu(cell_w_um)], elements=xs)
        hgrid = OneDimGrid(name=f"{layer}_y", scope=[0, self.track_pitch],
                           elements=[self.track_offset])
        tvia = self.templates[via] if via else self.templates["mcon"]
        g = RoutingGrid(name=layer, vgrid=vgrid, hgrid=hgrid,
                        vwidth=CM(vw), hwidth=CM([hw] * ny),
                        vextension=CM([ext] * nx), hextension=CM([ext] * ny),
                        vlayer=CM([[layer, "drawing"]] * nx, dtype=object),
                        hlayer=CM([[layer, "drawing"]] * ny, dtype=object),
                        pin_vlayer=CM([[layer, "pin"]] * nx, dtype=object),
                        pin_hlayer=CM([[layer, "pin"]] * ny, dtype=object),
                        viamap=CMA(elements=np.array([[tvia] * ny] * nx, dtype=object), dtype=object),
                        primary_grid="vertical",
                        xcolor=CM([None] * nx, dtype=object), ycolor=CM([None] * ny, dtype=object),
                        vextension0=CM([ext0] * nx), hextension0=CM([ext0] * ny))
        g.xs_um = [x * UNIT for x in xs]
        return g


def m_of(grid, x_um: float) -> int:
    """Column index of x on a routing grid built by LaygoTech.routing_grid."""
    x = iu(x_um)
    for i, v in enumerate(grid.xs_um):
        if iu(v) == x:
            return i
    raise CellAuditError(f"x = {x_um} is not a column of routing grid {grid.name}")


def export(dsn, cv: Canvas) -> None:
    """Flatten a laygo2 Design (Rects with extensions, VirtualInstances) onto our Canvas."""
    def add(layer, box, net):
        (x0, y0), (x1, y1) = box
        cv.rect(layer, x0 * UNIT, y0 * UNIT, x1 * UNIT, y1 * UNIT, net)

    for r in dsn.rects.values():
        (x0, y0), (x1, y1) = r.bbox
        hx, vy = int(r.hextension or 0), int(r.vextension or 0)
        add(str(r.layer[0]), ((x0 - hx, y0 - vy), (x1 + hx, y1 + vy)), r.netname)
    for vi in dsn.virtual_instances.values():
        for el in vi.native_elements.values():
            if vi.transform != "R0":
                raise CellAuditError(f"{cv.name}: only R0 virtual instances are exported")
            (x0, y0), (x1, y1) = el.bbox
            ox, oy = vi.xy
            add(str(el.layer[0]), ((x0 + ox, y0 + oy), (x1 + ox, y1 + oy)), el.netname)
