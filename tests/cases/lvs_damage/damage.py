"""Deliberate test bugs: damaged copies of a cell's hand-written schematic (or of its extracted
netlist) for tests/test_lvs_damage.py. Nothing here is used by the product; each function returns
new text and leaves its input alone.

- scale_merged: one merged device (the fingers netgen's kit setup adds into one: the same model,
  gate, bulk, source/drain pair and L) with every finger's W, L or a diode's area times a factor;
- swap_ports: two ports exchanged in the cell's .subckt line (the devices keep their nets).
"""
from __future__ import annotations

import re
from dataclasses import dataclass

from cellaudit.tools import netgen


@dataclass
class Device:
    name: str
    model: str
    nets: tuple[str, ...]
    params: dict[str, str]

    @property
    def is_mos(self) -> bool:
        return "fet" in self.model

    def merge_key(self) -> tuple:
        """Devices with one key are parallel fingers of one merged device (MOS: d and s may
        swap, L must be equal; diodes: the same two terminals)."""
        if self.is_mos:
            d, g, s, b = self.nets
            return (self.model, g, b, frozenset((d, s)), self.params.get("l"))
        return (self.model, self.nets)


def devices(text: str, cell: str, path) -> list[Device]:
    """The X devices of `.subckt cell` in SPICE text (written to `path` to read it)."""
    path.write_text(text)
    out = []
    for line in netgen.subckt_body(path, cell)[1]:
        words = line.split()
        nets = [w for w in words[1:] if "=" not in w]
        params = dict(w.split("=", 1) for w in words[1:] if "=" in w)
        out.append(Device(words[0], nets[-1], tuple(nets[:-1]), {k.lower(): v for k, v in params.items()}))
    return out


def merged_groups(devs: list[Device]) -> list[list[Device]]:
    """Merge classes in order of first appearance."""
    groups: dict[tuple, list[Device]] = {}
    for d in devs:
        groups.setdefault(d.merge_key(), []).append(d)
    return list(groups.values())


def largest_group(devs: list[Device]) -> list[Device]:
    """The merged device with the most fingers (the first such in the schematic)."""
    groups = merged_groups(devs)
    return max(groups, key=len)          # max keeps the first of equal length


def scale_merged(text: str, group: list[Device], prop: str, factor: float) -> str:
    """`text` with `prop` (w, l or area) of every finger in `group` times `factor`."""
    names = {d.name for d in group}
    out, done = [], 0
    for line in text.splitlines():
        words = line.split()
        if words and words[0] in names:
            def scale(m: re.Match) -> str:
                return f"{m.group(1)}={float(m.group(2)) * factor:.6g}"
            new = re.sub(rf"\b({prop})=([0-9.eE+-]+)", scale, line, flags=re.I)
            done += new != line
            line = new
        out.append(line)
    if done != len(group):
        raise ValueError(f"scale_merged: {prop} changed on {done} of {len(group)} fingers")
    return "\n".join(out) + "\n"


def swap_ports(text: str, cell: str, a: str, b: str) -> str:
    """`text` with ports a and b exchanged in the `.subckt cell` line (a continued line is
    joined first)."""
    lines = re.sub(r"\n\+", " ", text).splitlines()
    for i, line in enumerate(lines):
        words = line.split()
        if len(words) > 2 and words[0].lower() == ".subckt" and words[1] == cell:
            ports = words[2:]
            ia, ib = ports.index(a), ports.index(b)
            ports[ia], ports[ib] = b, a
            lines[i] = " ".join(words[:2] + ports)
            return "\n".join(lines) + "\n"
    raise ValueError(f"swap_ports: no .subckt {cell}")
