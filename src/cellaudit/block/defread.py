"""A minimal DEF reader for the block checks: units, components, pins and net connections."""
from __future__ import annotations

import re
from dataclasses import dataclass, field
from pathlib import Path

from ..errors import CellAuditError


@dataclass
class Component:
    name: str
    macro: str
    x: int
    y: int
    orient: str


@dataclass
class DefPin:
    name: str
    net: str
    layer: str | None = None
    rect: tuple[int, int, int, int] | None = None   # relative to (x, y)
    x: int = 0
    y: int = 0


@dataclass
class Def:
    design: str
    dbu: int
    die: tuple[int, int, int, int]
    components: dict[str, Component] = field(default_factory=dict)
    pins: dict[str, DefPin] = field(default_factory=dict)
    nets: dict[str, list[tuple[str, str]]] = field(default_factory=dict)   # net -> [(inst|PIN, pin)]


def _section(text: str, name: str) -> str:
    m = re.search(rf"^{name}\s+\d+\s*;(.*?)^END\s+{name}", text, re.S | re.M)
    return m.group(1) if m else ""


def read(path: Path | str) -> Def:
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise CellAuditError(f"{path}: DEF file missing") from None
    m = re.search(r"^DESIGN\s+(\S+)\s*;", text, re.M)
    u = re.search(r"^UNITS\s+DISTANCE\s+MICRONS\s+(\d+)\s*;", text, re.M)
    d = re.search(r"^DIEAREA\s+\(\s*(-?\d+)\s+(-?\d+)\s*\)\s*\(\s*(-?\d+)\s+(-?\d+)\s*\)", text, re.M)
    if not (m and u and d):
        raise CellAuditError(f"{path}: not a DEF (DESIGN, UNITS or DIEAREA missing)")
    out = Def(m.group(1), int(u.group(1)), tuple(int(v) for v in d.groups()))
    for stmt in _section(text, "COMPONENTS").split(";"):
        c = re.match(r"\s*-\s+(\S+)\s+(\S+).*?\+\s+(?:PLACED|FIXED)\s+\(\s*(-?\d+)\s+(-?\d+)\s*\)\s+(\w+)",
                     stmt, re.S)
        if c:
            out.components[c.group(1)] = Component(c.group(1), c.group(2), int(c.group(3)),
                                                   int(c.group(4)), c.group(5))
    for stmt in _section(text, "PINS").split(";"):
        p = re.match(r"\s*-\s+(\S+)\s+\+\s+NET\s+(\S+)", stmt)
        if not p:
            continue
        pin = DefPin(p.group(1), p.group(2))
        lay = re.search(r"\+\s+LAYER\s+(\S+)\s+\(\s*(-?\d+)\s+(-?\d+)\s*\)\s*\(\s*(-?\d+)\s+(-?\d+)\s*\)", stmt)
        loc = re.search(r"\+\s+(?:PLACED|FIXED)\s+\(\s*(-?\d+)\s+(-?\d+)\s*\)", stmt)
        if lay:
            pin.layer, pin.rect = lay.group(1), tuple(int(v) for v in lay.groups()[1:])
        if loc:
            pin.x, pin.y = int(loc.group(1)), int(loc.group(2))
        out.pins[pin.name] = pin
    for sec in ("SPECIALNETS", "NETS"):
        for stmt in _section(text, sec).split(";"):
            n = re.match(r"\s*-\s+(\S+)(.*)", stmt, re.S)
            if not n:
                continue
            head = n.group(2).split("+")[0]
            conns = re.findall(r"\(\s*(\S+)\s+(\S+)\s*\)", head)
            out.nets.setdefault(n.group(1), []).extend(
                (a, b) for a, b in conns if not re.fullmatch(r"-?\d+|\*", a))
    return out


def place_point(comp: Component, width: int, height: int, px: int, py: int) -> tuple[int, int]:
    """Point (px, py) of a macro (DEF units, macro frame) in the block frame, for a component
    placed at its lower-left corner with DEF orientation."""
    o = comp.orient
    if o == "N":
        return comp.x + px, comp.y + py
    if o == "FS":
        return comp.x + px, comp.y + height - py
    if o == "S":
        return comp.x + width - px, comp.y + height - py
    if o == "FN":
        return comp.x + width - px, comp.y + py
    raise CellAuditError(f"component {comp.name}: orientation {o} not supported")


def wire_length(path: Path | str) -> float:
    """Routed wire length (um) of the regular NETS section: the sum of the path segments."""
    text = Path(path).read_text()
    dbu = int(re.search(r"^UNITS\s+DISTANCE\s+MICRONS\s+(\d+)", text, re.M).group(1))
    total = 0
    for stmt in _section(text, "NETS").split(";"):
        for part in re.split(r"\+\s+ROUTED|\bNEW\b", stmt)[1:]:
            pts = re.findall(r"\(\s*(-?\d+|\*)\s+(-?\d+|\*)(?:\s+-?\d+)?\s*\)", part)
            prev = None
            for x, y in pts:
                if prev is None:
                    prev = (int(x), int(y))
                    continue
                cur = (prev[0] if x == "*" else int(x), prev[1] if y == "*" else int(y))
                total += abs(cur[0] - prev[0]) + abs(cur[1] - prev[1])
                prev = cur
    return total / dbu
