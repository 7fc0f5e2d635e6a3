"""Stick-diagram generator: a cell is described as data (cells/<name>/layout.yaml): diffusion
islands of NMOS and PMOS on contact columns, gate nets between columns, poly contact pads and li1
routes on named levels. This module turns that description into shapes on the 12-track frame.

Columns sit on our vertical li1 tracks (x = k * site width); gates sit half-way between columns.
Levels: n / p (middle of the NMOS / PMOS diffusion), lo / hi (the two mid-row routing tracks)."""
from __future__ import annotations

import math

from ..errors import CellAuditError
from .canvas import Canvas
from .template import frame

RAIL_OF_ROW = {"n": "VGND", "p": "VPWR"}


class Stick:
    def __init__(self, cv: Canvas, spec: dict):
        self.cv, self.spec, self.t = cv, spec, cv.tech
        rows = self.t.template["rows"]
        self.pitch = self.t.template["tracks"]["vertical"]["pitch"]
        self.levels = {"lo": rows["mid_lo"], "hi": rows["mid_hi"]}
        self.row_span = {}
        for row, key in (("n", "nmos"), ("p", "pmos")):
            for isl in spec.get(key, []):
                w = float(isl["w"])
                if w < self.t.rule("difftap.2"):
                    raise CellAuditError(f"{cv.name}: {key} width {w} below difftap.2")
                y0, y1 = ((rows["nmos_bottom"], rows["nmos_bottom"] + w) if row == "n"
                          else (rows["pmos_top"] - w, rows["pmos_top"]))
                isl["_y"] = (y0, y1)
                prev = self.row_span.get(row)
                self.row_span[row] = (y0, y1) if prev is None else (min(prev[0], y0), max(prev[1], y1))

    def x(self, col: float) -> float:
        return col * self.pitch

    def y(self, level) -> float:
        if isinstance(level, (int, float)):
            return float(level)
        if level in self.levels:
            return self.levels[level]
        if level in self.row_span:
            y0, y1 = self.row_span[level]
            return (y0 + y1) / 2
        raise CellAuditError(f"{self.cv.name}: unknown level '{level}'")

    # -- diffusion, contacts, li1 strips ------------------------------------------------------
    def contacts_in(self, y0: float, y1: float) -> list[float]:
        lic, sp, enc = self.t.rule("licon.1"), self.t.rule("licon.2"), self.t.rule("licon.5c")
        n = int(math.floor((y1 - y0 - 2 * enc - lic) / (lic + sp) + 1e-9)) + 1
        used = n * lic + (n - 1) * sp
        start = self.t.snap(y0 + (y1 - y0 - used) / 2)
        return [start + lic / 2 + i * (lic + sp) for i in range(n)]

    def islands(self) -> None:
        t, cv = self.t, self.cv
        lic, end = t.rule("licon.1"), t.rule("licon.1") / 2 + t.rule("licon.5c")
        li_half, li_enc = t.rule("li.1") / 2, t.rule("li.5")
        for row, key in (("n", "nmos"), ("p", "pmos")):
            for isl in self.spec.get(key, []):
                col0, nets, gates = isl["col"], isl["nets"], isl["gates"]
                if len(nets) != len(gates) + 1:
                    raise CellAuditError(f"{cv.name}: {key} island at col {col0}: "
                                         f"{len(nets)} contacts for {len(gates)} gates")
                y0, y1 = isl["_y"]
                cv.rect("diff", self.x(col0) - end, y0, self.x(col0 + len(gates)) + end, y1)
                if isl.get("lvt"):
                    self.lvt_box(col0, len(gates), y0, y1)
                cys = self.contacts_in(y0, y1)
                for i, net in enumerate(nets):
                    cx = self.x(col0 + i)
                    for cy in cys:
                        cv.square("licon1", cx, cy, lic, net)
                    sy0, sy1 = cys[0] - lic / 2 - li_enc, cys[-1] + lic / 2 + li_enc
                    if net == RAIL_OF_ROW[row]:  # source strap to its own rail
                        sy0, sy1 = (0.0, sy1) if row == "n" else (sy0, t.row_h)
                    cv.rect("li1", cx - li_half, sy0, cx + li_half, sy1, net)
                for i, g in enumerate(gates):
                    self.gates.append({"row": row, "x": self.x(col0 + i + 0.5), "net": g,
                                       "y0": y0 - t.rule("poly.8"), "y1": y1 + t.rule("poly.8")})

    def lvt_box(self, col0: int, ngates: int, y0: float, y1: float) -> None:
        enc = self.t.rule("lvtn.4b")
        half_l = self.t.rule("poly.1a") / 2
        self.cv.rect("lvtn", self.x(col0 + 0.5) - half_l - enc, y0 - enc,
                     self.x(col0 + ngates - 0.5) + half_l + enc, y1 + enc)

    # -- poly: gates, pads, bars ---------------------------------------------------------------
    def poly(self) -> None:
        t, cv = self.t, self.cv
        lic = t.rule("licon.1")
        half_l = t.rule("poly.1a") / 2
        pad_x, pad_y = lic / 2 + t.rule("licon.8"), lic / 2 + t.rule("licon.8a")
        npc = lic / 2 + t.rule("licon.15")
        li_half, li_enc = t.rule("li.1") / 2, t.rule("li.5")
        track = t.template["tracks"]["horizontal"]["pitch"]
        for pad in self.spec.get("pads", []):
            net, px, py = pad["net"], self.x(pad["col"]), self.y(pad.get("level", "lo"))
            cv.square("licon1", px, py, lic, net)
            cv.rect("poly", px - pad_x, py - pad_y, px + pad_x, py + pad_y, net)
            cv.rect("npc", px - npc, py - npc, px + npc, py + npc)
            # extend: reach this many more met1 tracks upward, so the pin has more access points
            top = max(py + lic / 2 + li_enc, py + pad.get("extend", 0) * track + t.rule("ct.1") / 2)
            cv.rect("li1", px - li_half, py - lic / 2 - li_enc, px + li_half, top, net)
            members = [g for g in self.gates if g["net"] == net]
            if not members:
                raise CellAuditError(f"{cv.name}: pad for '{net}' but no gate of that net")
            xs = [g["x"] for g in members] + [px]
            # the bar is as tall as the pad, so no notch is left between pad and gate (poly.2)
            cv.rect("poly", min(xs), py - pad_y, max(xs), py + pad_y, net)
            for g in members:
                g["y0"], g["y1"] = min(g["y0"], py - pad_y), max(g["y1"], py + pad_y)
        for g in self.gates:
            cv.rect("poly", g["x"] - half_l, g["y0"], g["x"] + half_l, g["y1"], g["net"])

    def routes(self) -> None:
        half = self.t.rule("li.1") / 2
        for r in self.spec.get("routes", []):
            pts = [(self.x(c), self.y(lv)) for c, lv in r["path"]]
            for (xa, ya), (xb, yb) in zip(pts, pts[1:]):
                self.cv.rect("li1", min(xa, xb) - half, min(ya, yb) - half,
                             max(xa, xb) + half, max(ya, yb) + half, r["net"])

    def build(self) -> None:
        self.gates = []
        self.islands()
        self.poly()
        self.routes()


