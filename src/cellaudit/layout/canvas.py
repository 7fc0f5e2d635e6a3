"""A thin drawing surface over gdstk: rectangles by tech layer name, on the manufacturing grid,
with the net of every conducting shape recorded, and the pin view of every port (pin-purpose
shapes and a label on the same layer, as the kit's cells carry them), so the LEF pins, the GDS pin
shapes and the labels all come from the same shapes."""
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
    # net -> {"layer": first pin layer, "use", "direction", "shapes": [(layer, box)]}
    pins: dict[str, dict] = field(default_factory=dict)

    def rect(self, layer: str, x0: float, y0: float, x1: float, y1: float, net: str | None = None):
        s = self.tech.snap
        box = (s(min(x0, x1)), s(min(y0, y1)), s(max(x0, x1)), s(max(y0, y1)))
        self.tech.layer(layer)  # fail early on unknown layer names
        self.shapes.append(Shape(layer, box, net))
        return box

    def add_nm(self, layer: str, box: tuple[int, int, int, int], net: str | None = None):
        """A shape given in integer nm (the generator's unit)."""
        return self.rect(layer, box[0] / 1000, box[1] / 1000, box[2] / 1000, box[3] / 1000, net)

    def pin(self, net: str, shapes: list[tuple[str, tuple]], use: str = "SIGNAL",
            direction: str = "INPUT") -> None:
        """Declare `net` a port whose pin geometry is `shapes` [(layer, box um)]."""
        if not shapes:
            raise ValueError(f"pin {net} without shapes")
        self.pins[net] = {"layer": shapes[0][0], "use": use, "direction": direction,
                          "shapes": list(shapes)}

    def label(self, layer: str, text: str, x: float, y: float):
        self.labels.append((layer, text, self.tech.snap(x), self.tech.snap(y)))

    def net_shapes(self, net: str, layer: str) -> list[Shape]:
        return [sh for sh in self.shapes if sh.net == net and sh.layer == layer]

    def to_gds_cell(self) -> gdstk.Cell:
        cell = gdstk.Cell(self.name)
        for sh in self.shapes:
            lay, dt = self.tech.layer(sh.layer)
            cell.add(gdstk.rectangle(sh.box[:2], sh.box[2:], layer=lay, datatype=dt))
        for info in self.pins.values():
            for layer, box in info["shapes"]:
                play, pdt = self.tech.layer(layer, "pin")
                cell.add(gdstk.rectangle(box[:2], box[2:], layer=play, datatype=pdt))
        for layer, text, x, y in self.labels:
            llay, ldt = self.tech.layer(layer, "label")
            cell.add(gdstk.Label(text, (x, y), layer=llay, texttype=ldt))
        return cell

    def write_gds(self, path) -> None:
        lib = gdstk.Library(unit=1e-6, precision=1e-9)
        lib.add(self.to_gds_cell())
        tmp = f"{path}.tmp"
        lib.write_gds(tmp)
        import os
        os.replace(tmp, str(path))
