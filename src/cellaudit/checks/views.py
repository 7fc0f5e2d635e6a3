"""views: the same cells and pins in every view of the library.

The LEF is the reference. Against it: the GDS (every macro has its cell), every Liberty corner
(--lib), the Verilog models (--verilog) and the CDL netlists (--cdl), each given or not:

- views.cell: a LEF macro missing from a view, or a view's cell missing from the LEF;
- views.pins: the pin names differ (Liberty: pins that are not internal plus pg_pins; Verilog:
  module ports with USE_POWER_PINS defined; CDL: subcircuit ports);
- views.direction: a signal pin's direction differs (LEF DIRECTION against Liberty direction,
  Verilog port declaration, CDL *.PININFO); power pins are compared by type, not direction (the
  kits' Verilog declares them `input`, their LEF INOUT);
- views.use: LEF USE CLOCK against Liberty `clock : true`; a LEF POWER/GROUND pin that is a
  Liberty signal pin or the reverse; a pg_type of the wrong polarity (primary_power, nwell ... on
  a LEF GROUND pin);
- views.pg: related_bias_pin of a pg_pin, or related_power/ground_pin of a pin, naming no pg_pin
  of the cell (or a bias pin that is not an nwell/pwell pg_pin);
- views.area: Liberty area differs from the LEF SIZE (width x height) by more than AREA_TOL.

Cells are compared on their names only; the shapes are lef_vs_gds's and gds_pins's business."""
from __future__ import annotations

import fnmatch

from .library import um
from .report import Report

NAME = "views"
AREA_TOL = 1e-3            # um2: Liberty areas are written with 4+ decimals
POWER_TYPES = {"primary_power", "backup_power", "internal_power", "nwell", "deepnwell"}
GROUND_TYPES = {"primary_ground", "backup_ground", "internal_ground", "pwell", "deeppwell"}
BIAS_TYPES = {"nwell", "pwell", "deepnwell", "deeppwell"}
LEF_DIR = {"INPUT": "input", "OUTPUT": "output", "INOUT": "inout", "FEEDTHRU": "inout"}


def compact_liberty(lib) -> dict:
    """What views needs of a parsed Liberty (small enough to pass between processes)."""
    return {"name": lib.name, "path": lib.path,
            "cells": {n: {"area": c.area, "pins": c.pins, "pg_pins": c.pg_pins} for n, c in lib.cells.items()}}


def run(ctx, views_data: dict) -> Report:
    lib = ctx.lib
    macros = lib.macros
    pats = ctx.inputs.get("cell_patterns")

    def chosen(n):
        return not pats or any(fnmatch.fnmatchcase(n, p) for p in pats)

    libs = views_data.get("liberty", [])
    verilog = views_data.get("verilog")       # merged {module: ports} or None
    cdl = views_data.get("cdl")
    names = set(lib.selected)
    for lb in libs:
        names |= {n for n in lb["cells"] if chosen(n)}
    for view in (verilog, cdl):
        if view is not None:
            names |= {n for n in view if chosen(n) and _cell_like(n, macros)}
    rules = {"area_tol_um2": AREA_TOL, "views": ["lef", "gds"] + [lb["path"] for lb in libs]
             + (["verilog"] if verilog is not None else []) + (["cdl"] if cdl is not None else [])}
    rep = Report(NAME, ctx.inputs, rules, sorted(names))
    for n in sorted(names):
        m = macros.get(n)
        if m is None:
            where = [lb["name"] for lb in libs if n in lb["cells"]]
            where += (["Verilog"] if verilog and n in verilog else []) + (["CDL"] if cdl and n in cdl else [])
            rep.add(n, "views.cell", "error", f"in {', '.join(where)} but not a LEF macro")
            continue
        if n not in lib.gds_names:
            rep.add(n, "views.cell", "error", "LEF macro without a GDS cell")
        lef_pins = m["pins"]
        for lb in libs:
            c = lb["cells"].get(n)
            if c is None:
                rep.add(n, "views.cell", "error", f"LEF macro missing from Liberty {lb['name']}")
                continue
            _liberty(rep, n, m, c, lb["name"])
        for label, view in (("Verilog", verilog), ("CDL", cdl)):
            if view is None:
                continue
            ports = view.get(n)
            if ports is None:
                rep.add(n, "views.cell", "error", f"LEF macro missing from the {label}")
                continue
            _names(rep, n, set(lef_pins), set(ports), label)
            for p, d in ports.items():
                lp = lef_pins.get(p)
                if lp is None or not d or lp["use"] in ("POWER", "GROUND"):
                    continue
                want = LEF_DIR.get(lp["direction"], lp["direction"].lower())
                if d != want:
                    rep.add(n, "views.direction", "error", f"pin {p}: LEF {want}, {label} {d}")
    return rep


