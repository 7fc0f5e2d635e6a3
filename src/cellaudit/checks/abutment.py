"""abutment: every cell beside every cell (and itself), plain and mirrored, across the shared
edge: spacing/short on diff, tap, poly, li1, met1, met2, nwell; rail and n-well continuity; two
different power-clock nets touching.

Pairwise is N^2, so each cell edge is reduced to its *edge profile*: per layer, the merged shapes
within that layer's spacing rule of the edge (plus anything beyond it), moved so the edge is x=0
and the cell body lies at x<0 (a left edge is mirrored). Placing cell B right of cell A, in any of
R0/MY for each, puts one profile of A against the mirror image of one profile of B, so checking
every unordered pair of distinct profiles (per layer) covers every pair and orientation. A flipped
row (FS) mirrors both cells in y, which leaves every distance across the edge unchanged. Identical
profiles are checked once: hd's 433 cells x 2 edges reduce to a few dozen profiles per layer."""
from __future__ import annotations

from collections import defaultdict

import klayout.db as kdb
import numpy as np

from .common import PCLK_RE, Ctx
from .library import um
from .report import Report

NAME = "abutment"
LAYER_RULES = {"diff": "difftap.3", "tap": "difftap.3", "poly": "poly.2", "li1": "li.3",
               "met1": "m1.2", "met2": "m2.2", "nwell": "nwell.2a"}
# the layers as the audit's tasks: layers whose shapes are traced to their nets through the same
# li1 shapes go together (hd: 0.60 + 0.28 s CPU in two tasks, 0.77 s in one, 1.05 s in seven)
TASK_GROUPS = (("diff", "tap", "li1"), ("poly", "met1", "met2", "nwell"))
SHARED = {"VPWR", "VGND", "VPB", "VNB"}   # nets shared by abutment: touching is a merge, not a short
MIRROR = kdb.Trans(kdb.Trans.M90)          # x -> -x


def _tag(c, layer, poly):
    if layer == "nwell":
        return "nwell"
    net = c.net_of(layer, poly)
    if net in SHARED and net in c.pins and c.pins[net].is_power:
        return net
    if net and PCLK_RE.match(net):
        return "pclk:" + net          # a power-clock bar: different cells are different phases
    return None                        # a private net of this instance


def _profiles(ctx, c, layer, dist, ovh_max):
    """(right, left) profiles of one layer: tuples of (tag, polygon) in edge frame."""
    reg = c.layer(layer)
    out = []
    for side in ("right", "left"):
        if side == "right":
            t = kdb.Trans(-c.width, 0)
        else:
            t = MIRROR
        win = kdb.Box(-dist, -10 * c.height, ovh_max, 11 * c.height)
        items = []
        if not reg.is_empty():
            # the polygons near this edge (selected in C++), each tagged as a whole, then clipped
            near = reg.interacting(kdb.Region(win.transformed(t.inverted())))
            for orig in near.each():
                poly = orig.transformed(t)
                tag = _tag(c, layer, orig)
                clipped = kdb.Region(poly) & kdb.Region(win)
                for cp in clipped.each():
                    bx = _boxes(cp)
                    items.append((tag, cp, bx, _edge_distance(bx)))
        items.sort(key=lambda it: (str(it[0]), str(it[1])))
        out.append(tuple(items))
    return out


def _key(items):
    return tuple((it[0] or "*", str(it[1])) for it in items)


def _boxes(poly) -> tuple:
    """A Manhattan polygon as rectangles (x0, y0, x1, y1)."""
    if poly.is_box():
        b = poly.bbox()
        return ((b.left, b.bottom, b.right, b.top),)
    out = []
    for tp in poly.decompose_trapezoids(1):
        b = tp.bbox()
        out.append((b.left, b.bottom, b.right, b.top))
    return tuple(out)


def _edge_distance(boxes) -> int:
    """How far a profile item keeps from its cell edge (negative: it crosses the edge)."""
    return -max(x1 for _, _, x1, _ in boxes)


