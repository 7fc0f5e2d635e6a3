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
    rc: str         # RC-extraction corner of the real-block sign-off (max, nom, min)
    ship: bool
    why: str | None = None          # unshipped: what keeps the corner out


@functools.lru_cache(maxsize=None)
def _data() -> dict:
    return _load(PATH)


def corners(shipped_only: bool = True) -> dict[str, Corner]:
    out = {}
    for name, c in (_data().get("corners") or {}).items():
        try:
            out[name] = Corner(name, str(c["model"]), float(c["temp"]), float(c["vdd"]),
                               str(c["rc"]), bool(c.get("ship", False)), c.get("why"))
        except (KeyError, TypeError, ValueError):
            raise CellAuditError(f"{PATH}: corner {name}: needs model, temp, vdd and rc") from None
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


def dscrl_levels() -> str:
    """The whole dscrl: section as one text (part of the DSCRL cache and input keys: a comment
    or another corner's entry in this file changes no key)."""
    return repr(sorted((_data().get("dscrl") or {}).items()))


@dataclass(frozen=True)
class DscrlPoint:
    """One operating point of a DSCRL bench: the corner's models and temperature, the power-clock
    levels, the part length T and the clock system."""
    corner: str     # corner name of this file
    model: str
    temp: float     # C
    vdh: float      # V, PCH high level
    vdl: float      # V, PCL high level
    vpwr: float     # V, VPWR = VPB of the DSCRL cell
    t: float        # s, part length
    system: str     # clock system of char/clocks.py

    def label(self) -> str:
        return (f"{self.corner} {self.system} T={self.t * 1e9:g}ns VDH={self.vdh:g} VDL={self.vdl:g} "
                f"VPWR={self.vpwr:g}")


def corner_of(name: str | None) -> Corner:
    """A corner by name, or by model section (tt, ss, ff: the corner `by_model` names for it)."""
    if name is None:
        return typical()
    all_ = corners(shipped_only=False)
    if name in all_:
        return all_[name]
    by_model = _data().get("by_model") or {}
    if name not in by_model:
        raise CellAuditError(f"{PATH}: '{name}' is neither a corner nor a model of by_model "
                             f"(corners: {', '.join(all_)}; models: {', '.join(by_model) or 'none'})")
    if by_model[name] not in all_ or all_[by_model[name]].model != name:
        raise CellAuditError(f"{PATH}: by_model: {name}: '{by_model[name]}' is not a corner of model {name}")
    return all_[by_model[name]]


def dscrl_point(corner: str | None = None, t: float | None = None, vdl: float | None = None,
                system: str | None = None, vdh: float | None = None) -> DscrlPoint:
    """The DSCRL operating point at `corner` (name or model section; default the typical one);
    T defaults to dscrl.t_char, VDL/VDH to this file's levels. Arguments override one value each
    (a VDL sweep, another T, the 6-phase clock)."""
    c = corner_of(corner)
    try:
        op = DscrlPoint(c.name, c.model, c.temp,
                        float(vdh if vdh is not None else dscrl("vdh")),
                        float(vdl if vdl is not None else dscrl("vdl")),
                        float(dscrl("vpwr")),
                        float(t if t is not None else dscrl("t_char")),
                        str(system or dscrl("clock_system")))
    except (TypeError, ValueError):
        raise CellAuditError(f"{PATH}: dscrl: vdh, vdl, vpwr, t_char must be numbers") from None
    if op.vdh > op.vpwr + 1e-9:
        raise CellAuditError(f"{PATH}: dscrl: VDH {op.vdh:g} V above the DSCRL VPWR = VPB "
                             f"{op.vpwr:g} V forward-biases the P1/P2 sources over the n-well")
    return op


def dscrl_t_values() -> list[float]:
    return [float(x) for x in dscrl("t_values")]
