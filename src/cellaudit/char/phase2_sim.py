"""Phase-2 benches on RC-extracted DSCRL cells: energy per cycle over CL under a
clock system and part length T, through the one DSCRL bench (dscrl_bench.characterise: one
ngspice run per cell, a `.control` loop over CL, inputs under the 'alternate' policy), at the
operating point of tech/sky130/operating_points.yaml with the system and T of the run. Energy
and swing only: at the shortest T and heaviest loads the outputs miss the 80 % point of a
transition measure (the same transient as the sweep's and the Liberty's).
"""
from __future__ import annotations

import time
from dataclasses import dataclass
from pathlib import Path
from typing import Sequence

from .. import oppoints
from . import dscrl_bench as b


@dataclass
class EPoint:
    cell: str
    system: str
    t: float          # part length T (s)
    cl_pf: float
    e_pch: float      # J per cycle, net (recovered charge counts negative)
    e_pcl: float

    @property
    def e_tot(self) -> float:
        return self.e_pch + self.e_pcl


def energy_sweep(specs: Sequence[b.GateSpec], work_dir: Path, system: str, t: float,
                 cls_pf: Sequence[float], name: str, corner: str | None = None,
                 timeout: float = 1800) -> tuple[list[EPoint], float]:
    """E_PCH/E_PCL of every cell at every CL (one bench deck per cell); (points, wall seconds)."""
    op = oppoints.dscrl_point(corner, t=t, system=system)
    pts, t0 = [], time.monotonic()
    for i, spec in enumerate(specs):
        name_i = name if len(specs) == 1 else f"{name}_{i}"
        for p in b.characterise(spec, work_dir, op, cls_pf, name=name_i, timeout=timeout,
                                measures=("energy", "swing")):
            pts.append(EPoint(spec.cell, system, t, p.cl_pf, p.e_pch, p.e_pcl))
    return pts, time.monotonic() - t0