def _cell_like(n: str, macros: dict) -> bool:
    """A Verilog/CDL module that looks like a library cell (shares a macro's name prefix): the kits'
    model files also hold primitives (udp_*) and helper modules that are no cells."""
    prefix = n.split("__")[0] + "__" if "__" in n else None
    return bool(prefix) and any(k.startswith(prefix) for k in macros) and "udp_" not in n


def _names(rep, n, lef: set, other: set, label: str):
    missing, extra = sorted(lef - other), sorted(other - lef)
    if missing or extra:
        parts = ([f"missing {', '.join(missing)}"] if missing else []) + ([f"extra {', '.join(extra)}"] if extra else [])
        rep.add(n, "views.pins", "error", f"{label} pins differ from the LEF: {'; '.join(parts)}")


def _liberty(rep, n, m, c, lname):
    pins = {p: d for p, d in c["pins"].items() if d["direction"] != "internal"}
    pg = c["pg_pins"]
    lef = m["pins"]
    _names(rep, n, set(lef), set(pins) | set(pg), f"Liberty {lname}")
    for p, d in pins.items():
        lp = lef.get(p)
        if lp is None:
            continue
        if lp["use"] in ("POWER", "GROUND"):
            rep.add(n, "views.use", "error", f"pin {p}: LEF USE {lp['use']}, a signal pin in {lname}")
            continue
        want = LEF_DIR.get(lp["direction"], lp["direction"].lower())
        if d["direction"] != want:
            rep.add(n, "views.direction", "error", f"pin {p}: LEF {want}, {lname} {d['direction'] or 'none'}")
        if (lp["use"] == "CLOCK") != bool(d["clock"]):
            rep.add(n, "views.use", "error",
                    f"pin {p}: LEF USE {lp['use']}, {lname} clock : {'true' if d['clock'] else 'false'}")
        for attr in ("related_power_pin", "related_ground_pin"):
            if d.get(attr) and d[attr] not in pg:
                rep.add(n, "views.pg", "error", f"pin {p}: {attr} {d[attr]} is no pg_pin of the cell in {lname}")
    for p, d in pg.items():
        lp = lef.get(p)
        t = d["pg_type"]
        if lp is not None:
            if lp["use"] not in ("POWER", "GROUND"):
                rep.add(n, "views.use", "error", f"pg_pin {p} ({t}) in {lname} is LEF USE {lp['use']}")
            elif (lp["use"] == "POWER" and t in GROUND_TYPES) or (lp["use"] == "GROUND" and t in POWER_TYPES):
                rep.add(n, "views.use", "error", f"pg_pin {p}: pg_type {t} in {lname}, LEF USE {lp['use']}")
            elif t not in POWER_TYPES | GROUND_TYPES:
                rep.add(n, "views.pg", "error", f"pg_pin {p}: unknown pg_type '{t}' in {lname}")
        bias = d.get("related_bias_pin")
        if bias:
            if bias not in pg:
                rep.add(n, "views.pg", "error", f"pg_pin {p}: related_bias_pin {bias} is no pg_pin of the cell in {lname}")
            elif pg[bias]["pg_type"] not in BIAS_TYPES:
                rep.add(n, "views.pg", "error",
                        f"pg_pin {p}: related_bias_pin {bias} is a {pg[bias]['pg_type']} pg_pin, not a well in {lname}")
            elif bias not in lef:
                rep.add(n, "views.pg", "error", f"pg_pin {p}: related_bias_pin {bias} is no LEF pin")
    if c["area"] is None:
        rep.add(n, "views.area", "error", f"no area in {lname}")
    else:
        size = m["width"] * m["height"] / 1e6
        if abs(c["area"] - size) > AREA_TOL:
            rep.add(n, "views.area", "error",
                    f"Liberty area {c['area']:g} um2 in {lname}, LEF SIZE {um(m['width'])} x {um(m['height'])} "
                    f"= {size:g} um2")
