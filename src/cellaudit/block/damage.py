"""Damaged copies of a routed DEF for the tests: a power-clock short and a power-clock open."""
from __future__ import annotations

import re

from ..errors import CellAuditError
from . import defread
from .lef import Macro


def _bar_point(d: defread.Def, macros: dict[str, Macro], inst: str, pin: str) -> tuple[int, int]:
    comp = d.components[inst]
    m = macros[comp.macro]
    layer, rect = next(s for s in m.pins[pin].shapes if s[0] == "met2")
    px, py = (rect[0] + rect[2]) / 2, (rect[1] + rect[3]) / 2
    return defread.place_point(comp, round(m.width * d.dbu), round(m.height * d.dbu),
                               round(px * d.dbu), round(py * d.dbu))


def _in_nets(def_text: str, pat: re.Pattern, repl) -> tuple[str, int]:
    """Apply `pat` once inside the regular NETS section only."""
    m = re.search(r"^NETS\s+\d+\s*;.*?^END NETS", def_text, re.S | re.M)
    if not m:
        raise CellAuditError("damage: DEF has no NETS section")
    body, n = pat.subn(repl, m.group(0), count=1)
    return def_text[:m.start()] + body + def_text[m.end():], n


def short(def_text: str, d: defread.Def, macros: dict[str, Macro], net_a: str = "PCH1",
          net_b: str = "PCH2") -> str:
    """Add to net_a's routing an L-shaped met2 wire from one of its DSCRL bars to a bar of net_b."""
    pin_a = next((i, p) for i, p in d.nets[net_a] if i in d.components)
    pin_b = next((i, p) for i, p in d.nets[net_b] if i in d.components)
    (ax, ay), (bx, by) = _bar_point(d, macros, *pin_a), _bar_point(d, macros, *pin_b)
    wire = f"\n      NEW met2 ( {ax} {ay} ) ( {bx} * )\n      NEW met2 ( {bx} {ay} ) ( * {by} )"
    pat = re.compile(rf"(^\s*-\s+{re.escape(net_a)}\s[^;]*?\+\s+ROUTED[^;]*?)(\s*;)", re.S | re.M)
    new, n = _in_nets(def_text, pat, lambda m: m.group(1) + wire + m.group(2))
    if n != 1:
        raise CellAuditError(f"damage: net {net_a} has no ROUTED section to extend")
    return new


def open_net(def_text: str, net: str = "PCL1") -> str:
    """Remove every routed wire of `net` (its connections stay listed)."""
    pat = re.compile(rf"(^\s*-\s+{re.escape(net)}\s[^;]*?)\s*\+\s+ROUTED[^;]*;", re.S | re.M)
    new, n = _in_nets(def_text, pat, lambda m: m.group(1) + " ;")
    if n != 1:
        raise CellAuditError(f"damage: net {net} has no ROUTED section to remove")
    return new


def short_to_rail(def_text: str, d: defread.Def, macros: dict[str, Macro], net: str = "PCL1") -> str:
    """Add to `net` a met2 wire from one of its DSCRL bars down to the cell's bottom rail, with a
    met1-met2 via (the tech LEF's M1M2_PR) on the rail."""
    inst, pin = next((i, p) for i, p in d.nets[net] if i in d.components)
    x, y = _bar_point(d, macros, inst, pin)
    rail_y = d.components[inst].y
    wire = f"\n      NEW met2 ( {x} {y} ) ( * {rail_y} ) M1M2_PR"
    pat = re.compile(rf"(^\s*-\s+{re.escape(net)}\s[^;]*?\+\s+ROUTED[^;]*?)(\s*;)", re.S | re.M)
    new, n = _in_nets(def_text, pat, lambda m: m.group(1) + wire + m.group(2))
    if n != 1:
        raise CellAuditError(f"damage: net {net} has no ROUTED section to extend")
    return new
