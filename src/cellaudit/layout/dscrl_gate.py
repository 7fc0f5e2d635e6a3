"""DSCRL gates drawn with laygo2 from a schematic and a short device order (generator
`laygo2_dscrl_gate`): the generalisation of the buffer generator (layout/dscrl.py) to any pair of
complementary NMOS pull-down trees under the buffer's P1/P2, N3-N8 stage.

cells/<name>/layout.yaml gives
  schematic:  the hand-written schematic, relative to cells/ (devices, nets, W and L are read
              from it: nothing about a device is typed twice)
  order:      the NMOS devices left to right. Each device is turned so that it shares its left
              diffusion terminal with the right one of the device before it (one island); when
              no terminal is shared a new island starts (diffusion break). XN8 and XN7 must sit
              side by side on one VGND contact: P1/P2 are drawn above them (the core, as in the
              buffer: the PMOS gates continue the N8 / N7 gates).
  pins, logic as every cell.

Routing (tracks n at y = 0.17 + 0.34 n, the template's 12 horizontal tracks):
  every net joining more than one terminal, and every signal pin, gets one horizontal li1 wire
  on a track chosen by a small search over tracks 4..10: gates climb in poly to a gate contact on
  that wire, diffusion contacts reach it by an mcon on track 2, a met1 column and an mcon on the
  wire. The search places each net's shapes against the drawn stacks and the nets already placed
  with the tech's own rules (poly.2, poly.4, licon.9, licon.14, npc spacing, li.3), so no track
  plan is typed per cell.
  PCL contacts take the buffer's mcon + via stack onto the PCL bar, VGND contacts strap to the rail,
  PCH is the buffer's stack onto the PCH bar.
"""
from __future__ import annotations

import math
import re
from dataclasses import dataclass

from ..errors import CellAuditError
from ..tech import ROOT
from . import stick
from .canvas import Canvas
from .dscrl import _route, _via
from .laygo_tech import LaygoTech, export

TRACKS = (3, 4, 5, 6, 7, 8, 9, 10)
FIXED_TRACKS: dict = {}   # every net's track is searched (the buffer used nb 6, na 8)
T_WIDE = 8                 # lvt: the wide PMOS gates start on this track (as in the buffer)
T_MCON_N, T_MCON_P, T_PCH, T_PCL = 2, 10, 9, 2
SUPPLY = ("VGND", "VPWR", "VPB", "VNB", "PCH", "PCL")


@dataclass
class Dev:
    name: str
    d: str
    g: str
    s: str
    b: str
    model: str
    w: float
    l: float


def read_schematic(path, subckt: str) -> tuple[list[str], dict[str, Dev]]:
    """Ports and devices (X<name> d g s b model w= l=) of one .subckt of a hand-written netlist."""
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise CellAuditError(f"{path}: schematic missing") from None
    ports, devs, inside = None, {}, False
    for line in text.splitlines():
        p = line.split()
        if not p or p[0].startswith("*"):
            continue
        if p[0].lower() == ".subckt":
            inside = p[1] == subckt
            if inside:
                ports = p[2:]
            continue
        if p[0].lower() == ".ends":
            inside = False
            continue
        if inside and p[0][0] in "xX":
            kv = dict(re.findall(r"(\w+)=([0-9.eE+-]+)", line))
            if len(p) < 6 or "w" not in kv or "l" not in kv:
                raise CellAuditError(f"{path}: cannot read device line '{line.strip()}'")
            devs[p[0]] = Dev(p[0], p[1], p[2], p[3], p[4], p[5], float(kv["w"]), float(kv["l"]))
    if ports is None:
        raise CellAuditError(f"{path}: no .subckt {subckt}")
    return ports, devs


def _gap(a, b):
    """Chebyshev gap between two boxes (negative when they overlap, 0 when they touch)."""
    dx = max(a[0] - b[2], b[0] - a[2])
    dy = max(a[1] - b[3], b[1] - a[3])
    return max(dx, dy)


