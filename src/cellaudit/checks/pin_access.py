"""pin_access: per signal pin, the on-grid access points: crossings of the routing tracks (vertical
and horizontal track plan of the profile) inside the pin where the via to the layer above fits
inside the pin with its enclosure, and its landing pad on the layer above keeps the spacing rule
to every other-net pin shape and OBS of that layer.

pin_access.under_met2: a li1 pin all of whose access points lie under another net's met2 (a
DSCRL power-clock bar): no via1 can stack on any of them, so a router must leave the pin in met1
between the cell's own met1 columns. OpenROAD's detailed router never finished on
dscrl_maj3_1 with X and X_N drawn under its PCH bar."""
from __future__ import annotations

import klayout.db as kdb

from .common import Ctx, box_in_rects, overlaps_any, tracks
from .library import um
from .report import Report

NAME = "pin_access"

# pin layer -> (cut size, pin enclosure all sides, pin enclosure one direction, upper layer,
#               upper enclosure all sides, upper enclosure one direction, upper spacing)
# the via that stacks on a pin layer's landing pad: (upper layer's via cut, its enclosure, layer)
STACK = {"li1": ("via.1a", "via.4a", "met2")}
VIA_RULES = {
    "li1": ("ct.1", "ct.4", "ct.4", "met1", "m1.4", "m1.5", "m1.2"),
    "met1": ("via.1a", "via.4a", "via.5a", "met2", "m2.4", "m2.5", "m2.2"),
}


def run(ctx: Ctx) -> Report:
    lib, prof, tpl = ctx.lib, ctx.prof, ctx.tech.template
    th, tv = prof["tracks"]["horizontal"], prof["tracks"]["vertical"]
    min_err = int(tpl["pin_access"]["min_error"])
    min_warn = int(tpl["pin_access"]["min_warning"])
    vr = {lay: tuple(ctx.rule_nm(r) if i != 3 else r for i, r in enumerate(rs)) for lay, rs in VIA_RULES.items()}
    rules = {"min_error": min_err, "min_warning": min_warn, "tracks": prof["tracks"]}
    for rs in VIA_RULES.values():
        for r in rs:
            if "." in r:
                rules[r] = ctx.tech.rule(r)
    rep = Report(NAME, ctx.inputs, rules, lib.cells)
    for name, c in lib.cells.items():
        xs = tracks(ctx.nm(tv["offset"]), ctx.nm(tv["pitch"]), 0, c.width)
        ys = tracks(ctx.nm(th["offset"]), ctx.nm(th["pitch"]), 0, c.height)
        metrics = {}
        for p in c.pins.values():
            if p.is_power or p.use == "ANALOG":
                continue
            layers = [lay for lay in VIA_RULES if any(l2 == lay for l2, _ in p.shapes)]
            if not layers:
                metrics[p.name] = None  # on met2 or above: not evaluated
                continue
            points = set()
            for lay in layers:
                cut, enc, enc1, up, uenc, uenc1, usp = vr[lay]
                rects = [b for l2, b in p.shapes if l2 == lay]
                preg = p.region(lay)
                # blockages of the landing layer: other nets' pins and OBS
                block = [b for l2, b in c.obs if l2 == up]
                block += [b for q in c.pins.values() if q.name != p.name for l2, b in q.shapes if l2 == up]
                block_cut = [b for l2, b in c.obs if l2 == lay]
                h = cut // 2
                bb = preg.bbox()
                for x in xs:
                    if not (bb.left <= x <= bb.right):
                        continue
                    for y in ys:
                        if not (bb.bottom <= y <= bb.top) or (x, y) in points:
                            continue
                        cb = kdb.Box(x - h, y - h, x - h + cut, y - h + cut)
                        ok_pin = (box_in_rects(cb.enlarged(enc1, enc), rects, preg)
                                  or box_in_rects(cb.enlarged(enc, enc1), rects, preg))
                        if not ok_pin or overlaps_any(cb, block_cut):
                            continue
                        fits = False
                        for ex, ey in ((uenc1, uenc), (uenc, uenc1)):
                            pad = cb.enlarged(ex, ey)
                            if not overlaps_any(pad.enlarged(usp - 1, usp - 1), block):
                                fits = True
                                break
                        if fits:
                            points.add((x, y))
            n = len(points)
            metrics[p.name] = n
            if n and "li1" in layers:
                vcut, venc, top = STACK["li1"]
                vh = ctx.rule_nm(vcut) // 2 + ctx.rule_nm(venc)
                foreign = [(q.name, b) for q in c.pins.values() if q.name != p.name
                           for l2, b in q.shapes if l2 == top]
                foreign += [("OBS", b) for l2, b in c.obs if l2 == top]
                covered = set()
                for x, y in points:
                    land = kdb.Box(x - vh, y - vh, x + vh, y + vh)
                    hit = [q for q, b in foreign if land.overlaps(b)]
                    if hit:
                        covered.add(hit[0])
                    else:
                        break
                else:
                    rep.add(name, "pin_access.under_met2", "error",
                            f"pin {p.name}: all {n} access points lie under {top} of "
                            f"{'/'.join(sorted(covered))}: no via to {top} stacks on any of them",
                            "li1", p.region("li1").bbox())
            where = p.region(layers[0]).bbox()
            if n < min_err:
                rep.add(name, "pin_access.min", "error",
                        f"pin {p.name}: {n} on-grid access points (minimum {min_err})", layers[0], where)
            elif n < min_warn:
                rep.add(name, "pin_access.min", "warning",
                        f"pin {p.name}: {n} on-grid access point(s) (fewer than {min_warn})", layers[0], where)
        rep.cells[name]["metrics"] = metrics
    return rep
