"""The library: every cells/<name>/layout.yaml becomes `<lib>__<name>` with GDS, LEF and Verilog."""
from __future__ import annotations

import fnmatch
from dataclasses import dataclass
from pathlib import Path

import yaml

from .errors import CellAuditError
from .layout.canvas import Canvas
from .layout.stick import generate
from .tech import ROOT, Tech, load

CELLS_DIR = ROOT / "cells"
SUPPLY_PINS = ("VPWR", "VGND", "VPB", "VNB")


@dataclass
class CellSpec:
    name: str            # short name, e.g. inv_1
    folder: Path
    spec: dict

    @property
    def full_name(self) -> str:
        # layout.yaml `cell:` overrides the folder name (cells/dscrl_buf -> ..._dscrl_buf_1)
        return f"{load().template['library']}__{self.spec.get('cell', self.name)}"

    @property
    def schematic(self) -> Path:
        return self.folder / f"{self.name}.spice"

    @property
    def kind(self) -> str:
        """LEF CLASS refinement: tap, spacer (fill/decap) or core logic."""
        if self.name.startswith("tap"):
            return "WELLTAP"
        if self.name.startswith(("fill", "decap")):
            return "SPACER"
        return ""


def discover(pattern: str | None = None) -> list[CellSpec]:
    out = []
    for path in sorted(CELLS_DIR.glob("*/layout.yaml")):
        name = path.parent.name
        if pattern and not fnmatch.fnmatch(name, pattern):
            continue
        try:
            spec = yaml.safe_load(path.read_text()) or {}
        except yaml.YAMLError as exc:
            raise CellAuditError(f"{path}: not valid YAML ({exc.__class__.__name__})") from None
        out.append(CellSpec(name, path.parent, spec))
    return out


def draw(cell: CellSpec, tech: Tech | None = None) -> Canvas:
    tech = tech or load()
    cv = Canvas(tech, cell.full_name)
    try:
        return generate(cv, cell.spec)
    except CellAuditError:
        raise
    except (KeyError, TypeError, ValueError) as exc:
        raise CellAuditError(f"{cell.folder / 'layout.yaml'}: cell {cell.name} failed to generate "
                             f"({exc.__class__.__name__}: {exc})") from None


def pin_order(cell: CellSpec) -> list[str]:
    """Port order of the hand-written schematic's .subckt line."""
    try:
        text = cell.schematic.read_text()
    except FileNotFoundError:
        raise CellAuditError(f"{cell.schematic}: hand-written schematic missing") from None
    for line in text.splitlines():
        parts = line.split()
        if parts and parts[0].lower() == ".subckt" and parts[1] == cell.full_name:
            return parts[2:]
    raise CellAuditError(f"{cell.schematic}: no .subckt {cell.full_name}")
