"""cells/<name>/placement.yaml: the placement the width-ranked search chose for a cell, kept as
data so that `cellaudit build` draws the cell from it with one placement and one router run.

`cellaudit place` (make placements) runs the search and writes the file; `cellaudit place
--check` runs it again and reports a cell whose committed placement is not the one it finds.

    sites: 6                 # cell width in sites (wider than the columns need: spare sites)
    router_profile: 0        # index into layout.route.PROFILES
    escape_margin: 2         # DSCRL pins: met2 escape tracks clear of the power-clock bars
    open_gaps: [3]           # columns before which one site of routing space is opened
    attempts: 5              # placement x router-profile attempts the search made, this one the last
    columns:                 # left to right: each column's devices and the diffusion net on
      - {pmos: MP, pmos_left: VPWR, nmos: MN, nmos_left: OUT}    # each device's left side

A column holds one PMOS, one NMOS, or both; every device of the schematic stands in exactly one.
"""
from __future__ import annotations

from pathlib import Path

import yaml

from ..errors import CellAuditError
from .netlist import Device
from .place import Placement, Unit, positions
from .prims import Rules

FILE = "placement.yaml"
KEYS = ("sites", "router_profile", "escape_margin", "open_gaps", "attempts", "columns")
ROW_KEYS = {"n": "nmos", "p": "pmos"}
HEAD = ("# The placement the width-ranked search found for this cell (layout/placement_file.py):\n"
        "# written by `make placements`, drawn as is by `make cells`. Do not edit by hand.\n")


def read(path: Path | str) -> dict:
    """The checked contents of a placement.yaml (names and numbers only; the devices are matched
    to the schematic by `placement`)."""
    path = Path(path)

    def bad(msg):
        return CellAuditError(f"{path}: {msg}")
    try:
        raw = yaml.safe_load(path.read_text())
    except FileNotFoundError:
        raise bad("missing") from None
    except yaml.YAMLError as exc:
        raise bad(f"not valid YAML ({exc.__class__.__name__})") from None
    if not isinstance(raw, dict):
        raise bad("expected a mapping")
    if set(raw) != set(KEYS):
        raise bad(f"keys must be {list(KEYS)} (missing {sorted(set(KEYS) - set(raw))}, "
                  f"unknown {sorted(set(raw) - set(KEYS))})")
    for k in ("sites", "router_profile", "escape_margin", "attempts"):
        if not isinstance(raw[k], int) or isinstance(raw[k], bool) or raw[k] < 0:
            raise bad(f"{k} must be a whole number >= 0, got {raw[k]!r}")
    if raw["escape_margin"] not in (1, 2):
        raise bad(f"escape_margin must be 1 or 2, got {raw['escape_margin']}")
    from .route import PROFILES
    if raw["router_profile"] >= len(PROFILES):
        raise bad(f"router_profile {raw['router_profile']}: the router has {len(PROFILES)} profiles (0..{len(PROFILES) - 1})")
    cols = raw["columns"]
    if not isinstance(cols, list) or not cols:
        raise bad("columns must be a non-empty list")
    seen = set()
    for k, c in enumerate(cols):
        allowed = {f"{r}{s}" for r in ROW_KEYS.values() for s in ("", "_left")}
        if not isinstance(c, dict) or not c or set(c) - allowed:
            raise bad(f"column {k}: a mapping of {sorted(allowed)}, got {c!r}")
        for row in ROW_KEYS.values():
            if (row in c) != (f"{row}_left" in c):
                raise bad(f"column {k}: {row} and {row}_left go together")
            if row in c:
                if not isinstance(c[row], str) or not isinstance(c[f"{row}_left"], str):
                    raise bad(f"column {k}: {row} and {row}_left must be names")
                if c[row] in seen:
                    raise bad(f"column {k}: device {c[row]} stands in two columns")
                seen.add(c[row])
    gaps = raw["open_gaps"]
    if (not isinstance(gaps, list) or any(not isinstance(g, int) or isinstance(g, bool) for g in gaps)
            or gaps != sorted(set(gaps)) or any(not 0 < g < len(cols) for g in gaps)):
        raise bad(f"open_gaps must list column indices 1..{len(cols) - 1} in rising order, got {gaps!r}")
    return raw


def placement(r: Rules, doc: dict, devices: dict[str, Device], where: str) -> Placement:
    """The Placement of a read placement.yaml on the schematic's devices: every device in one
    column of its own row, each left net one of its diffusion terminals, and the columns within
    the stated sites."""
    units, lefts = [], []
    for k, c in enumerate(doc["columns"]):
        devs, left = {}, {}
        for row, key in ROW_KEYS.items():
            if key not in c:
                devs[row], left[row] = None, None
                continue
            d = devices.get(c[key])
            if d is None:
                raise CellAuditError(f"{where}: column {k}: {key} {c[key]} is not a device of the schematic")
            if d.row != row:
                raise CellAuditError(f"{where}: column {k}: {c[key]} is not a {key} device")
            if c[f"{key}_left"] not in (d.d, d.s):
                raise CellAuditError(f"{where}: column {k}: {key}_left {c[f'{key}_left']} is not a "
                                     f"diffusion net of {d.name} ({d.d}, {d.s})")
            devs[row], left[row] = d, c[f"{key}_left"]
        units.append(Unit(devs["n"], devs["p"]))
        lefts.append(left)
    missing = sorted(set(devices) - {d.name for u in units for d in (u.n, u.p) if d})
    if missing:
        raise CellAuditError(f"{where}: devices {missing} of the schematic stand in no column")
    p = positions(r, units, lefts, {g: r.site for g in doc["open_gaps"]})
    if p.sites > doc["sites"]:
        raise CellAuditError(f"{where}: the columns need {p.sites} sites, sites says {doc['sites']}")
    return p


def dump(p: Placement, sites: int, profile: int, margin: int, attempts: int, site_nm: int) -> str:
    """The placement.yaml text of a placement the search chose."""
    if any(v != site_nm for v in p.extra.values()):
        raise CellAuditError(f"open gaps of other than one site ({p.extra}) cannot be written")
    cols = []
    for u, left in zip(p.units, p.lefts):
        c = {}
        for row in ("p", "n"):
            d = u.dev(row)
            if d is not None:
                c[ROW_KEYS[row]] = d.name
                c[f"{ROW_KEYS[row]}_left"] = left[row]
        cols.append(c)
    doc = {"sites": sites, "router_profile": profile, "escape_margin": margin,
           "open_gaps": sorted(p.extra), "attempts": attempts}
    body = yaml.safe_dump(doc, sort_keys=False, default_flow_style=None)
    body += "columns:\n" + "".join(f"  - {yaml.safe_dump(c, sort_keys=False, default_flow_style=True).strip()}\n"
                                   for c in cols)
    return HEAD + body


def same(a: dict, b: dict) -> list[str]:
    """The keys in which two read placement.yaml documents differ (attempts included)."""
    return [k for k in KEYS if a[k] != b[k]]