def generate(cv: Canvas, spec: dict) -> Canvas:
    """Draw one cell from its layout.yaml description onto a fresh canvas."""
    if spec.get("generator") == "laygo2_dscrl":  # laygo2-drawn DSCRL cells (layout/dscrl.py)
        from .dscrl import generate as generate_laygo2
        return generate_laygo2(cv, spec)
    if spec.get("generator") == "laygo2_dscrl_gate":  # DSCRL gate family (layout/dscrl_gate.py)
        from .dscrl_gate import generate as generate_gate
        return generate_gate(cv, spec)
    if spec.get("generator") not in (None, "stick"):
        raise CellAuditError(f"{cv.name}: unknown generator '{spec['generator']}'")
    has_diff = bool(spec.get("nmos") or spec.get("pmos"))
    frame(cv, int(spec["sites"]), implants=spec.get("implants", "logic" if has_diff else None),
          pclk=bool(spec.get("pclk", False)))
    Stick(cv, spec).build()
    for net, direction in (spec.get("pins") or {}).items():
        cv.pin(net, "li1", direction=direction)
        shapes = cv.net_shapes(net, "li1")
        if not shapes:
            raise CellAuditError(f"{cv.name}: pin '{net}' has no li1 shape")
        x0, y0, x1, y1 = shapes[-1].box
        cv.label("li1", net, (x0 + x1) / 2, (y0 + y1) / 2)
    for tap in spec.get("taps", []):
        draw_tap(cv, tap)
    return cv


