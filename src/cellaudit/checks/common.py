"""What every check gets: the tech description, the library, and values converted to nm."""
from __future__ import annotations

import re
from dataclasses import dataclass

from ..tech import Tech
from .library import Library

PCLK_RE = re.compile(r"^PC[HL]\d*$")


@dataclass
class Ctx:
    tech: Tech
    lib: Library
    inputs: dict

    def nm(self, value_um: float) -> int:
        return int(round(float(value_um) * 1000))

    def rule_nm(self, rule_id: str) -> int:
        return self.nm(self.tech.rule(rule_id))

    @property
    def grid_nm(self) -> int:
        return self.nm(self.tech.grid)

    @property
    def prof(self) -> dict:
        return self.lib.profile


def tracks(offset_nm: int, pitch_nm: int, lo: int, hi: int) -> list[int]:
    """Track coordinates offset + k*pitch within [lo, hi]."""
    if pitch_nm <= 0:
        return []
    k0 = -((offset_nm - lo) // pitch_nm)
    out = []
    v = offset_nm + k0 * pitch_nm
    while v <= hi:
        if v >= lo:
            out.append(v)
        v += pitch_nm
    return out