class Gate:
    """Placement of one gate cell: islands, core, terminals and the track search."""

    def __init__(self, cv: Canvas, spec: dict):
        self.cv, self.t, self.spec = cv, cv.tech, spec
        t = self.t
        path = ROOT / "cells" / spec["schematic"]
        self.ports, self.devs = read_schematic(path, cv.name)
        for d in self.devs.values():
            if d.model.endswith("nfet_01v8") and d.name not in spec["order"]:
                raise CellAuditError(f"{cv.name}: NMOS {d.name} of the schematic not in `order`")
        for n in spec["order"]:
            if n not in self.devs:
                raise CellAuditError(f"{cv.name}: `order` names {n}, not in {path.name}")
        self.lic = t.rule("licon.1")
        self.end = self.lic / 2 + t.rule("licon.5c")
        self.place()

    # -- NMOS islands ---------------------------------------------------------------------------
    def cg(self, l):  # contact centre to gate centre
        return self.t.snap_up(l / 2 + self.t.rule("licon.11") + self.lic / 2)

    def place(self):
        t, name = self.t, self.cv.name
        islands, cur = [], None
        order = [self.devs[n] for n in self.spec["order"]]
        for i, d in enumerate(order):
            if cur and cur["nets"][-1] in (d.d, d.s):
                left = cur["nets"][-1]
                right = d.s if d.d == left else d.d
                cur["devs"].append(d)
                cur["nets"].append(right)
                continue
            # new island: turn the device the way that chains the most devices after it
            def reach(right):
                n = 0
                for e in order[i + 1:]:
                    if right not in (e.d, e.s):
                        break
                    right = e.s if e.d == right else e.d
                    n += 1
                return n
            left, right = (d.s, d.d) if reach(d.d) >= reach(d.s) else (d.d, d.s)
            cur = {"devs": [d], "nets": [left, right]}
            islands.append(cur)
        x = t.snap_up(self.spec.get("x0", 0.43))
        for isl in islands:
            devs = isl["devs"]
            cxs, gxs = [x], []
            for k, d in enumerate(devs):
                gx = cxs[-1] + self.cg(d.l)
                if k:
                    pitch = stick.stack_min_pitch(t, d.l, devs[k - 1].w, d.w)
                    pitch = math.ceil(pitch / (2 * t.grid) - 1e-6) * 2 * t.grid
                    gx = max(gx, gxs[-1] + pitch)
                    cxs[-1] = t.snap((gxs[-1] + gx) / 2)
                gxs.append(t.snap(gx))
                cxs.append(t.snap(gx + self.cg(d.l)))
            isl.update(cxs=cxs, gxs=gxs, widths=[d.w for d in devs], gates=[d.g for d in devs],
                       l=devs[0].l)
            if any(abs(d.l - devs[0].l) > 1e-9 for d in devs):
                raise CellAuditError(f"{name}: one island needs one L")
            x = cxs[-1] + 2 * self.end + t.rule("difftap.3")
        self.islands = islands
        last = islands[-1]["cxs"][-1]
        self.sites = int(math.ceil((last + self.spec.get("x0", 0.43)) / t.site_w - 1e-6))
        self.w = t.snap(self.sites * t.site_w)

        # the core: N8 and N7 side by side on one VGND contact, P1/P2 above them
        core = None
        for isl in islands:
            names = [d.name for d in isl["devs"]]
            for k in range(len(names) - 1):
                if {names[k], names[k + 1]} == {"XN8", "XN7"} and isl["nets"][k + 1] == "VGND":
                    core = (isl, k)
        if core is None:
            raise CellAuditError(f"{name}: XN8 and XN7 must share a VGND contact in `order`")
        isl, k = core
        left_net, right_net = isl["nets"][k], isl["nets"][k + 2]
        if {left_net, right_net} != {"na", "nb"}:
            raise CellAuditError(f"{name}: core contacts {left_net}/{right_net}, expected na/nb")
        self.core_n = {left_net: isl["cxs"][k], "VGND": isl["cxs"][k + 1], right_net: isl["cxs"][k + 2]}
        self.core_g = {isl["gates"][k]: isl["gxs"][k], isl["gates"][k + 1]: isl["gxs"][k + 1]}
        p1, p2 = self.devs["XP1"], self.devs["XP2"]
        if (p1.d, p1.g, p1.s) != ("na", "nb", "PCH") or (p2.d, p2.g, p2.s) != ("nb", "na", "PCH"):
            raise CellAuditError(f"{name}: P1/P2 must be the buffer's cross-coupled pair")
        lp, wp = p1.l, p1.w
        self.lvt = p1.model.endswith("_lvt")
        vg = self.core_n["VGND"]
        gl, gr = isl["gxs"][k], isl["gxs"][k + 1]
        if self.lvt or abs(lp - isl["l"]) > 1e-9:
            off = self.cg(lp)
            pg = [vg - off, vg + off]
        else:
            pg = [gl, gr]
        pc = [t.snap(pg[0] - self.cg(lp)), vg, t.snap(pg[1] + self.cg(lp))]
        self.pmos = {"cxs": pc, "gxs": pg, "widths": [wp, wp], "nets": [left_net, "PCH", right_net],
                     "gates": [isl["gates"][k], isl["gates"][k + 1]], "l": lp, "lvt": self.lvt}
        self.core_p = {left_net: pc[0], "PCH": vg, right_net: pc[2]}
        self.shared = abs(pg[0] - gl) < 1e-9 and abs(lp - isl["l"]) < 1e-9

    # -- geometry helpers -----------------------------------------------------------------------
    def ty(self, n):
        tpl = self.t.template["tracks"]["horizontal"]
        return tpl["offset"] + n * tpl["pitch"]

    def scratch(self) -> Canvas:
        """The stacks on a scratch canvas: the fixed obstacles of the track search."""
        cv = Canvas(self.t, "scratch")
        for isl in self.islands:
            stick.mos_stack(cv, "n", isl["cxs"], isl["gxs"], isl["widths"], isl["nets"],
                            isl["gates"], isl["l"])
        p = self.pmos
        stick.mos_stack(cv, "p", p["cxs"], p["gxs"], p["widths"], p["nets"], p["gates"], p["l"], p["lvt"])
        return cv

    def terminals(self):
        """net -> {'c': [contact x], 'g': [(gate x, l, diffusion top)]} of the nets to route."""
        nets = {}
        rows = self.t.template["rows"]
        for isl in self.islands:
            for x, n in zip(isl["cxs"], isl["nets"]):
                nets.setdefault(n, {"c": [], "g": []})["c"].append(x)
            for x, n, w in zip(isl["gxs"], isl["gates"], isl["widths"]):
                nets.setdefault(n, {"c": [], "g": []})["g"].append((x, isl["l"], rows["nmos_bottom"] + w))
        out = {}
        pins = self.spec.get("pins") or {}
        for n, tm in nets.items():
            if n in SUPPLY:
                continue
            if len(tm["c"]) + len(tm["g"]) > 1 or n in pins or n in FIXED_TRACKS:
                out[n] = tm
        for p in pins:
            if p not in out:
                raise CellAuditError(f"{self.cv.name}: pin {p} has no terminal in the NMOS row")
        return out

    def spans(self, net, tm):
        """Wire extents to try: the terminals' span; a pin's wire also covers two site columns
        (more when the search needs more access points)."""
        xs = tm["c"] + [g for g, _, _ in tm["g"]]
        lo, hi = min(xs), max(xs)
        if net not in (self.spec.get("pins") or {}):
            return [(lo, hi)]
        sw = self.t.site_w
        k = min(max(int(round((lo + hi) / 2 / sw - 0.5)), 1), self.sites - 2)
        out = []
        for a, b in ((0, 1), (-1, 1), (0, 2), (-1, 2), (-2, 1), (0, 3)):
            ka, kb = max(k + a, 1), min(k + b, self.sites - 1)
            v = (min(lo, ka * sw), max(hi, kb * sw))
            if v not in out:
                out.append(v)
        return out

    def net_shapes(self, net, tm, n, span):
        """Shapes (layer, box, net) the net puts down when its wire is on track n."""
        t = self.t
        y = self.ty(n)
        lic, li_h = self.lic, t.rule("li.1") / 2
        land = lic / 2 + t.rule("li.5")
        pad_x, pad_y = lic / 2 + t.rule("licon.8"), lic / 2 + t.rule("licon.8a")
        npc = lic / 2 + t.rule("licon.15")
        p8 = t.rule("poly.8")
        out = []
        lo, hi = span
        gx = [g for g, _, _ in tm["g"]]
        e_lo = land if lo in gx else li_h
        e_hi = land if hi in gx else li_h
        out.append(("li1", (lo - e_lo, y - li_h, hi + e_hi, y + li_h), net))
        for g, l, top in tm["g"]:
            out.append(("poly", (g - pad_x, y - pad_y, g + pad_x, y + pad_y), net))
            out.append(("licon1", (g - lic / 2, y - lic / 2, g + lic / 2, y + lic / 2), net))
            out.append(("npc", (g - npc, y - npc, g + npc, y + npc), net))
            if g not in self.core_g.values():
                out.append(("polyv", (g - l / 2, top + p8, g + l / 2, y), net))
        return out

    def fixed_shapes(self, scratch):
        t = self.t
        out = []
        for sh in scratch.shapes:
            if sh.layer in ("diff", "li1", "licon1"):
                out.append((sh.layer, sh.box, sh.net))
            if sh.layer == "poly":
                out.append(("polyv", sh.box, sh.net))
        # core gates: std, straight up into the PMOS gates; lvt, up to track 9 and the wide gate
        rows = t.template["rows"]
        for net, g in self.core_g.items():
            top = self.ty(T_MCON_P) if self.shared else self.ty(T_WIDE + 1)
            out.append(("polyv", (g - 0.075, rows["nmos_bottom"], g + 0.075, top), net))
        if not self.shared:
            for g, net in zip(self.pmos["gxs"], self.pmos["gates"]):
                h = self.pmos["l"] / 2
                out.append(("polyv", (g - h, self.ty(T_WIDE), g + h, self.ty(T_MCON_P)), net))
        # li1 stubs on track 2 (mcon) and the PMOS jogs on track 10
        li_h = t.rule("li.1") / 2
        for isl in self.islands:
            for x, n in zip(isl["cxs"], isl["nets"]):
                if n != "VGND":
                    y = self.ty(T_MCON_N)
                    out.append(("li1", (x - li_h, y - li_h, x + li_h, y + li_h), n))
        y = self.ty(T_MCON_P)
        for n, xp in self.core_p.items():
            xn = self.core_n.get(n, xp)
            out.append(("li1", (min(xp, xn) - li_h, y - li_h, max(xp, xn) + li_h, y + li_h), n))
        # frame li1 straps
        out.append(("li1", (0, -li_h, self.w, li_h), "VGND"))
        out.append(("li1", (0, t.row_h - li_h, self.w, t.row_h + li_h), "VPWR"))
        return out

    def conflict(self, a, b) -> bool:
        """True when shape a (a net's candidate) and b break a spacing rule."""
        t = self.t
        la, ba, na = a
        lb, bb, nb = b
        g = _gap(ba, bb)
        poly = ("poly", "polyv")
        if la in poly and lb in poly:
            if na == nb:  # one net's poly is joined through its gate wire
                return False
            return g < t.rule("poly.2") - 1e-9
        if la in poly and lb == "diff":
            if la == "polyv" and g < 0:  # a gate wire over foreign diffusion makes a FET
                return True
            return la == "poly" and g < t.rule("poly.4") - 1e-9
        if la == "licon1" and lb == "diff":
            top = bb[1] > t.template["nwell"]["edge"]
            return g < (t.rule("licon.9") if top else t.rule("licon.14")) - 1e-9
        if la == "licon1" and lb == "licon1":
            return g < t.rule("licon.2") - 1e-9 and ba != bb
        if la == "npc" and lb == "npc":
            # npc.2 has no entry in rules.yaml: the buffer's plan instead - pads whose npc boxes
            # share a y range (tracks one apart or the same) must be two gate pitches apart, so
            # pads of neighbouring gates sit two tracks apart (KLayout's npc.2 checks the result)
            if ba == bb or ba[1] >= bb[3] or bb[1] >= ba[3]:
                return False
            dx = abs((ba[0] + ba[2]) - (bb[0] + bb[2])) / 2
            return dx < 2 * stick.stack_min_pitch(t, t.rule("poly.1a"), 1, 1) - 1e-9
        if la == "li1" and lb == "li1":
            if na == nb:
                return False
            return g < t.rule("li.3") - 1e-9
        return False

    def landing(self, x, y, wide):
        t = self.t
        c = t.rule("ct.1") / 2
        ex, ey = (t.rule("m1.5"), t.rule("m1.4")) if wide == "x" else (t.rule("m1.4"), t.rule("m1.5"))
        return (x - c - ex, y - c - ey, x + c + ex, y + c + ey)

    def wide_at(self, n):
        """mcon landing direction on track n: along x on the outer tracks (clear of the rails'
        met1), along y elsewhere (narrow in x, so pin access points next to a column stay free)."""
        return "x" if n in (T_MCON_N, T_MCON_P) else "y"

    def met1_shapes(self, net, tm, n):
        h = self.t.rule("m1.1") / 2
        out = []
        for x in tm["c"]:
            top = T_MCON_P if self.core_n.get(net) == x else n
            out.append((x - h, self.ty(T_MCON_N), x + h, self.ty(top)))
            out.append(self.landing(x, self.ty(T_MCON_N), "x"))
            out.append(self.landing(x, self.ty(n), self.wide_at(n)))
            if top != n:
                out.append(self.landing(x, self.ty(top), "x"))
        return out

    def fixed_met1(self):
        t = self.t
        rail = t.template["rails"]["width"] / 2
        out = [(0, -rail, self.w, rail), (0, t.row_h - rail, self.w, t.row_h + rail)]
        pch = self.core_p["PCH"]
        hw = (t.rule("ct.1") + 2 * t.rule("m1.5")) / 2
        c = t.rule("via.1a") / 2
        out.append((pch - hw, self.ty(T_PCH), pch + hw, self.ty(T_MCON_P)))
        out.append(self.landing(pch, self.ty(T_MCON_P), "x"))
        out.append((pch - c - t.rule("via.4a"), self.ty(T_PCH) - c - t.rule("via.5a"),
                    pch + c + t.rule("via.4a"), self.ty(T_PCH) + c + t.rule("via.5a")))
        for isl in self.islands:
            for x, n in zip(isl["cxs"], isl["nets"]):
                if n == "PCL":
                    y = self.ty(T_PCL)
                    out.append((x - c - t.rule("via.4a"), y - c - t.rule("via.5a"),
                                x + c + t.rule("via.4a"), y + c + t.rule("via.5a")))
                    out.append(self.landing(x, y, "x"))
        return out

    def access(self, net, tm, n, span, met1):
        """On-grid access points of a pin wire (as checks/pin_access counts them)."""
        t = self.t
        lo, hi = span
        gx = [g for g, _, _ in tm["g"]]
        land = self.lic / 2 + t.rule("li.5")
        e_lo = land if lo in gx else t.rule("li.1") / 2
        e_hi = land if hi in gx else t.rule("li.1") / 2
        c, sp = t.rule("ct.1") / 2, t.rule("m1.2") - 0.001
        y = self.ty(n)
        pts = 0
        for k in range(self.sites + 1):
            x = k * t.site_w
            if not (lo - e_lo <= x - c + 1e-9 and x + c <= hi + e_hi + 1e-9):
                continue
            for wide in ("x", "y"):
                b = self.landing(x, y, wide)
                b = (b[0] - sp, b[1] - sp, b[2] + sp, b[3] + sp)
                if all(_gap(b, o) >= 0 for o in met1):
                    pts += 1
                    break
        return pts

    def solve(self):
        scratch = self.scratch()
        fixed = self.fixed_shapes(scratch)
        terms = self.terminals()
        order = sorted(terms, key=lambda n: (n not in FIXED_TRACKS, -len(terms[n]["g"]),
                                             -(self.spans(n, terms[n])[0][1] - self.spans(n, terms[n])[0][0])))
        cand = {}
        for n in order:
            tracks = [FIXED_TRACKS[n]] if n in FIXED_TRACKS else list(TRACKS)
            ok = []
            pitch = self.t.template["tracks"]["horizontal"]["pitch"]
            if terms[n]["c"]:  # the wire's mcon keeps ct.2 from the contact's mcon on track 2
                tracks = [tr for tr in tracks if (tr - T_MCON_N) * pitch - self.t.rule("ct.1")
                          >= self.t.rule("ct.2") - 1e-9]
            if n in (self.spec.get("pins") or {}):
                # a pin wire is not drawn under a power-clock bar: its li1 would have no via1
                # landing near it, only met1 escapes between the cell's own met1 columns
                # (dscrl_maj3_1: X and X_N under the PCH bar stalled OpenROAD's detailed router)
                tracks = [tr for tr in tracks if tr not in (T_PCH, T_PCL)]
            for span in self.spans(n, terms[n]):
                for tr in tracks:
                    shapes = self.net_shapes(n, terms[n], tr, span)
                    pads = [b for lay, b, _ in shapes if lay == "poly"]
                    if any(0 <= _gap(a, b) < self.t.rule("poly.2") - 1e-9
                           for i, a in enumerate(pads) for b in pads[i + 1:]):
                        continue  # two pads of one net too close (neighbouring gates of one net)
                    if not any(self.conflict(a, b) or self.conflict(b, a) for a in shapes for b in fixed):
                        ok.append((tr, span, shapes))
            if not ok:
                raise CellAuditError(f"{self.cv.name}: net {n} has no free track")
            cand[n] = ok
        best = {}

        pins = self.spec.get("pins") or {}
        need = int(self.t.template["pin_access"]["min_warning"])
        fixed_m1 = self.fixed_met1()

        def enough(p, tr, span, met1):
            return self.access(p, terms[p], tr, span, met1) >= need
        for p in pins:  # a pin wire that lacks access points next to the fixed met1 alone is out
            cand[p] = [c for c in cand[p]
                       if enough(p, c[0], c[1], fixed_m1 + self.met1_shapes(p, terms[p], c[0]))]
            if not cand[p]:
                raise CellAuditError(f"{self.cv.name}: pin {p} has no wire with {need} access points")
        m1 = {n: {tr: self.met1_shapes(n, terms[n], tr) for tr in {c[0] for c in cand[n]}}
              for n in order}
        reach = 1.0  # um: met1 further than this from a pin wire cannot take its access points

        def near(p, m):
            lo = min(c[1][0] for c in cand[p]) - reach
            hi = max(c[1][1] for c in cand[p]) + reach
            return any(lo <= x <= hi for x in terms[m]["c"])
        # a pin's access is checked as soon as every net whose met1 could reach it is placed
        influ = {p: {m for m in order if m == p or near(p, m)} for p in pins}
        memo = {}

        def clash(n, i, m, j):
            key = (n, i, m, j) if n < m else (m, j, n, i)
            if key not in memo:
                sa, sb = cand[n][i][2], cand[m][j][2]
                memo[key] = any(self.conflict(a, b) or self.conflict(b, a) for a in sa for b in sb)
            return memo[key]

        budget = [int(self.spec.get("search_budget", 20000))]

        def rec(placed, domains):
            budget[0] -= 1
            if budget[0] < 0:
                raise CellAuditError(f"{self.cv.name}: track search gave up (search_budget); "
                                     "try another device `order`")
            if len(placed) == len(order):
                best.update({n: cand[n][i] for n, i in placed.items()})
                return True
            # the net with the fewest candidates left goes next (forward checking)
            n = min((m for m in order if m not in placed), key=lambda m: len(domains[m]))
            for i in domains[n]:
                placed[n] = i
                ok = True
                for p in pins:
                    if n in influ[p] and influ[p] <= placed.keys():
                        met1 = fixed_m1 + [b for m, j in placed.items() for b in m1[m][cand[m][j][0]]]
                        if not enough(p, cand[p][placed[p]][0], cand[p][placed[p]][1], met1):
                            ok = False
                            break
                if ok:
                    nd = {m: [j for j in domains[m] if not clash(n, i, m, j)]
                          for m in order if m not in placed}
                    if all(nd.values()) and rec(placed, nd):
                        return True
                del placed[n]
            return False

        if not rec({}, {n: list(range(len(cand[n]))) for n in order}):
            raise CellAuditError(f"{self.cv.name}: no track assignment found for {order}")
        self.terms = terms
        self.track = {n: tr for n, (tr, _, _) in best.items()}
        self.span = {n: sp for n, (_, sp, _) in best.items()}
        return self.track


