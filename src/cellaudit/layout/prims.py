"""Shared layout primitives, in integer nanometres, every value from tech/sky130/*.yaml.

This is the bottom of src/cellaudit/layout/: it imports only cellaudit.tech and errors, and nothing
here imports any other layout module (frame, templates, placer, router and generator build on it).

A shape is (layer, (x0, y0, x1, y1), net): layer a kit drawing-layer name of layers.yaml, the box in
nm, net the net name or None. The functions return lists of shapes; they never draw twice what
another primitive draws.
"""
from __future__ import annotations

import functools
import math
from dataclasses import dataclass

from ..errors import CellAuditError
from ..tech import Tech

Box = tuple[int, int, int, int]
Shape = tuple[str, Box, "str | None"]


def nm(um: float) -> int:
    return int(round(float(um) * 1000))


def gap(a: Box, b: Box) -> int:
    """Chebyshev gap between two boxes: < 0 overlap, 0 touch, > 0 apart (the larger axis gap)."""
    return max(a[0] - b[2], b[0] - a[2], a[1] - b[3], b[1] - a[3])


def grow(b: Box, dx: int, dy: int | None = None) -> Box:
    dy = dx if dy is None else dy
    return (b[0] - dx, b[1] - dy, b[2] + dx, b[3] + dy)


def square(x: int, y: int, size: int) -> Box:
    h = size // 2
    return (x - h, y - h, x - h + size, y - h + size)


