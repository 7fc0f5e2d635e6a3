"""Operating points (tech/sky130/operating_points.yaml): corners, supplies, temperatures and the
DSCRL power-clock levels, read from the one file that holds them."""
from __future__ import annotations

import functools
from dataclasses import dataclass

from .errors import CellAuditError
from .tech import TECH_DIR, _load

PATH = TECH_DIR / "operating_points.yaml"


@dataclass(frozen=True)
class Corner:
    name: str
    model: str      # section of the combined sky130 model library
    temp: float     # C
    vdd: float      # V
    ship: bool


@functools.lru_cache(maxsize=None)
def _data() -> dict:
    return _load(PATH)


def corners(shipped_only: bool = True) -> dict[str, Corner]:
    out = {}
    for name, c in (_data().get("corners") or {}).items():
        try:
            out[name] = Corner(name, str(c["model"]), float(c["temp"]), float(c["vdd"]),
                               bool(c.get("ship", False)))
        except (KeyError, TypeError, ValueError):
            raise CellAuditError(f"{PATH}: corner {name}: needs model, temp and vdd") from None
    if not out:
        raise CellAuditError(f"{PATH}: no corners")
    return {k: v for k, v in out.items() if v.ship or not shipped_only}


def corner(name: str) -> Corner:
    all_ = corners(shipped_only=False)
    if name not in all_:
        raise CellAuditError(f"{PATH}: unknown corner '{name}' (known: {', '.join(all_)})")
    return all_[name]


def typical() -> Corner:
    return corner(_data().get("typical", "tt_025C_1v80"))


def dscrl(key: str) -> float | str | list:
    d = _data().get("dscrl") or {}
    if key not in d:
        raise CellAuditError(f"{PATH}: dscrl.{key} missing")
    return d[key]
