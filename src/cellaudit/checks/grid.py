"""grid: vertices on the manufacturing grid, width a multiple of the site, height the row height,
rails and pins on the track plan (a pin covers a crossing of tracks or half-tracks)."""
from __future__ import annotations

import klayout.db as kdb

from .common import PCLK_RE, Ctx, tracks
from .library import um
from .report import Report

NAME = "grid"


def run(ctx: Ctx) -> Report:
    lib, g = ctx.lib, ctx.grid_nm
    prof = ctx.prof
    rail_layer = prof["rails"]["layer"]
    rail_w = ctx.nm(prof["rails"]["width"])
    th, tv = prof["tracks"]["horizontal"], prof["tracks"]["vertical"]
    pclk = prof.get("pclk")
    rules = {"grid": ctx.tech.grid, "site": lib.site, "site_width": um(lib.site_w), "row_height": um(lib.site_h),
             "rails": prof["rails"], "tracks": prof["tracks"], "pclk": pclk}
    rep = Report(NAME, ctx.inputs, rules, lib.cells)
    for name, c in lib.cells.items():
        # manufacturing grid: GDS vertices (as drawn), LEF size, pins, OBS
        for lname, reg in c.gds_raw.items():
            ep = reg.grid_check(g, g)
            if ep.count():
                b = ep.bbox()
                rep.add(name, "grid.mfg", "error",
                        f"{ep.count()} GDS {lname} vertices off the {ctx.tech.grid} um grid", lname, b)
        for v, what in ((c.width, "SIZE width"), (c.height, "SIZE height")):
            if v % g:
                rep.add(name, "grid.mfg", "error", f"LEF {what} {um(v)} off the {ctx.tech.grid} um grid")
        lef_shapes = [(f"pin {p.name}", lay, b) for p in c.pins.values() for lay, b in p.shapes]
        lef_shapes += [("OBS", lay, b) for lay, b in c.obs]
        for what, lay, b in lef_shapes:
            if any(v % g for v in (b.left, b.bottom, b.right, b.top)):
                rep.add(name, "grid.mfg", "error", f"LEF {what} rect off the {ctx.tech.grid} um grid", lay, b)
        # site and row
        if c.width % lib.site_w:
            rep.add(name, "site.width", "error",
                    f"width {um(c.width)} is not a multiple of site {lib.site} width {um(lib.site_w)}",
                    None, (0, 0, c.width, c.height))
        if c.height != lib.site_h:
            rep.add(name, "site.height", "error",
                    f"height {um(c.height)} is not the row height {um(lib.site_h)}", None, (0, 0, c.width, c.height))
        # rails: VPWR centred on the top edge, VGND on the bottom edge, full width, template width
        for net, yc in (("VPWR", c.height), ("VGND", 0)):
            want = kdb.Box(0, yc - rail_w // 2, c.width, yc + rail_w - rail_w // 2)
            p = c.pins.get(net)
            rail = p.region(rail_layer) if p else kdb.Region()
            if rail.is_empty():
                rep.add(name, "rails.position", "error", f"no {net} pin shape on {rail_layer}", rail_layer, want)
                continue
            if not (kdb.Region(want) - rail).is_empty():
                rep.add(name, "rails.position", "error",
                        f"{net} {rail_layer} rail does not cover {um(rail_w)} um centred on y={um(yc)} "
                        f"across the cell", rail_layer, want)
        # pins on the track plan
        # the router's grid: tracks and the half-way points between them (OpenROAD's on-grid and
        # half-grid access; hd draws its li1 pins between the li1 columns, on the half-grid)
        xs = tracks(ctx.nm(tv["offset"]), ctx.nm(tv["pitch"]) // 2, 0, c.width)
        ys = tracks(ctx.nm(th["offset"]), ctx.nm(th["pitch"]) // 2, 0, c.height)
        for p in c.pins.values():
            if p.is_power:
                continue
            if pclk and PCLK_RE.match(p.name):
                yc = ctx.nm(pclk[p.name[:3]]["y"]) if p.name[:3] in pclk else None
                for lay, b in p.shapes:
                    if yc is not None and b.center().y != yc:
                        rep.add(name, "tracks.pclk", "error",
                                f"{p.name} bar centred at y={um(b.center().y)}, template track y={um(yc)}", lay, b)
                continue
            touched = any(any(b.left <= x <= b.right for x in xs) and any(b.bottom <= y <= b.top for y in ys)
                          for lay, b in p.shapes if lay in ("li1", "met1", "met2"))
            if not touched and any(lay in ("li1", "met1", "met2") for lay, _ in p.shapes):
                rep.add(name, "tracks.pin", "error",
                        f"pin {p.name}: no shape covers a track or half-track crossing (off the track plan)", None,
                        p.shapes[0][1])
    return rep