def draw_tap(cv: Canvas, tap: dict) -> None:
    """A well or substrate tap: tap diffusion with one licon column strapped to its rail in li1."""
    t = cv.tech
    lic = t.rule("licon.1")
    x = tap["col"] * t.template["tracks"]["vertical"]["pitch"]
    y = float(tap["y"])
    net = tap["net"]
    ex = lic / 2 + t.rule("licon.5c")
    ey = lic / 2 + t.rule("licon.7")
    cv.rect("tap", x - ex, y - ey, x + ex, y + ey, net)
    cv.square("licon1", x, y, lic, net)
    li_half = t.rule("li.1") / 2
    reach = lic / 2 + t.rule("li.5")
    if net == "VGND":
        cv.rect("li1", x - li_half, 0.0, x + li_half, y + reach, net)
    else:
        cv.rect("li1", x - li_half, y - reach, x + li_half, t.row_h, net)


# -- primitives shared with the laygo2 templates (layout/laygo_tech.py) ----------------------------
# A transistor stack with its own contact and gate x positions and one width per gate: the DSCRL
# cells mix widths in one diffusion island. Where two neighbouring gates differ in width, the wider
# diffusion runs poly.7 past its gate and stops poly.4 short of the narrower gate's poly, so such a
# pair needs a gate pitch of at least l + poly.7 + poly.4 (stack_min_pitch checks it).

def stack_min_pitch(tech, l: float, w_a: float, w_b: float) -> float:
    if abs(w_a - w_b) < 1e-9:
        return l + 2 * tech.rule("licon.11") + tech.rule("licon.1")
    return l + tech.rule("poly.7") + tech.rule("poly.4")


def mos_stack(cv: Canvas, row: str, cxs: list[float], gxs: list[float], widths: list[float],
              nets: list[str], gates: list[str], l: float, lvt: bool = False) -> dict:
    """Draw one diffusion island of row 'n' (bottom-aligned on rows.nmos_bottom) or 'p'
    (top-aligned on rows.pmos_top): contact columns at cxs, gates at gxs (len(cxs) - 1), one width
    per gate. Returns {'contacts': [(net, li1 box)], 'gates': [(net, poly box)]}."""
    t = cv.tech
    rows = t.template["rows"]
    if not (len(cxs) == len(nets) == len(gxs) + 1 == len(widths) + 1 == len(gates) + 1):
        raise CellAuditError(f"{cv.name}: stack lists of unequal length")
    for w in widths:
        if w < t.rule("difftap.2") - 1e-9:
            raise CellAuditError(f"{cv.name}: {row}mos width {w} below difftap.2")
    if l < t.rule("poly.1a") - 1e-9:
        raise CellAuditError(f"{cv.name}: gate length {l} below poly.1a")
    lic = t.rule("licon.1")
    end = lic / 2 + t.rule("licon.5c")
    ext, p4 = t.rule("poly.7"), t.rule("poly.4")

    def yspan(w):
        return ((rows["nmos_bottom"], rows["nmos_bottom"] + w) if row == "n"
                else (rows["pmos_top"] - w, rows["pmos_top"]))

    for k in range(len(gxs) - 1):
        need = stack_min_pitch(t, l, widths[k], widths[k + 1])
        if gxs[k + 1] - gxs[k] < need - 1e-9:
            raise CellAuditError(f"{cv.name}: gates at {gxs[k]} and {gxs[k + 1]} closer than "
                                 f"{need:.3f} (widths {widths[k]} / {widths[k + 1]})")
    for i, cx in enumerate(cxs[1:-1], start=1):
        for g in (gxs[i - 1], gxs[i]):
            if abs(cx - g) < l / 2 + t.rule("licon.11") + lic / 2 - 1e-9:
                raise CellAuditError(f"{cv.name}: contact at {cx} too close to gate at {g} (licon.11)")
    # diffusion: one rectangle per gate; the wider of two neighbours runs poly.7 past its gate
    for k, (g, w) in enumerate(zip(gxs, widths)):
        if k == 0:
            x0 = cxs[0] - end
        elif abs(widths[k - 1] - w) < 1e-9:
            x0 = (gxs[k - 1] + g) / 2
        elif widths[k - 1] > w:      # narrower: run under the wider neighbour (same y origin)
            x0 = gxs[k - 1]
        else:                        # wider: poly.7 past the gate, poly.4 short of the neighbour
            x0 = g - l / 2 - ext
        if k == len(gxs) - 1:
            x1 = cxs[-1] + end
        elif abs(widths[k + 1] - w) < 1e-9:
            x1 = (g + gxs[k + 1]) / 2
        elif widths[k + 1] > w:
            x1 = gxs[k + 1]
        else:
            x1 = g + l / 2 + ext
        y0, y1 = yspan(w)
        cv.rect("diff", x0, y0, x1, y1)
    out = {"contacts": [], "gates": []}
    li_half, li_enc = t.rule("li.1") / 2, t.rule("li.5")
    helper = Stick.__new__(Stick)
    helper.t = t
    for i, (cx, net) in enumerate(zip(cxs, nets)):
        adj = [widths[j] for j in (i - 1, i) if 0 <= j < len(widths)]
        y0, y1 = yspan(min(adj))
        cys = helper.contacts_in(y0, y1)
        for cy in cys:
            cv.square("licon1", cx, cy, lic, net)
        sy0, sy1 = cys[0] - lic / 2 - li_enc, cys[-1] + lic / 2 + li_enc
        if net == RAIL_OF_ROW[row]:
            sy0, sy1 = (0.0, sy1) if row == "n" else (sy0, t.row_h)
        out["contacts"].append((net, cv.rect("li1", cx - li_half, sy0, cx + li_half, sy1, net)))
    p8 = t.rule("poly.8")
    for g, w, net in zip(gxs, widths, gates):
        y0, y1 = yspan(w)
        out["gates"].append((net, cv.rect("poly", g - l / 2, y0 - p8, g + l / 2, y1 + p8, net)))
    if lvt:
        enc = t.rule("lvtn.4b")
        ys = [yspan(w) for w in widths]
        box = cv.rect("lvtn", gxs[0] - l / 2 - enc, min(a for a, _ in ys) - enc,
                      gxs[-1] + l / 2 + enc, max(b for _, b in ys) + enc)
        if min(box[2] - box[0], box[3] - box[1]) < t.rule("lvtn.1a") - 1e-9:
            raise CellAuditError(f"{cv.name}: lvtn box narrower than lvtn.1a")
    return out


