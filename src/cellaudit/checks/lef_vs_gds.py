"""lef_vs_gds: LEF SIZE = GDS boundary; LEF pin shapes on same-net drawn + labelled GDS shapes;
every GDS label has a LEF pin; OBS (or pins) cover all GDS routing metal."""
from __future__ import annotations

import klayout.db as kdb

from .common import Ctx
from .library import CONDUCTORS, um
from .report import Report

NAME = "lef_vs_gds"
LABEL_ONLY = {"pwell"}  # LEF pin layers the GDS marks with a label only (no drawn layer)


def run(ctx: Ctx) -> Report:
    lib, tech = ctx.lib, ctx.tech
    drawn = set(tech.layers["drawing"])
    rules = {"boundary_layers": ["prBoundary", "areaid.standardc"], "compared_layers": sorted(drawn & {
        "nwell", *CONDUCTORS}), "label_only_layers": sorted(LABEL_ONLY), "obs_layers": list(CONDUCTORS)}
    rep = Report(NAME, ctx.inputs, rules, lib.cells)
    for name, c in lib.cells.items():
        ox, oy = c.origin
        want = kdb.Box(-ox, -oy, c.width - ox, c.height - oy)
        found = False
        for bname, box in c.boundary.items():
            if box is None:
                continue
            found = True
            if box != want:
                rep.add(name, "size", "error",
                        f"GDS {bname} box {um(box.left)},{um(box.bottom)} {um(box.right)},{um(box.top)} "
                        f"differs from LEF SIZE {um(c.width)} x {um(c.height)}", bname, box)
        if not found:
            rep.add(name, "size", "error", "GDS has neither prBoundary nor areaid.standardc to compare with SIZE",
                    None, want)

        labels_by = {}
        for lay, text, x, y, _ in c.labels:
            labels_by.setdefault((lay, text), []).append((x, y))
        lef_names = set(c.pins)
        # every GDS label names a LEF pin
        for (lay, text), pts in sorted(labels_by.items()):
            if text not in lef_names:
                x, y = pts[0]
                rep.add(name, "label.no_pin", "error", f"GDS label '{text}' on {lay} has no LEF pin", lay,
                        (x - 50, y - 50, x + 50, y + 50))
        # every LEF pin shape is drawn and labelled with its net
        uncovered = {}      # layer -> some pin shape on it leaves the drawing (then each pin is looked at)
        for p in c.pins.values():
            for lay in sorted({lay for lay, _ in p.shapes}):
                if lay in LABEL_ONLY:
                    if (lay, p.name) not in labels_by:
                        rep.add(name, "pin.label", "error", f"pin {p.name} on {lay}: no GDS {lay} label '{p.name}'",
                                lay, p.shapes[0][1])
                    continue
                if lay not in drawn:
                    rep.add(name, "pin.layer", "warning",
                            f"pin {p.name} on {lay}: layer not in the layer map, not compared", lay, None)
                    continue
                region = c.layer(lay)
                pin_reg = p.region(lay)
                if lay not in uncovered:
                    every = kdb.Region()
                    for q in c.pins.values():
                        for l2, b in q.shapes:
                            if l2 == lay:
                                every.insert(b)
                    uncovered[lay] = not (every - region).is_empty()
                missing = (pin_reg - region) if uncovered[lay] else None
                if missing is not None and not missing.is_empty():
                    rep.add(name, "pin.shape", "error",
                            f"LEF pin {p.name} {lay} shape not covered by GDS {lay} drawing "
                            f"({missing.area() / 1e6:.4f} um2 uncovered)", lay, missing.bbox())
                    continue
                under = region.interacting(pin_reg)
                pts = labels_by.get((lay, p.name), [])
                if not any(poly.inside(kdb.Point(x, y)) or poly.bbox().contains(kdb.Point(x, y))
                           for poly in under.each() for x, y in pts):
                    others = sorted({t for (l2, t), ps in labels_by.items() if l2 == lay and t != p.name
                                     for poly in under.each() for x, y in ps if poly.inside(kdb.Point(x, y))})
                    extra = f" (the shape is labelled {', '.join(others)})" if others else ""
                    rep.add(name, "pin.label", "error",
                            f"LEF pin {p.name} {lay} shape: the GDS shape under it has no label '{p.name}'{extra}",
                            lay, pin_reg.bbox())
        # OBS covers all metal a router could touch
        for lay in CONDUCTORS:
            if not c.has_layer(lay):
                continue
            covered = kdb.Region()          # OBS and pin boxes, unmerged: the boolean merges them
            for box in [b for l2, b in c.obs if l2 == lay] + [b for p in c.pins.values() for l2, b in p.shapes
                                                               if l2 == lay]:
                covered.insert(box)
            bare = c.layer(lay) - covered
            if not bare.is_empty():
                polys = list(bare.merged().each())
                rep.add(name, "obs.coverage", "error",
                        f"{len(polys)} GDS {lay} shape(s) ({bare.area() / 1e6:.4f} um2) neither pin nor OBS",
                        lay, bare.bbox())
    return rep
