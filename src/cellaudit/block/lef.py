"""A small reader for the macro part of a cell LEF: size, class, pins (direction, use, shapes).

Enough for the block flow: which cells are DSCRL (they have PCH and PCL pins), their dual-rail
inputs and outputs, and where the power-clock bars lie inside a cell.
"""
from __future__ import annotations

import re
from dataclasses import dataclass, field
from pathlib import Path

from ..errors import CellAuditError

PCLK_PINS = ("PCH", "PCL")
SUPPLY = ("VPWR", "VGND", "VPB", "VNB")


@dataclass
class Pin:
    name: str
    direction: str = "INPUT"
    use: str = "SIGNAL"
    shapes: list[tuple[str, tuple[float, float, float, float]]] = field(default_factory=list)


@dataclass
class Macro:
    name: str
    cls: str = "CORE"
    width: float = 0.0
    height: float = 0.0
    pins: dict[str, Pin] = field(default_factory=dict)

    @property
    def is_dscrl(self) -> bool:
        return all(p in self.pins for p in PCLK_PINS)

    @property
    def signal_pins(self) -> list[Pin]:
        return [p for n, p in self.pins.items() if n not in SUPPLY and n not in PCLK_PINS]

    @property
    def inputs(self) -> list[str]:
        return [p.name for p in self.signal_pins if p.direction == "INPUT"]

    @property
    def outputs(self) -> list[str]:
        return [p.name for p in self.signal_pins if p.direction == "OUTPUT"]

    @property
    def area(self) -> float:
        return self.width * self.height


def read(path: Path | str) -> dict[str, Macro]:
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise CellAuditError(f"{path}: LEF file missing") from None
    macros: dict[str, Macro] = {}
    macro: Macro | None = None
    pin: Pin | None = None
    layer = None
    in_port = in_obs = False
    for lineno, raw in enumerate(text.splitlines(), 1):
        w = raw.replace(";", " ").split()
        if not w:
            continue
        key = w[0]
        if key == "MACRO":
            macro = Macro(w[1])
            macros[w[1]] = macro
        elif macro is None:
            continue
        elif key == "END" and len(w) > 1 and w[1] == macro.name:
            macro = None
        elif key == "CLASS" and pin is None and not in_obs:
            macro.cls = " ".join(w[1:])
        elif key == "SIZE" and pin is None:
            macro.width, macro.height = float(w[1]), float(w[3])
        elif key == "PIN":
            pin = Pin(w[1])
            macro.pins[w[1]] = pin
        elif pin is not None and key == "END" and len(w) > 1 and w[1] == pin.name:
            pin = None
        elif pin is not None and key == "DIRECTION":
            pin.direction = w[1]
        elif pin is not None and key == "USE":
            pin.use = w[1]
        elif pin is not None and key == "PORT":
            in_port = True
        elif key == "OBS":
            in_obs = True
        elif key == "END" and len(w) == 1:
            in_port = in_obs = False
        elif key == "LAYER":
            layer = w[1]
        elif key == "RECT" and pin is not None and in_port:
            try:
                pin.shapes.append((layer, tuple(float(v) for v in w[1:5])))
            except ValueError:
                raise CellAuditError(f"{path}:{lineno}: bad RECT in pin {pin.name} of {macro.name}") from None
    if not macros:
        raise CellAuditError(f"{path}: no MACRO in LEF")
    return macros
