"""The library: every cells/<name>/cell.yaml (with its schematic <name>.spice) becomes
`<lib>__<cell>` with GDS, LEF and Verilog, all from the one generator (layout/generate.py).

cell.yaml format: the brief agreed with the cell designers (README.md, "Cell folders"):
cell, kind (static | dscrl | physical), schematic, order {nmos, pmos}, pins (direction or
{dir, hint}), supplies, function, sequential, physical {type, sites}, stage. Nothing is inferred
from names.

Port order (pin_order): declared once, by the library: the signal pins in cell.yaml `pins` order,
then the power ports of the cell's kind (tech/sky130/template.yaml `ports`), or the cell's own
`supplies` where it has fewer. Every view, extraction and LVS uses it.

stage: `library` (the default) ships the cell in every library view (LEF, Verilog, Liberty, CDL,
SPICE, the library GDS); `signoff` builds and signs the cell off (DRC, LVS, RC function) but keeps
it out of the views until it is characterised: a view set that disagrees is not placeable.
"""
from __future__ import annotations

import fnmatch
import hashlib
import json
import os
from dataclasses import dataclass
from pathlib import Path

import yaml

from .errors import CellAuditError
from .layout import placement_file
from .layout.canvas import Canvas
from .layout.generate import CellInput, generate
from .tech import ROOT, Tech, load

CELLS_DIR = ROOT / "cells"
SUPPLY_PINS = ("VPWR", "VGND", "VPB", "VNB")
KINDS = ("static", "dscrl", "physical")
PHYSICAL = {"tap": "WELLTAP", "fill": "SPACER", "decap": "SPACER", "tie": "", "diode": "ANTENNACELL"}
DIRS = {"input": "INPUT", "output": "OUTPUT", "inout": "INOUT"}
HINTS = ("left", "right", "top", "bottom")
KEYS = {"cell", "kind", "schematic", "order", "pins", "supplies", "function", "sequential", "physical",
        "search", "stage"}
STAGES = ("library", "signoff")


@dataclass
class CellSpec:
    name: str            # folder name, e.g. inv_1
    folder: Path
    spec: dict           # normalised cell.yaml: pins {name: INPUT|OUTPUT|INOUT}, logic = function

    @property
    def full_name(self) -> str:
        # cell.yaml `cell:` overrides the folder name (cells/dscrl_buf -> ..._dscrl_buf_1)
        return f"{load().template['library']}__{self.spec.get('cell', self.name)}"

    @property
    def schematic(self) -> Path:
        return self.folder / self.spec.get("schematic", f"{self.name}.spice")

    @property
    def shipped(self) -> bool:
        """In the library views (cell.yaml `stage: library`, the default)."""
        return self.spec.get("stage", "library") == "library"

    @property
    def cell_kind(self) -> str:
        """static | dscrl | physical (cell.yaml `kind`)."""
        return self.spec["kind"]

    @property
    def kind(self) -> str:
        """LEF CLASS refinement: WELLTAP (tap), SPACER (fill, decap), ANTENNACELL (diode) or ''."""
        if self.spec["kind"] != "physical":
            return ""
        return PHYSICAL[self.spec["physical"]["type"]]

    def devices(self):
        """The schematic's devices (layout.netlist.Device, sizes in nm)."""
        from .layout import netlist
        return list(netlist.read(self.schematic, self.full_name).devices.values())

    @property
    def placement_path(self) -> Path:
        return self.folder / placement_file.FILE

    def placement(self) -> dict | None:
        """The committed placement (placement.yaml, checked), or None where the cell has none."""
        return placement_file.read(self.placement_path) if self.placement_path.is_file() else None

    def generator_input(self, search: bool = False) -> CellInput:
        """What the generator needs; search=True leaves out the committed placement (`cellaudit
        place` searches again)."""
        s = self.spec
        clock = (s.get("sequential") or {}).get("clock")
        return CellInput(self.name, self.full_name, s["kind"], self.schematic,
                         {p: {"dir": d, "hint": s["hints"].get(p), "use": "CLOCK" if p == clock else "SIGNAL"}
                          for p, d in s["pins"].items()},
                         s.get("order") or {}, s.get("physical") or {}, s.get("search") or {},
                         None if search else self.placement(), str(self.placement_path))


def _normalise(path: Path, raw) -> dict:
    def bad(msg):
        return CellAuditError(f"{path}: {msg}")
    if not isinstance(raw, dict):
        raise bad("expected a mapping")
    unknown = set(raw) - KEYS
    if unknown:
        raise bad(f"unknown keys {sorted(unknown)} (allowed: {sorted(KEYS)})")
    kind = raw.get("kind")
    if kind not in KINDS:
        raise bad(f"kind must be one of {KINDS}, got {kind!r}")
    spec = {k: v for k, v in raw.items() if k not in ("pins", "function")}
    pins, hints = {}, {}
    for p, v in (raw.get("pins") or {}).items():
        d, h = (v.get("dir"), v.get("hint")) if isinstance(v, dict) else (v, None)
        if str(d).lower() not in DIRS:
            raise bad(f"pin {p}: direction must be one of {sorted(DIRS)}, got {d!r}")
        if h is not None and h not in HINTS:
            raise bad(f"pin {p}: hint must be one of {HINTS}, got {h!r}")
        pins[str(p)] = DIRS[str(d).lower()]
        hints[str(p)] = h
    spec["pins"], spec["hints"] = pins, hints
    func = raw.get("function") or {}
    if not isinstance(func, dict):
        raise bad("function must map outputs to expressions")
    spec["function"] = spec["logic"] = {str(k): str(v) for k, v in func.items()}
    order = raw.get("order") or {}
    if not isinstance(order, dict) or set(order) - {"nmos", "pmos"}:
        raise bad("order must be a mapping with nmos / pmos device lists")
    kind_ports = load().template["ports"][kind]
    supplies = raw.get("supplies", kind_ports)
    if (not isinstance(supplies, list) or not supplies
            or [p for p in kind_ports if p in supplies] != supplies):
        raise bad(f"supplies must list some of {kind_ports} in that order, got {supplies!r}")
    if set(supplies) & set(pins):
        raise bad(f"supplies {sorted(set(supplies) & set(pins))} are also signal pins")
    spec["supplies"] = list(supplies)
    if raw.get("stage", "library") not in STAGES:
        raise bad(f"stage must be one of {STAGES}, got {raw.get('stage')!r}")
    if raw.get("sequential") is not None:
        from .views.verilog import sequential
        sequential({**raw, "pins": raw.get("pins") or {}}, str(path))
    if kind == "physical":
        ph = raw.get("physical") or {}
        if ph.get("type") not in PHYSICAL:
            raise bad(f"physical.type must be one of {sorted(PHYSICAL)}")
    elif raw.get("physical"):
        raise bad("physical: only for kind physical")
    return spec