def generate(cv: Canvas, spec: dict) -> Canvas:
    t = cv.tech
    gate = Gate(cv, spec)
    track = gate.solve()
    terms = gate.terms
    lt = LaygoTech(t)
    import laygo2.object.database as ldb
    sites, w = gate.sites, gate.w
    dsn = ldb.Design(name=cv.name, libname=t.template["library"])
    dsn.place(lt.frame_template(sites, True).generate(name="FRAME"), lt.grids["site"], [0, 0])
    for i, isl in enumerate(gate.islands):
        params = {"row": "n", "cxs": isl["cxs"], "gxs": isl["gxs"], "widths": isl["widths"],
                  "nets": isl["nets"], "gates": isl["gates"], "l": isl["l"], "lvt": False}
        dsn.place(lt.templates["mos_stack"].generate(name=f"MN{i}", params=params), lt.grids["mfg"], [0, 0])
    p = gate.pmos
    dsn.place(lt.templates["mos_stack"].generate(
        name="MP", params={"row": "p", "cxs": p["cxs"], "gxs": p["gxs"], "widths": p["widths"],
                           "nets": p["nets"], "gates": p["gates"], "l": p["l"], "lvt": p["lvt"]}),
        lt.grids["mfg"], [0, 0])
    if p["lvt"]:
        rows = t.template["rows"]
        nw = max(wd for isl in gate.islands for wd in isl["widths"])
        gap = (rows["pmos_top"] - max(p["widths"])) - (rows["nmos_bottom"] + nw)
        if gap < max(t.rule("lvtn.3a"), t.rule("lvtn.3b")) - 1e-9:
            raise CellAuditError(f"{cv.name}: lvt PMOS {gap:.3f} from the NMOS (lvtn.3a/3b)")

    ngx = [x for isl in gate.islands for x in isl["gxs"]]
    ncx = [x for isl in gate.islands for x in isl["cxs"]]
    ln = gate.islands[0]["l"]
    spans = gate.span
    site_cols = [k * t.site_w for k in range(sites + 1)]
    allx = ncx + ngx + p["cxs"] + p["gxs"] + [v for s in spans.values() for v in s] + site_cols
    vw = {round(x, 3): p["l"] for x in p["gxs"] if x not in ngx}
    vw.update({round(x, 3): isl["l"] for isl in gate.islands for x in isl["gxs"]})
    poly = lt.routing_grid("poly", ngx + p["gxs"], ln, w, via="pcont", vwidths_um=vw)
    li1 = lt.routing_grid("li1", allx, t.rule("li.1"), w, via="mcon",
                          ext_um=t.rule("li.1") / 2, ext0_um=t.rule("li.1") / 2)
    pch = gate.core_p["PCH"]
    met1 = lt.routing_grid("met1", allx, t.rule("m1.1"), w, via="via",
                           vwidths_um={round(pch, 3): t.rule("ct.1") + 2 * t.rule("m1.5")})
    T_na = T_WIDE

    # poly: gates up to their net's track (core gates into the PMOS), gate contacts
    for n, tm in terms.items():
        for g, _, _ in tm["g"]:
            if g in gate.core_g.values():
                continue
            _route(dsn, poly, [(g, 1), (g, track[n])], n)
            dsn.via(grid=poly, mn=[poly_m(poly, g), track[n]], params={"net": n, "li": "x"})
    for n, g in gate.core_g.items():
        top = T_MCON_P if gate.shared else T_na + 1
        _route(dsn, poly, [(g, 1), (g, top)], n)
        dsn.via(grid=poly, mn=[poly_m(poly, g), track[n]], params={"net": n, "li": "x"})
    if not gate.shared:
        for g, n in zip(p["gxs"], p["gates"]):
            _route(dsn, poly, [(g, T_na), (g, T_MCON_P)], n)

    # li1 wires; contacts: mcon on track 2, met1 column, mcon on the wire
    for n, tm in terms.items():
        lo, hi = spans[n]
        _route(dsn, li1, [(lo, track[n]), (hi, track[n])], n)
        for x in tm["c"]:
            top = T_MCON_P if gate.core_n.get(n) == x else track[n]
            _route(dsn, li1, [(x, T_MCON_N), (x, T_MCON_N)], n)
            _via(dsn, li1, x, T_MCON_N, n)
            _route(dsn, met1, [(x, T_MCON_N), (x, top)], n)
            dsn.via(grid=li1, mn=[poly_m(li1, x), track[n]],
                    params={"net": n, "wide": gate.wide_at(track[n])})
    # PMOS: na / nb contacts joined on track 10 to the NMOS core columns; PCH onto its bar
    for n in ("na", "nb"):
        xp, xn = gate.core_p[n], gate.core_n[n]
        _route(dsn, li1, [(min(xp, xn), T_MCON_P), (max(xp, xn), T_MCON_P)], n)
        _via(dsn, li1, xn, T_MCON_P, n)
    _route(dsn, li1, [(pch, T_MCON_P), (pch, T_MCON_P)], "PCH")
    _via(dsn, li1, pch, T_MCON_P, "PCH")
    _route(dsn, met1, [(pch, T_PCH), (pch, T_MCON_P)], "PCH")
    _via(dsn, met1, pch, T_PCH, "PCH")
    for isl in gate.islands:
        for x, n in zip(isl["cxs"], isl["nets"]):
            if n == "PCL":
                _route(dsn, li1, [(x, T_MCON_N), (x, T_MCON_N)], n)
                _via(dsn, li1, x, T_PCL, n)
                _via(dsn, met1, x, T_PCL, n)

    fr = lt.frame_canvas(cv.name, sites, True)
    cv.width = fr.width
    export(dsn, cv)
    cv.pins.update(fr.pins)
    cv.labels.extend(fr.labels)
    for net, direction in (spec.get("pins") or {}).items():
        if not cv.net_shapes(net, "li1"):
            raise CellAuditError(f"{cv.name}: pin '{net}' has no li1 shape")
        cv.pin(net, "li1", direction=direction)
        tm = terms[net]
        x = tm["g"][0][0] if tm["g"] else sum(spans[net]) / 2
        cv.label("li1", net, x, gate.ty(track[net]))
    cv.dscrl_tracks = dict(track)
    return cv


def poly_m(grid, x):
    from .laygo_tech import m_of
    return m_of(grid, x)
