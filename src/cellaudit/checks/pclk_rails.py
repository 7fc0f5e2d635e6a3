"""pclk_rails: PCH/PCL pins on met2, inside the cell (inset from its left/right edges), never over
or touching the VPWR/VGND rails or their vias, met2 spacing to power metal, USE CLOCK."""
from __future__ import annotations

import klayout.db as kdb

from .common import PCLK_RE, Ctx
from .library import um
from .report import Report

NAME = "pclk_rails"
ACCEPTED_USE = {"CLOCK"}


def run(ctx: Ctx) -> Report:
    lib = ctx.lib
    prof = ctx.prof
    pclk = prof.get("pclk") or {}
    layer = pclk.get("layer", "met2")
    rail_layer = prof["rails"]["layer"]
    s2 = ctx.rule_nm("m2.2")
    inset = ctx.nm(ctx.tech.pclk_inset)
    rules = {"layer": layer, "m2.2": um(s2), "inset": um(inset), "use": sorted(ACCEPTED_USE),
             "rail_layer": rail_layer}
    rep = Report(NAME, ctx.inputs, rules, lib.cells)
    for name, c in lib.cells.items():
        pcs = [p for p in c.pins.values() if PCLK_RE.match(p.name)]
        if not pcs:
            continue
        # rail footprint: power pin shapes on the rail layer, GDS rail metal carrying a power label,
        # and every via/mcon cut inside them
        rails = kdb.Region()
        power_m2 = kdb.Region()
        for p in c.pins.values():
            if p.is_power:
                rails += p.region(rail_layer)
                power_m2 += p.region(layer)
        for poly in c.layer(rail_layer).each():
            net = c.net_of(rail_layer, poly)
            if net in c.pins and c.pins[net].is_power:
                rails.insert(poly)
        rails.merge()
        cuts = (c.layer("via") + c.layer("via2")).interacting(rails)
        for poly in c.layer(layer).each():
            net = c.net_of(layer, poly)
            if net in c.pins and c.pins[net].is_power:
                power_m2.insert(poly)
        inner = kdb.Box(inset, 0, c.width - inset, c.height)
        for p in pcs:
            if p.use not in ACCEPTED_USE:
                rep.add(name, "pclk.use", "error", f"{p.name} is USE {p.use}, expected USE CLOCK", None,
                        p.shapes[0][1] if p.shapes else None)
            if not p.shapes:
                rep.add(name, "pclk.layer", "error", f"{p.name} has no shapes", None, None)
                continue
            for lay, b in p.shapes:
                if lay != layer:
                    rep.add(name, "pclk.layer", "error", f"{p.name} shape on {lay}, expected {layer}", lay, b)
                    continue
                if not inner.contains(b.p1) or not inner.contains(b.p2):
                    rep.add(name, "pclk.inset", "error",
                            f"{p.name} bar outside the cell or within {um(inset)} um (m2.2/2) of its left/right edge",
                            lay, b)
                rb = kdb.Region(b)
                hit = rb.interacting(rails)      # overlap or touch
                if not hit.is_empty():
                    nets = sorted({q.name for q in c.pins.values() if q.is_power and
                                   not kdb.Region(b).interacting(q.region(rail_layer)).is_empty()}) or ["rail"]
                    rep.add(name, "pclk.rail", "error",
                            f"{p.name} bar over/touching the {'/'.join(nets)} {rail_layer} rail", lay,
                            (rb & rails).bbox() if not (rb & rails).is_empty() else b)
                elif not rb.interacting(cuts).is_empty():
                    rep.add(name, "pclk.rail_via", "error", f"{p.name} bar touches a rail via", lay, b)
                sep = rb.separation_check(power_m2, s2)
                if sep.count() or not rb.interacting(power_m2).is_empty():
                    rep.add(name, "m2.2", "error",
                            f"{p.name} bar closer than m2.2 {um(s2)} um to power met2", lay, b)
        # two different power-clock pins must not touch each other
        for i, p in enumerate(pcs):
            for q in pcs[i + 1:]:
                rp, rq = p.region(layer), q.region(layer)
                if not rp.interacting(rq).is_empty() or rp.separation_check(rq, s2).count():
                    rep.add(name, "m2.2", "error", f"{p.name} and {q.name} bars touch or are closer than m2.2",
                            layer, (rp + rq).bbox())
    return rep
