"""Reader of one flat `.subckt` of a SPICE netlist, as Magic's ext2spice writes it: its ports and
its elements (X, M, R, C, D ...) with their nodes, model and parameters.

Continuation lines ('+') are joined, comment lines ('*') and inline comments ('$ ...', which
Magic writes as `$ **FLOATING`) dropped. A line inside the subckt that is neither an element nor
a dot-command is an error naming the file and the line: an unparsed line is never skipped.
"""
from __future__ import annotations

import re
from dataclasses import dataclass, field

from ..errors import CellAuditError

# Nodes an element has before its model or value: X all but the last word before key=value;
# M 4; R, C, L, D, V, I 2.
_NODES = {"M": 4, "R": 2, "C": 2, "L": 2, "D": 2, "V": 2, "I": 2}
_VALUE = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([a-zA-Z]*)$")
_SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3,
          "meg": 1e6, "g": 1e9, "t": 1e12, "a": 1e-18}


@dataclass
class Element:
    name: str                   # e.g. X0, R12, C3
    nodes: list[str]
    model: str                  # subckt or model name (X, M, D); '' for R and C
    value: float | None         # R in ohm, C in farad; None for devices
    params: dict[str, str] = field(default_factory=dict)

    @property
    def kind(self) -> str:
        return self.name[0].upper()


@dataclass
class Subckt:
    name: str
    ports: list[str]
    elements: list[Element]

    def of_kind(self, kind: str) -> list[Element]:
        return [e for e in self.elements if e.kind == kind]


def number(text: str, where: str = "-") -> float:
    """A SPICE number with its scale suffix ('0.254f', '1.2meg', '3e-15')."""
    m = _VALUE.match(text.strip())
    suffix = m.group(2).lower() if m else ""
    for s in ("meg", suffix[:1]):
        if m and suffix.startswith(s) and s in _SCALE:
            return float(m.group(1)) * _SCALE[s]
    if m and suffix == "":
        return float(m.group(1))
    raise CellAuditError(f"{where}: not a SPICE number: '{text}'")


def _lines(text: str):
    """(line number, logical line) with continuations joined and comments dropped."""
    out: list[list] = []
    for no, raw in enumerate(text.splitlines(), 1):
        line = raw.split("$", 1)[0].rstrip() if "$" in raw else raw.rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and out:
            out[-1][1] += " " + line[1:]
        else:
            out.append([no, line])
    return out


def _element(words: list[str], where: str) -> Element:
    name, kind = words[0], words[0][0].upper()
    params = dict(w.split("=", 1) for w in words[1:] if "=" in w)
    plain = [w for w in words[1:] if "=" not in w]
    if kind == "X":
        if len(plain) < 2:
            raise CellAuditError(f"{where}: subcircuit call without nodes and name")
        return Element(name, plain[:-1], plain[-1], None, params)
    n = _NODES.get(kind)
    if n is None or len(plain) < n + 1:
        raise CellAuditError(f"{where}: unparsed element line '{' '.join(words)[:60]}'")
    if kind in "RC":
        if len(plain) != n + 1:
            raise CellAuditError(f"{where}: unparsed {kind} line '{' '.join(words)[:60]}'")
        return Element(name, plain[:n], "", number(plain[n], where), params)
    return Element(name, plain[:n], plain[n], None, params)


def read_subckt(text: str, name: str, where: str = "-") -> Subckt:
    """The `.subckt name` of a netlist text (`where`: the file, for messages)."""
    found, ports, elements = False, [], []
    for no, line in _lines(text):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            if found:
                raise CellAuditError(f"{where}:{no}: .subckt inside .subckt {name}")
            if len(words) > 1 and words[1] == name:
                found, ports = True, [w for w in words[2:] if "=" not in w]
            continue
        if not found:
            continue
        if head == ".ends":
            return Subckt(name, ports, elements)
        if head.startswith("."):
            continue
        elements.append(_element(words, f"{where}:{no}"))
    raise CellAuditError(f"{where}: no complete .subckt {name}" if not found
                         else f"{where}: .subckt {name} has no .ends")