def _item_pair(a, b, layer, s):
    """Violations of item a (profile frame, body x<0) against item b mirrored to x>0:
    (rule, message, box in a's frame, a to blame, b to blame). A cell is to blame when its own
    shape breaks its half of the rule: closer to its edge than s/2 (a short: touching it), so
    a clean cell beside a damaged one is not failed with it."""
    ta, boxes_a = a[0], a[2]
    tb = b[0]
    boxes_b = [(-x1, y0, -x0, y1) for x0, y0, x1, y1 in b[2]]
    touch = None
    best = None
    s2 = s * s
    for ax0, ay0, ax1, ay1 in boxes_a:
        for bx0, by0, bx1, by1 in boxes_b:
            dx = max(0, bx0 - ax1, ax0 - bx1)
            dy = max(0, by0 - ay1, ay0 - by1)
            d2 = dx * dx + dy * dy
            if d2 == 0:
                touch = kdb.Box(max(ax0, bx0), max(ay0, by0), min(ax1, bx1), min(ay1, by1))
                break
            if d2 < s2 and (best is None or d2 < best[0]):
                best = (d2, kdb.Box(min(ax1, bx1), min(ay1, by1), max(ax0, bx0), max(ay0, by0)))
        if touch is not None:
            break
    da, db = a[3], b[3]
    if touch is not None:
        if ta is not None and ta == tb and not ta.startswith("pclk:"):
            return None           # the same shared net (rail, well) merging
        if (ta or "").startswith("pclk:") and (tb or "").startswith("pclk:"):
            what = f"power-clock bars {ta[5:]} and {tb[5:]} of two cells"
        else:
            what = f"{ta or 'a cell-internal net'} and {tb or 'a cell-internal net'}"
        blame_a, blame_b = da <= 0, db <= 0
        if not (blame_a or blame_b):
            blame_a = blame_b = True
        return ("abut.short", f"{layer} short across the edge: {what} touch", touch, blame_a, blame_b)
    if best is not None:
        d = best[0] ** 0.5
        if ta is not None and ta == tb and not ta.startswith("pclk:"):
            # a shared net (rail, well) that should merge across the edge: the side that stops
            # short of the edge breaks it, not the one that reaches (or overhangs) it
            blame_a, blame_b = da > 0, db > 0
        else:
            blame_a, blame_b = 2 * da < s, 2 * db < s
        if not (blame_a or blame_b):
            blame_a = blame_b = True
        return (LAYER_RULES[layer], f"{layer} spacing {um(d)} um across the edge < {LAYER_RULES[layer]} {um(s)}",
                best[1], blame_a, blame_b)
    return None


def _coverage(items, y0, y1):
    """Which parts of the probe strip x in [-1, 0] and [0, 1], y in [y0, y1] this profile covers."""
    reg = kdb.Region()
    for it in items:
        reg.insert(it[1])
    left = reg & kdb.Region(kdb.Box(-1, y0, 0, y1))
    right = reg & kdb.Region(kdb.Box(0, y0, 1, y1))
    return left, right