def shipped(cells: list[CellSpec]) -> list[CellSpec]:
    """The cells of the library views (stage library)."""
    return [c for c in cells if c.shipped]


def read_cell(folder: Path | str) -> CellSpec:
    """The cell of one folder <name>/cell.yaml (with its schematic beside it)."""
    path = Path(folder) / "cell.yaml"
    try:
        raw = yaml.safe_load(path.read_text()) or {}
    except FileNotFoundError:
        raise CellAuditError(f"{path}: cell.yaml missing") from None
    except yaml.YAMLError as exc:
        raise CellAuditError(f"{path}: not valid YAML ({exc.__class__.__name__})") from None
    return CellSpec(path.parent.name, path.parent, _normalise(path, raw))


def discover(pattern: str | None = None, cells_dir: Path | str | None = None) -> list[CellSpec]:
    """Every cell of `cells_dir` (default: the library's cells/), or those whose folder name
    matches `pattern` (fnmatch)."""
    out = []
    for path in sorted(Path(cells_dir or CELLS_DIR).glob("*/cell.yaml")):
        if pattern and not fnmatch.fnmatch(path.parent.name, pattern):
            continue
        out.append(read_cell(path.parent))
    return out


def draw(cell: CellSpec, tech: Tech | None = None) -> Canvas:
    """The cell's layout from the one generator, from its committed placement (placement.yaml).
    Results are kept in build/layout_cache/ keyed by the hash of everything they depend on
    (cell.yaml, schematic, placement.yaml, tech/sky130/*.yaml and the generator's source), so an
    unchanged cell is not drawn again."""
    tech = tech or load()
    key = _cache_key(cell, tech)
    path = CACHE_DIR / f"{cell.full_name}.{key}.json"
    if os.environ.get("CELLAUDIT_LAYOUT_CACHE", "1") != "0" and path.is_file():
        return _canvas_from(tech, cell.full_name, json.loads(path.read_text()))
    cv = generate_cell(cell, tech).canvas
    try:
        CACHE_DIR.mkdir(parents=True, exist_ok=True)
        for old in CACHE_DIR.glob(f"{cell.full_name}.*.json"):
            old.unlink()
        tmp = path.with_suffix(".tmp")
        tmp.write_text(json.dumps({"width": cv.width, "shapes": [[s.layer, s.box, s.net] for s in cv.shapes],
                                   "labels": cv.labels, "pins": cv.pins}))
        tmp.replace(path)
    except OSError:
        pass    # a read-only tree: no cache, same result
    return cv


def generate_cell(cell: CellSpec, tech: Tech, search: bool = False):
    """The generator's Result for a cell: from its committed placement, or (search=True) from the
    placement search; a fault the generator did not name becomes one line naming cell.yaml."""
    try:
        return generate(tech, cell.generator_input(search=search))
    except CellAuditError:
        raise
    except (KeyError, TypeError, ValueError) as exc:
        raise CellAuditError(f"{cell.folder / 'cell.yaml'}: cell {cell.name} failed to generate "
                             f"({exc.__class__.__name__}: {exc})") from None


CACHE_DIR = ROOT / "build" / "layout_cache"


def _cache_key(cell: CellSpec, tech: Tech) -> str:
    h = hashlib.sha256()
    h.update(json.dumps([tech.layers, tech.rules, tech.grid, tech.template], sort_keys=True).encode())
    files = [cell.folder / "cell.yaml", cell.schematic, cell.placement_path]
    files += sorted((Path(__file__).parent / "layout").glob("*.py"))
    for f in files:
        h.update(f.name.encode())
        try:
            h.update(f.read_bytes())
        except FileNotFoundError:
            h.update(b"-")
    return h.hexdigest()[:16]


def _canvas_from(tech: Tech, name: str, doc: dict) -> Canvas:
    from .layout.canvas import Shape
    cv = Canvas(tech, name, doc["width"])
    cv.shapes = [Shape(lay, tuple(b), n) for lay, b, n in doc["shapes"]]
    cv.labels = [tuple(lab) for lab in doc["labels"]]
    cv.pins = {net: dict(info, shapes=[(lay, tuple(b)) for lay, b in info["shapes"]])
               for net, info in doc["pins"].items()}
    return cv


def pin_order(cell: CellSpec) -> list[str]:
    """The cell's declared port order: signal pins in cell.yaml order, then its power ports."""
    return list(cell.spec["pins"]) + list(cell.spec["supplies"])
