"""A thin drawing surface over gdstk: rectangles by tech layer name, on the manufacturing grid,
with the net of every conducting shape recorded so LEF pins and OBS come from the same shapes."""
from __future__ import annotations

from dataclasses import dataclass, field

import gdstk

from ..tech import Tech


@dataclass
class Shape:
    layer: str
    box: tuple[float, float, float, float]
    net: str | None = None


@dataclass
class Canvas:
    tech: Tech
    name: str
    width: float = 0.0
    shapes: list[Shape] = field(default_factory=list)
    labels: list[tuple[str, str, float, float]] = field(default_factory=list)  # (layer, text, x, y)
    pins: dict[str, dict] = field(default_factory=dict)  # net -> {"layer", "use", "direction"}

    def rect(self, layer: str, x0: float, y0: float, x1: float, y1: float, net: str | None = None):
        s = self.tech.snap
        box = (s(min(x0, x1)), s(min(y0, y1)), s(max(x0, x1)), s(max(y0, y1)))
        self.tech.layer(layer)  # fail early on unknown layer names
        self.shapes.append(Shape(layer, box, net))
        return box

    def square(self, layer: str, cx: float, cy: float, size: float, net: str | None = None):
        h = size / 2
        return self.rect(layer, cx - h, cy - h, cx + h, cy + h, net)

    def pin(self, net: str, layer: str, use: str = "SIGNAL", direction: str = "INPUT"):
        self.pins[net] = {"layer": layer, "use": use, "direction": direction}

    def label(self, layer: str, text: str, x: float, y: float):
        self.labels.append((layer, text, self.tech.snap(x), self.tech.snap(y)))

    def net_shapes(self, net: str, layer: str) -> list[Shape]:
        return [sh for sh in self.shapes if sh.net == net and sh.layer == layer]

    def to_gds_cell(self) -> gdstk.Cell:
        cell = gdstk.Cell(self.name)
        for sh in self.shapes:
            lay, dt = self.tech.layer(sh.layer)
            cell.add(gdstk.rectangle(sh.box[:2], sh.box[2:], layer=lay, datatype=dt))
        # pin purpose shapes over every shape of a pin net on the pin layer, plus one text label
        for net, info in self.pins.items():
            layer = info["layer"]
            shapes = self.net_shapes(net, layer)
            if not shapes:
                continue
            play, pdt = self.tech.layer(layer, "pin")
            for sh in shapes:
                cell.add(gdstk.rectangle(sh.box[:2], sh.box[2:], layer=play, datatype=pdt))
        for layer, text, x, y in self.labels:
            llay, ldt = self.tech.layer(layer, "label")
            cell.add(gdstk.Label(text, (x, y), layer=llay, texttype=ldt))
        return cell

    def write_gds(self, path) -> None:
        lib = gdstk.Library(unit=1e-6, precision=1e-9)
        lib.add(self.to_gds_cell())
        lib.write_gds(str(path))