def run(ctx: Ctx, layers: list | None = None) -> Report:
    """The check on every layer of LAYER_RULES, or on the given ones (the layers are independent:
    the audit runs them as separate tasks and joins their reports in this order)."""
    lib, prof = ctx.lib, ctx.prof
    H = lib.site_h
    rail_layer = prof["rails"]["layer"]
    rail_w = ctx.nm(prof["rails"]["width"])
    edge = ctx.nm(prof["nwell"]["edge"])
    ovh = ctx.nm(prof["nwell"]["overhang"])
    drawn = [lay for lay in LAYER_RULES if lay in ctx.tech.layers["drawing"]]
    svals = {lay: ctx.rule_nm(LAYER_RULES[lay]) for lay in drawn}
    rules = {LAYER_RULES[lay]: um(svals[lay]) for lay in drawn}
    rules.update({"rails": prof["rails"], "nwell": prof["nwell"], "orientations": ["R0", "MY", "MX", "R180"]})
    rep = Report(NAME, ctx.inputs, rules, lib.cells)
    ovh_max = max(ovh, rail_w) + 10 * max(svals.values())
    names = sorted(lib.cells)

    for layer in [lay for lay in drawn if layers is None or lay in layers]:
        s = svals[layer]
        groups = defaultdict(list)     # profile key -> [(cell, side)]
        items_of = {}
        for n in names:
            right, left = _profiles(ctx, lib.cells[n], layer, s, ovh_max)
            for side, items in (("right", right), ("left", left)):
                k = _key(items)
                groups[k].append((n, side))
                items_of[k] = items
        pkeys = list(groups)
        pid = {k: i for i, k in enumerate(pkeys)}
        gsize = [len(groups[k]) for k in pkeys]
        # violations as (profile i, profile j, rule, msg, box in i's frame), i facing j
        found = []

        # 1. spacing / shorts, on unique items with a sweep over y
        uitems = {}                    # item key -> [item, set of profile ids]
        for k in pkeys:
            for it in items_of[k]:
                ik = (it[0] or "*", str(it[1]))
                e = uitems.setdefault(ik, [it, set()])
                e[1].add(pid[k])
        ulist = sorted(uitems.values(), key=lambda e: e[0][1].bbox().bottom)
        bx = np.array([(b.left, b.bottom, b.right, b.top) for b in (e[0][1].bbox() for e in ulist)],
                      dtype=np.int64).reshape(-1, 4)
        L, B, R, T = bx.T
        for ia, ea in enumerate(ulist):
            # candidates: items starting below this one's top + s (sorted by bottom), whose bounding
            # boxes come closer than s across the edge (b mirrored to x > 0): the rest cannot fail
            hi = int(np.searchsorted(B, T[ia] + s, side="left"))
            if hi <= ia:
                continue
            j = np.arange(ia, hi)
            dx = np.maximum(0, np.maximum(-R[j] - R[ia], L[ia] + L[j]))
            dy = np.maximum(0, np.maximum(B[j] - T[ia], B[ia] - T[j]))
            for ib in j[dx * dx + dy * dy < s * s]:
                eb = ulist[ib]
                v = _item_pair(ea[0], eb[0], layer, s)
                if v is None:
                    continue
                rule, msg, box, blame_a, blame_b = v
                for i in ea[1]:
                    for j in eb[1]:
                        if blame_a:
                            found.append((i, j, rule, msg, box))
                        if blame_b and (ia != ib or i != j):
                            found.append((j, i, rule, msg, box.transformed(MIRROR)))

        # 2. continuity of the shared rails / n-well across the edge (pairs of coverage signatures)
        bands = []
        if layer == rail_layer:
            bands = [("abut.rail", -rail_w // 2, rail_w // 2), ("abut.rail", H - rail_w // 2, H + rail_w // 2)]
        if layer == "nwell":
            bands = [("abut.nwell", edge, H)]
        for rule, y0, y1 in bands:
            probe = kdb.Region(kdb.Box(-1, y0, 1, y1))
            sig = defaultdict(list)
            cov = {}
            for k in pkeys:
                left, right = _coverage(items_of[k], y0, y1)
                sk = (str(left), str(right))
                sig[sk].append(pid[k])
                cov[sk] = (left, right)
            skeys = list(sig)
            own_half = kdb.Region(kdb.Box(-1, y0, 0, y1))
            # a profile is to blame when it does not cover its own side of the edge itself
            short_of = {sk: not (own_half - cov[sk][0]).is_empty() for sk in skeys}
            for a_i, sa in enumerate(skeys):
                for sb in skeys[a_i:]:
                    la, ra_ = cov[sa]
                    lb, rb_ = cov[sb]
                    both = la + ra_ + lb.transformed(MIRROR) + rb_.transformed(MIRROR)
                    if (probe - both).is_empty():
                        continue
                    blame_a, blame_b = short_of[sa], short_of[sb]
                    if not (blame_a or blame_b):
                        blame_a = blame_b = True
                    box = kdb.Box(-ovh, y0, ovh, y1)
                    msg = f"{layer} not continuous across the edge (y {um(y0)}..{um(y1)})"
                    for i in sig[sa]:
                        for j in sig[sb]:
                            if blame_a:
                                found.append((i, j, rule, msg, box))
                            if blame_b and (sa != sb or i != j):
                                found.append((j, i, rule, msg, box))

        # 3. one finding per (cell edge, rule): how many neighbour edges it fails against, one example
        agg = {}
        for i, j, rule, msg, box in found:
            e = agg.get((i, rule))
            if e is None:
                agg[(i, rule)] = [{j}, msg, box, j]
            else:
                e[0].add(j)
        for (i, rule), (js, msg, box, j0) in agg.items():
            count = sum(gsize[j] for j in js)
            nb, nb_side = groups[pkeys[j0]][0]
            for n, side in groups[pkeys[i]]:
                c = lib.cells[n]
                t = kdb.Trans(c.width, 0) if side == "right" else MIRROR
                rep.add(n, rule, "error",
                        f"{side} edge: {msg}, against the {nb_side} edge of {nb}"
                        + (f" (and {count - 1} other cell edges)" if count > 1 else ""),
                        layer, box.transformed(t))
    return rep
