"""The hand-written schematic of a cell (cells/<name>/<name>.spice), read into devices.

One X line per finger: `X<name> d g s b <model> w=<um> l=<um>` inside `.subckt <cell> <ports>`;
continuation lines (`+`) are joined. Sizes are held in integer nanometres (the generator's unit).
Besides the kit's MOS models, an antenna cell holds the kit's n+/p-well diode
(`X<name> anode cathode sky130_fd_pr__diode_pw2nd_05v5 area=<um2> perim=<um>`); anything else is
a one-line error naming the cell.
"""
from __future__ import annotations

import re
from dataclasses import dataclass, field
from pathlib import Path

from ..errors import CellAuditError

MODEL_PREFIX = "sky130_fd_pr__"
# model (without the prefix) -> (row, threshold flavour)
MODELS = {
    "nfet_01v8": ("n", "std"),
    "nfet_01v8_lvt": ("n", "lvt"),
    "pfet_01v8": ("p", "std"),
    "pfet_01v8_hvt": ("p", "hvt"),
    "pfet_01v8_lvt": ("p", "lvt"),
}
# diode model (without the prefix) -> the body net its anode must be
DIODES = {"diode_pw2nd_05v5": "VNB"}
SUPPLY_NETS = ("VPWR", "VGND", "VPB", "VNB")
BODY_OF_ROW = {"n": "VNB", "p": "VPB"}


def nm(um: float) -> int:
    """um -> integer nm (the manufacturing grid is 5 nm, so nm is exact)."""
    return int(round(float(um) * 1000))


@dataclass(frozen=True)
class Device:
    name: str
    d: str
    g: str
    s: str
    b: str
    model: str
    w: int          # nm
    l: int          # nm

    @property
    def row(self) -> str:
        return MODELS[self.model.removeprefix(MODEL_PREFIX)][0]

    @property
    def vt(self) -> str:
        return MODELS[self.model.removeprefix(MODEL_PREFIX)][1]

    def other(self, net: str) -> str:
        """The diffusion terminal opposite `net` (d <-> s)."""
        return self.s if net == self.d else self.d


@dataclass(frozen=True)
class Diode:
    name: str
    anode: str
    cathode: str
    model: str
    area: float     # um^2
    perim: float    # um


@dataclass
class Schematic:
    cell: str
    path: Path
    ports: list[str]
    devices: dict[str, Device]
    diodes: dict[str, Diode] = field(default_factory=dict)


def _lines(text: str) -> list[str]:
    out: list[str] = []
    for raw in text.splitlines():
        line = raw.split("$", 1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+") and out:
            out[-1] += " " + line.lstrip()[1:]
        else:
            out.append(line.strip())
    return out


def read(path: Path, subckt: str) -> Schematic:
    """Ports and devices of `.subckt subckt` in `path`."""
    try:
        text = Path(path).read_text()
    except FileNotFoundError:
        raise CellAuditError(f"{path}: schematic missing") from None
    ports, devs, diodes, inside, found = None, {}, {}, False, False
    for line in _lines(text):
        p = line.split()
        key = p[0].lower()
        if key == ".subckt":
            inside = len(p) > 1 and p[1] == subckt
            if inside:
                ports, found = p[2:], True
            continue
        if key == ".ends":
            inside = False
            continue
        if not inside:
            continue
        if key[0] != "x":
            raise CellAuditError(f"{path}: {subckt}: element {p[0]} is not an X device line")
        kv = dict(re.findall(r"(\w+)\s*=\s*([0-9.eE+-]+)", line))
        if len(p) >= 4 and p[3].removeprefix(MODEL_PREFIX) in DIODES and p[3].startswith(MODEL_PREFIX):
            if "area" not in kv or "perim" not in kv:
                raise CellAuditError(f"{path}: {subckt}: diode {p[0]}: expected "
                                     "'X<name> anode cathode model area= perim='")
            body = DIODES[p[3].removeprefix(MODEL_PREFIX)]
            if p[1] != body:
                raise CellAuditError(f"{path}: {subckt}: diode {p[0]}: anode {p[1]}, expected {body}")
            if p[0] in devs or p[0] in diodes:
                raise CellAuditError(f"{path}: {subckt}: device {p[0]} defined twice")
            diodes[p[0]] = Diode(p[0], p[1], p[2], p[3], float(kv["area"]), float(kv["perim"]))
            continue
        if len(p) < 6 or "w" not in kv or "l" not in kv:
            raise CellAuditError(f"{path}: {subckt}: device {p[0]}: expected "
                                 "'X<name> d g s b model w= l='")
        if "nf" in kv and float(kv["nf"]) != 1:
            raise CellAuditError(f"{path}: {subckt}: device {p[0]}: nf= is not used, "
                                 "write one X line per finger")
        model = p[5]
        if model.removeprefix(MODEL_PREFIX) not in MODELS or not model.startswith(MODEL_PREFIX):
            raise CellAuditError(f"{path}: {subckt}: device {p[0]}: model {model} is not one of "
                                 f"{', '.join(MODEL_PREFIX + m for m in MODELS)}")
        if p[0] in devs or p[0] in diodes:
            raise CellAuditError(f"{path}: {subckt}: device {p[0]} defined twice")
        dev = Device(p[0], p[1], p[2], p[3], p[4], model, nm(kv["w"]), nm(kv["l"]))
        if dev.b != BODY_OF_ROW[dev.row]:
            raise CellAuditError(f"{path}: {subckt}: device {p[0]}: body {dev.b}, "
                                 f"expected {BODY_OF_ROW[dev.row]}")
        devs[p[0]] = dev
    if not found:
        raise CellAuditError(f"{path}: no .subckt {subckt}")
    return Schematic(subckt, Path(path), ports, devs, diodes)
