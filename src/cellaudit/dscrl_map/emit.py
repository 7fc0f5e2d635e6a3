"""The mapper's outputs: the structural netlist (block.netlist.Netlist, our cells only) and the
JSON summary of the mapping.

Ports: every primary input and output bit as a rail pair `<bit>` / `<bit>_N` (bus bits
`<name>_<i>`), then PCH1 PCL1 PCH2 PCL2. Level k is clocked by `input_phase` when k is odd, by the
other phase when k is even; the primary inputs are level 0 and must be valid while the input
phase's PCH rises (as a stage of the other phase holds its outputs).
"""
from __future__ import annotations

import json
import os
from pathlib import Path

from ..block import lef as lefmod
from ..block.netlist import PCLK_NETS, Netlist, dscrl_inst, rail_pairs
from ..errors import CellAuditError
from . import cells
from .levels import PI, Mapped, counts

INTERNAL = "dscrl_n"


def phase_of(level: int, input_phase: int) -> int:
    return input_phase if level % 2 else 3 - input_phase


def rails(bit: str) -> tuple[str, str]:
    return bit, f"{bit}_N"


def netlist(m: Mapped, input_phase: int, macros: dict[str, lefmod.Macro]) -> Netlist:
    ports = [r for b in m.inputs + m.outputs for r in rails(b)]
    clash = [p for p in ports if p in PCLK_NETS or p.startswith(INTERNAL)]
    dup = {p for p in ports if ports.count(p) > 1}
    if clash or dup:
        raise CellAuditError(f"{m.top}: port bit names collide with the mapper's names: "
                             f"{', '.join(sorted(set(clash) | dup))}")
    nl = Netlist(m.top)
    nl.inputs += [r for b in m.inputs for r in rails(b)] + list(PCLK_NETS)
    nl.outputs += [r for b in m.outputs for r in rails(b)]

    def net(d) -> tuple[str, str]:
        if d[0] == PI:
            return rails(m.inputs[d[1]])
        i = m.insts[d[1]]
        if i.out:
            t, c = rails(i.out)
            return (c, t) if i.out_inv else (t, c)
        return f"{INTERNAL}{i.id}", f"{INTERNAL}{i.id}_N"

    for i in sorted(m.insts.values(), key=lambda x: (x.level, x.id)):
        v = i.variant
        mac = macros.get(v.cell)
        if mac is None:
            raise CellAuditError(f"{m.top}: cell {v.cell} not in the LEF")
        canon = cells.FUNCTIONS[i.function][0]
        pairs = []
        for p, _ in rail_pairs(mac.inputs):
            k = canon.index(next(c for c in canon if v.pins[c] == p))
            t, c = net(i.ins[k][0])
            pairs.append((c, t) if i.ins[k][1] else (t, c))
        name = f"l{i.level}_{i.function.lower()}_{i.id}"
        dscrl_inst(nl, name, mac, phase_of(i.level, input_phase), pairs, [net(("i", i.id))])
    return nl


def summary(m: Mapped, input_phase: int) -> dict:
    c = counts(m)
    return {
        "top": m.top,
        "latency_phases": m.levels,
        "inputs": {b: list(rails(b)) for b in m.inputs},
        "outputs": {b: list(rails(b)) for b in m.outputs},
        "input_phase": str(input_phase),
        "cells": {k.split("__", 1)[-1]: n for k, n in c.items()},
        "levels": m.levels,
        "buffers": sum(1 for i in m.insts.values() if i.function == "BUF"),
    }


def write_atomic(path: Path, text: str) -> Path:
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    tmp = path.with_name(f".{path.name}.tmp{os.getpid()}")
    tmp.write_text(text)
    os.replace(tmp, path)
    return path


def write(out: Path, nl: Netlist, info: dict) -> tuple[Path, Path]:
    text = nl.verilog().split("\n", 1)[1]
    v = write_atomic(Path(out) / f"{info['top']}_dscrl.v",
                     f"// {info['top']}: DSCRL netlist written by `cellaudit dscrl-map` (do not edit)\n" + text)
    j = write_atomic(Path(out) / f"{info['top']}_dscrl.json", json.dumps(info, indent=1) + "\n")
    return v, j