def poly_contact(cv: Canvas, net: str, px: float, py: float, li_wide: str = "y") -> None:
    """A gate contact: licon on a poly pad with npc, and the li1 landing (as Stick.poly draws it).
    li_wide: the direction of the landing's li.5 enclosure ('y' as Stick.poly; 'x' for a landing
    as tall as an li1 track wire, so wires on the neighbouring tracks keep li.3)."""
    t = cv.tech
    lic = t.rule("licon.1")
    pad_x, pad_y = lic / 2 + t.rule("licon.8"), lic / 2 + t.rule("licon.8a")
    npc = lic / 2 + t.rule("licon.15")
    cv.square("licon1", px, py, lic, net)
    cv.rect("poly", px - pad_x, py - pad_y, px + pad_x, py + pad_y, net)
    cv.rect("npc", px - npc, py - npc, px + npc, py + npc)
    li_half, li_y = t.rule("li.1") / 2, lic / 2 + t.rule("li.5")
    if li_wide == "x":
        cv.rect("li1", px - li_y, py - li_half, px + li_y, py + li_half, net)
    else:
        cv.rect("li1", px - li_half, py - li_y, px + li_half, py + li_y, net)


def mcon_pad(cv: Canvas, net: str, x: float, y: float, wide: str = "x") -> None:
    """mcon with its met1 landing: m1.5 in the `wide` direction, m1.4 in the other."""
    t = cv.tech
    c = t.rule("ct.1") / 2
    ex, ey = (t.rule("m1.5"), t.rule("m1.4")) if wide == "x" else (t.rule("m1.4"), t.rule("m1.5"))
    cv.square("mcon", x, y, 2 * c, net)
    cv.rect("met1", x - c - ex, y - c - ey, x + c + ex, y + c + ey, net)


def via_pad(cv: Canvas, net: str, x: float, y: float) -> None:
    """via (met1-met2) with met1 (via.4a / via.5a) and met2 (m2.4 / m2.5) landings, the one-
    direction enclosures along y (met1) and x (met2, along the horizontal bars)."""
    t = cv.tech
    c = t.rule("via.1a") / 2
    cv.square("via", x, y, 2 * c, net)
    cv.rect("met1", x - c - t.rule("via.4a"), y - c - t.rule("via.5a"),
            x + c + t.rule("via.4a"), y + c + t.rule("via.5a"), net)
    cv.rect("met2", x - c - t.rule("m2.5"), y - c - t.rule("m2.4"),
            x + c + t.rule("m2.5"), y + c + t.rule("m2.4"), net)
