"""gds_pins: every LEF pin is marked as a pin in the GDS, as a library user's extraction needs it
(Magic and KLayout make ports only of labelled pin-purpose shapes; the kit's inv_1 extracts its
VPB/VNB ports from the nwell 64/16 and pwell 122/16 pin boxes).

For each LEF pin:
- gds_pins.shape: a pin-purpose shape (tech/sky130/layers.yaml `pin:`) overlapping the pin's LEF
  shapes in the plane, on a layer of the pin or a metal just above or below one (hd marks
  clkinv_16's met1 pin A on the li1 beneath it);
- gds_pins.label: a text with the pin's name, on the label or pin purpose of that layer, on
  such a pin-purpose shape or on the pin's LEF shapes (hdll puts its texts beside the pin boxes,
  on the pin's metal).
A pin needs both once (the kits mark a pin on one layer)."""
from __future__ import annotations

import klayout.db as kdb

from .common import Ctx
from .report import Report

NAME = "gds_pins"
STACK = ("li1", "met1", "met2", "met3", "met4", "met5")


def _layers_of(pin) -> set:
    """The pin's LEF layers and, for metals, the ones just above and below (a pin drawn on met1 may
    be marked on the li1 under it): where a pin-purpose shape of this pin can be."""
    out = set()
    for lay, _ in pin.shapes:
        out.add(lay)
        if lay in STACK:
            i = STACK.index(lay)
            out.update(STACK[max(i - 1, 0):i + 2])
    return out


def run(ctx: Ctx) -> Report:
    lib, tech = ctx.lib, ctx.tech
    rules = {"pin_layers": {k: list(v) for k, v in tech.layers.get("pin", {}).items()},
             "label_layers": {k: list(v) for k, v in tech.layers.get("label", {}).items()}}
    rep = Report(NAME, ctx.inputs, rules, lib.cells)
    for name, c in lib.cells.items():
        texts = {}
        for lay, text, x, y, purpose in c.labels:
            if purpose in ("label", "pin"):
                texts.setdefault((lay, text), []).append((x, y))
        # pin boxes as plain boxes (the kits draw them as rectangles; a polygon by its bounding box)
        marks = {lay: [q.bbox() for q in reg.each()] for lay, reg in c.gds_pins.items()}
        for p in c.pins.values():
            if not p.shapes:
                rep.add(name, "gds_pins.shape", "error", f"pin {p.name}: no LEF shapes", None, None)
                continue
            boxes = [b for _, b in p.shapes]
            shaped, labelled = [], False
            for lay in sorted(set(marks) & _layers_of(p)):
                on_pin = [m for m in marks[lay] if any(_touch(m, b) for b in boxes)]
                if not on_pin:
                    continue
                shaped.append(lay)
                if any(_inside(x, y, b) for x, y in texts.get((lay, p.name), []) for b in on_pin + boxes):
                    labelled = True
                    break
            where = kdb.Box()
            for b in boxes:
                where += b
            if not shaped:
                rep.add(name, "gds_pins.shape", "error",
                        f"pin {p.name}: no GDS pin-purpose shape over its LEF shapes "
                        f"({'/'.join(sorted({lay for lay, _ in p.shapes}))})", None, where)
            elif not labelled:
                rep.add(name, "gds_pins.label", "error",
                        f"pin {p.name}: no label '{p.name}' on its GDS pin shape(s) on {'/'.join(shaped)} or its LEF shapes",
                        shaped[0], where)
    return rep


def _touch(a: kdb.Box, b: kdb.Box) -> bool:
    """Overlap with positive area (a pin box merely touching another net's shape does not count)."""
    return a.left < b.right and b.left < a.right and a.bottom < b.top and b.bottom < a.top


def _inside(x: int, y: int, b: kdb.Box) -> bool:
    return b.left <= x <= b.right and b.bottom <= y <= b.top