def snap_up(v: int, grid: int) -> int:
    return -((-v) // grid) * grid


@dataclass(frozen=True)
class Rules:
    """The rule table and the template in nm, with the derived distances the generator uses."""
    t: Tech

    def __getitem__(self, rule_id: str) -> int:
        cache = self.__dict__.setdefault("_nm", {})
        v = cache.get(rule_id)
        if v is None:
            v = cache[rule_id] = nm(self.t.rule(rule_id))
        return v

    @functools.cached_property
    def grid(self) -> int:
        return nm(self.t.grid)

    @property
    def site(self) -> int:
        return nm(self.t.site_w)

    @property
    def row(self) -> int:
        return nm(self.t.row_h)

    def track_y(self, n: int) -> int:
        hz = self.t.template["tracks"]["horizontal"]
        return nm(hz["offset"]) + n * nm(hz["pitch"])

    @property
    def n_tracks(self) -> int:
        return int(self.t.template["tracks"]["horizontal"]["count"])

    @property
    def nwell_edge(self) -> int:
        return nm(self.t.template["nwell"]["edge"])

    @property
    def nmos_bottom(self) -> int:
        return nm(self.t.template["rows"]["nmos_bottom"])

    @property
    def pmos_top(self) -> int:
        return nm(self.t.template["rows"]["pmos_top"])

    # -- derived device distances --------------------------------------------------------------
    def cg(self, l: int) -> int:
        """Diffusion-contact centre to gate centre: l/2 + licon.11 + licon.1/2."""
        return snap_up(l // 2 + self["licon.11"] + self["licon.1"] // 2, self.grid)

    @property
    def diff_end(self) -> int:
        """Diffusion past a contact column's centre: licon.1/2 + licon.5c."""
        return self["licon.1"] // 2 + self["licon.5c"]

    @property
    def edge_clear(self) -> int:
        """Contact centre to the cell's left/right edge, so abutted diffusions keep difftap.3."""
        return snap_up(self.diff_end + self["difftap.3"] // 2, self.grid)

    def step_pitch(self, la: int, lb: int) -> int:
        """Gate pitch across a width step: the wider diffusion runs poly.7 past its gate and
        stops poly.4 short of the narrower gate's poly."""
        return snap_up(la // 2 + self["poly.7"] + self["poly.4"] + lb // 2, self.grid)

    def break_pitch(self, la: int, lb: int) -> int:
        """Gate pitch across a diffusion break: contact, diffusion end, difftap.3, and back."""
        return self.cg(la) + 2 * self.diff_end + self["difftap.3"] + self.cg(lb)

    def spacing(self, layer: str) -> int:
        return self[SPACING_RULE[layer]]


# same-layer spacing of each drawn layer the router and checks place
SPACING_RULE = {"poly": "poly.2", "li1": "li.3", "met1": "m1.2", "met2": "m2.2",
                "licon1": "licon.2", "mcon": "ct.2", "via": "via.2", "npc": "npc.2",
                "diff": "difftap.3"}


# -- contacts and vias ----------------------------------------------------------------------------
def contacts_in(r: Rules, y0: int, y1: int) -> list[int]:
    """licon centres in a contact column of a diffusion spanning y0..y1 (licon.1/2/5c)."""
    lic, sp, enc = r["licon.1"], r["licon.2"], r["licon.5c"]
    n = (y1 - y0 - 2 * enc - lic) // (lic + sp) + 1
    if n < 1:
        raise CellAuditError(f"diffusion {y1 - y0} nm too narrow for a contact")
    used = n * lic + (n - 1) * sp
    start = snap_up(y0 + (y1 - y0 - used) // 2, r.grid)
    return [start + lic // 2 + i * (lic + sp) for i in range(n)]


def mcon(r: Rules, x: int, y: int, net: str | None, wide: str = "y") -> list[Shape]:
    """mcon with its met1 landing (m1.5 along `wide`, m1.4 across); li1 under it is the wire's."""
    c = r["ct.1"]
    ex, ey = (r["m1.5"], r["m1.4"]) if wide == "x" else (r["m1.4"], r["m1.5"])
    cut = square(x, y, c)
    return [("mcon", cut, net), ("met1", grow(cut, ex, ey), net)]


def via1(r: Rules, x: int, y: int, net: str | None, wide: str = "y") -> list[Shape]:
    """via (met1-met2) with its met1 (via.4a / via.5a) and met2 (m2.4 / m2.5 along x) landings."""
    c = r["via.1a"]
    ex, ey = (r["via.5a"], r["via.4a"]) if wide == "x" else (r["via.4a"], r["via.5a"])
    cut = square(x, y, c)
    return [("via", cut, net), ("met1", grow(cut, ex, ey), net),
            ("met2", grow(cut, r["m2.5"], r["m2.4"]), net)]


def poly_contact(r: Rules, x: int, y: int, net: str | None, li: str = "x") -> list[Shape]:
    """Gate contact: licon on a poly pad (licon.8 across x, licon.8a along y, so a neighbouring
    gate at two contact pitches keeps poly.2), npc around it (licon.15), and the li1 landing
    with li.5 along `li`."""
    lic = r["licon.1"]
    cut = square(x, y, lic)
    ex, ey = (r["li.5"], 0) if li == "x" else (0, r["li.5"])
    return [("licon1", cut, net), ("poly", grow(cut, r["licon.8"], r["licon.8a"]), net),
            ("npc", grow(cut, r["licon.15"]), None), ("li1", grow(cut, ex, ey), net)]


def poly_pad_box(r: Rules, x: int, y: int) -> Box:
    return grow(square(x, y, r["licon.1"]), r["licon.8"], r["licon.8a"])


# -- transistor islands -----------------------------------------------------------------------------
@dataclass
class IslandSpec:
    """One diffusion island of row 'n' or 'p': gates at gxs (absolute nm), one width and length
    per gate, contact columns at cxs (len(gxs) + 1; None = an uncontacted shared node), nets of
    the diffusion nodes (len(gxs) + 1) and of the gates."""
    row: str
    gxs: list[int]
    widths: list[int]
    ls: list[int]
    cxs: list[int | None]
    nets: list[str]
    gates: list[str]


def row_span(r: Rules, row: str, w: int) -> tuple[int, int]:
    return (r.nmos_bottom, r.nmos_bottom + w) if row == "n" else (r.pmos_top - w, r.pmos_top)


def island(r: Rules, s: IslandSpec, rail: str) -> tuple[list[Shape], dict]:
    """Shapes of one island and its pins: {'C<i>': (net, li1 box) for each contacted node,
    'G<i>': (net, poly box) for each gate}. Contacts on `rail` are strapped in li1 to the rail."""
    out: list[Shape] = []
    pins: dict = {}
    n = len(s.gxs)
    end, ext = r.diff_end, r["poly.7"]
    for k in range(n):
        g, w, l = s.gxs[k], s.widths[k], s.ls[k]
        if k == 0:
            x0 = s.cxs[0] - end
        elif s.widths[k - 1] == w:
            x0 = (s.gxs[k - 1] + g) // 2
        elif s.widths[k - 1] > w:         # narrower: run under the wider neighbour's step
            x0 = s.gxs[k - 1]
        else:                             # wider: poly.7 past the gate, poly.4 short of the neighbour
            x0 = g - l // 2 - ext
        if k == n - 1:
            x1 = s.cxs[-1] + end
        elif s.widths[k + 1] == w:
            x1 = (g + s.gxs[k + 1]) // 2
        elif s.widths[k + 1] > w:
            x1 = s.gxs[k + 1]
        else:
            x1 = g + l // 2 + ext
        y0, y1 = row_span(r, s.row, w)
        out.append(("diff", (x0, y0, x1, y1), None))
    lic, li_h, li_enc = r["licon.1"], r["li.1"] // 2, r["li.5"]
    for i, (cx, net) in enumerate(zip(s.cxs, s.nets)):
        if cx is None:
            continue
        adj = [s.widths[j] for j in (i - 1, i) if 0 <= j < n]
        y0, y1 = row_span(r, s.row, min(adj))
        cys = contacts_in(r, y0, y1)
        for cy in cys:
            out.append(("licon1", square(cx, cy, lic), net))
        sy0, sy1 = cys[0] - lic // 2 - li_enc, cys[-1] + lic // 2 + li_enc
        if net == rail:
            sy0, sy1 = (0, sy1) if s.row == "n" else (sy0, r.row)
        box = (cx - li_h, sy0, cx + li_h, sy1)
        out.append(("li1", box, net))
        pins[f"C{i}"] = (net, box)
    p8 = r["poly.8"]
    for k, (g, w, l, net) in enumerate(zip(s.gxs, s.widths, s.ls, s.gates)):
        y0, y1 = row_span(r, s.row, w)
        box = (g - l // 2, y0 - p8, g - l // 2 + l, y1 + p8)
        out.append(("poly", box, net))
        pins[f"G{k}"] = (net, box)
    return out, pins


def vt_box(r: Rules, layer: str, gxs: list[int], ls: list[int], spans: list[tuple[int, int]],
           enc_rule: str) -> Box:
    """An implant (lvtn / hvtp) box over gates with its gate enclosure."""
    e = r[enc_rule]
    return (min(g - l // 2 for g, l in zip(gxs, ls)) - e, min(a for a, _ in spans) - e,
            max(g - l // 2 + l for g, l in zip(gxs, ls)) + e, max(b for _, b in spans) + e)


# -- taps ---------------------------------------------------------------------------------------------
def tap(r: Rules, x: int, y: int, net: str) -> list[Shape]:
    """Tap diffusion with one licon, strapped in li1 to its rail (VGND down, VPWR up)."""
    lic = r["licon.1"]
    ex, ey = lic // 2 + r["licon.5c"], lic // 2 + r["licon.7"]
    out: list[Shape] = [("tap", (x - ex, y - ey, x + ex, y + ey), net),
                        ("licon1", square(x, y, lic), net)]
    li_h, reach = r["li.1"] // 2, lic // 2 + r["li.5"]
    if net == "VGND":
        out.append(("li1", (x - li_h, 0, x + li_h, y + reach), net))
    else:
        out.append(("li1", (x - li_h, y - reach, x + li_h, r.row), net))
    return out


def diode(r: Rules, cx: int, y0: int, side: int, top: int, net: str) -> tuple[list[Shape], Box]:
    """An n+ diffusion `side` square (bottom edge y0, centred on cx) marked areaid.diode, a
    licon array at licon.1 + licon.2 pitch inside it (licon.5c all round), and an li1 strap over
    the contacts (li.5 below and above them) that runs up to `top` as the pin. Returns the shapes
    and the li1 pin box."""
    lic, pitch = r["licon.1"], r["licon.1"] + r["licon.2"]
    n = (side - 2 * r["licon.5c"] - lic) // pitch + 1
    if n < 1:
        raise ValueError(f"diode side {side} nm holds no contact")
    box = (cx - side // 2, y0, cx - side // 2 + side, y0 + side)
    span = (n - 1) * pitch
    x_first = cx - span // 2 // r.grid * r.grid
    y_first = (box[1] + box[3]) // 2 - span // 2 // r.grid * r.grid
    out: list[Shape] = [("diff", box, net), ("areaid.diode", box, None)]
    for i in range(n):
        for j in range(n):
            out.append(("licon1", square(x_first + i * pitch, y_first + j * pitch, lic), net))
    half = lic // 2
    pin = (x_first - half, y_first - half - r["li.5"], x_first + span + half, top)
    out.append(("li1", pin, net))
    return out, pin


def min_area_nm2(r: Rules, layer: str) -> int:
    rule = {"li1": "li.6", "met1": "m1.6", "met2": "m2.6"}[layer]
    return int(math.ceil(r.t.rule(rule) * 1e6 - 1e-6))
