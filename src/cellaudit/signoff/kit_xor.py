"""Proof that no cell of ours is a kit cell: a KLayout XOR of diff, poly, li1 and met1 between
every cell of ours and every sky130_fd_sc_hd cell of the same width (cells aligned at their
boundary origin). Equal means an empty XOR on all four layers; we report the smallest XOR area
found, per cell."""
from __future__ import annotations

import json
from pathlib import Path

import klayout.db as kdb

from ..errors import CellAuditError
from ..tech import load
from ..tools.common import pdk_file

HD_GDS = "sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds"
HD_LEF = "sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef"
LAYERS = ("diff", "poly", "li1", "met1")


def _regions(layout: kdb.Layout, cell: kdb.Cell, tech) -> dict[str, kdb.Region]:
    out = {}
    for name in LAYERS:
        idx = layout.find_layer(*tech.layer(name))
        out[name] = (kdb.Region(cell.begin_shapes_rec(idx)).merged() if idx is not None
                     else kdb.Region())
    return out


def _read(path: Path) -> kdb.Layout:
    ly = kdb.Layout()
    try:
        ly.read(str(path))
    except RuntimeError as exc:
        raise CellAuditError(f"{path}: GDS not readable ({str(exc).splitlines()[0]})") from None
    return ly


def compare(our_gds: Path, out_json: Path | None = None) -> dict:
    from ..area import lef_sizes
    tech = load()
    ours = _read(our_gds)
    hd = _read(pdk_file(HD_GDS, "-", "klayout"))
    hd_w = {name: w for name, (w, _) in lef_sizes(pdk_file(HD_LEF, "-", "klayout")).items()}
    dbu = ours.dbu
    result = {}
    for cell in ours.each_cell():
        if "__" not in cell.name or cell.name.startswith("sky130"):
            continue
        width = round(cell.dbbox_per_layer(ours.find_layer(*tech.layer("prBoundary"))).width(), 3)
        mine = _regions(ours, cell, tech)
        peers = [n for n, w in hd_w.items() if abs(w - width) < 1e-6 and hd.has_cell(n)]
        best = None
        for name in peers:
            theirs = _regions(hd, hd.cell(name), tech)
            area = sum((mine[l] ^ theirs[l]).area() for l in LAYERS) * dbu * dbu
            if best is None or area < best[1]:
                best = (name, area)
        result[cell.name] = {"width": width, "compared": len(peers),
                             "closest": best[0] if best else None,
                             "min_xor_area_um2": round(best[1], 4) if best else None,
                             "equal": bool(best and best[1] == 0)}
    doc = {"layers": list(LAYERS), "cells": result,
           "any_equal": any(r["equal"] for r in result.values())}
    if out_json:
        out_json.parent.mkdir(parents=True, exist_ok=True)
        out_json.write_text(json.dumps(doc, indent=2) + "\n")
    return doc
