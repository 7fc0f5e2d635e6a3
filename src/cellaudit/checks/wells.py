"""wells: n-well continuous across the cell in the n-well band (from the profile's n-well edge up to
the top of the n-well, at the row top or above it; from the cell's left to its right edge: the
overhang into the neighbours is abutment's to judge), and every diffusion within tap reach (LU.2 for n+
diff to a p-tap, LU.3 for p+ diff to an n-tap) of its own tap, or of the library's tap cells placed
at the declared maximum tap spacing."""
from __future__ import annotations

import math

import klayout.db as kdb

from .common import Ctx
from .library import um
from .report import Report

NAME = "wells"


def _far(diff: kdb.Region, taps: kdb.Region):
    """Largest distance from a diff corner to the nearest tap shape (bbox distance); and where."""
    tboxes = [p.bbox() for p in taps.each()]
    worst, where = 0.0, None
    for poly in diff.each():
        for pt in poly.each_point_hull():
            d = min(_box_dist(pt, tb) for tb in tboxes)
            if d > worst:
                worst, where = d, poly.bbox()
    return worst, where


def _split(c) -> dict:
    """A cell's taps and diffusions by well: n-tap and p+ diff inside the n-well, p-tap and n+
    diff outside."""
    nw, tap, diff = c.layer("nwell"), c.layer("tap"), c.layer("diff")
    return {"ntap": tap & nw, "ptap": tap - nw, "pdiff": diff & nw, "ndiff": diff - nw}


def _box_dist(pt, b) -> float:
    dx = max(b.left - pt.x, 0, pt.x - b.right)
    dy = max(b.bottom - pt.y, 0, pt.y - b.top)
    return math.hypot(dx, dy)


def run(ctx: Ctx) -> Report:
    lib, prof = ctx.lib, ctx.prof
    edge = ctx.nm(prof["nwell"]["edge"])
    ovh = ctx.nm(prof["nwell"]["overhang"])
    lu2, lu3 = ctx.rule_nm("LU.2"), ctx.rule_nm("LU.3")
    nw1 = ctx.rule_nm("nwell.1")
    pitch = ctx.nm(prof["tap"]["max_spacing"])

    tw = 0
    # the library's tap cells: both taps, no transistor diffusion (a cell with diff is none: only
    # the others' regions are computed)
    tapcells = {}
    for name, c in (lib.context or lib.cells).items():
        if c.has_layer("tap") and not c.has_layer("diff"):
            i = _split(c)
            if not i["ntap"].is_empty() and not i["ptap"].is_empty():
                tapcells[name] = i
    reach_in = None
    if tapcells:
        # distance from a tap cell's edge to its own tap diffusion (worst of the narrowest tap cell)
        allc = lib.context or lib.cells
        tn = min(tapcells, key=lambda n: (allc[n].width, n))
        tc = allc[tn]
        tw = tc.width
        d_t = max(min(min(b.left, tw - b.right) for b in (p.bbox() for p in tapcells[tn][k].each()))
                  for k in ("ntap", "ptap"))
        gap = pitch - tw
        reach_in = gap / 2 + d_t
    rules = {"nwell_edge": um(edge), "nwell.1": um(nw1), "nwell_overhang": um(ovh), "LU.2": um(lu2), "LU.3": um(lu3),
             "tap_max_spacing": um(pitch), "tap_cells": sorted(tapcells),
             "worst_reach_via_tap_cells": um(reach_in) if reach_in is not None else None}
    rep = Report(NAME, ctx.inputs, rules, lib.cells)
    for name, c in lib.cells.items():
        i = _split(c)
        nw = c.layer("nwell")
        # the band runs over the whole n-well: up to the row top, or further where the well goes
        # on past it (hd/hdll draw it to 0.19 above the row; a strip there joins the neighbours too)
        top = max(c.height, nw.bbox().top) if not nw.is_empty() else c.height
        # across the cell itself: whether the well goes on past the edges into the neighbour's is
        # abutment's business (abut.nwell, nwell.2a), which sees both cells
        band = kdb.Region(kdb.Box(0, edge, c.width, top))
        gap = band - nw
        if not gap.is_empty():
            # rows join their n-wells through a full-width strip: it must be at least nwell.1 tall
            holes = sorted((p.bbox().bottom, p.bbox().top) for p in gap.each())
            best, y = 0, edge
            for y0, y1 in holes:
                best = max(best, y0 - y)
                y = max(y, y1)
            best = max(best, top - y)
            if best < nw1:
                rep.add(name, "nwell.continuity", "error",
                        f"n-well does not span the cell (x 0..{um(c.width)}) in any strip of "
                        f"nwell.1 {um(nw1)} um between y {um(edge)} and {um(top)}: "
                        f"{gap.area() / 1e6:.3f} um2 missing", "nwell", gap.bbox())
            else:
                rep.add(name, "nwell.edge", "warning",
                        f"n-well spans the cell but not all of y {um(edge)}..{um(top)} "
                        f"(notch of {gap.area() / 1e6:.3f} um2; full-width strip {um(best)} um tall)",
                        "nwell", gap.bbox())
        for kind, diff, taps, lim, rid in (("n+ diff", i["ndiff"], i["ptap"], lu2, "LU.2"),
                                          ("p+ diff", i["pdiff"], i["ntap"], lu3, "LU.3")):
            if diff.is_empty():
                continue
            if not taps.is_empty():
                worst, where = _far(diff, taps)
                if worst >= lim:
                    rep.add(name, rid, "error",
                            f"{kind} {um(worst)} um from the cell's own tap (must be < {um(lim)})", "diff", where)
                continue
            if reach_in is None:
                rep.add(name, rid, "error",
                        f"{kind} has no tap in the cell and the library has no tap cell", "diff", diff.bbox())
            elif c.width > pitch - tw:
                rep.add(name, rid, "error",
                        f"cell ({um(c.width)} um) wider than the gap between tap cells at the declared "
                        f"{um(pitch)} um spacing, and has no tap of its own", "diff", diff.bbox())
            elif reach_in >= lim:
                rep.add(name, rid, "error",
                        f"{kind} up to {um(reach_in)} um from a tap cell at the declared {um(pitch)} um "
                        f"spacing (must be < {um(lim)}); the cell has no tap", "diff", diff.bbox())
    return rep
