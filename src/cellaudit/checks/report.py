"""Shared report format of every audit check: JSON (schema in cellaudit/schemas), KLayout .lyrdb
marker database, and summary.json."""
from __future__ import annotations

import json
import os
from pathlib import Path

import klayout.rdb as krdb
import klayout.db as kdb

from .library import um

SCHEMA_PATH = Path(__file__).resolve().parents[1] / "schemas" / "audit_report.schema.json"


class Report:
    def __init__(self, check: str, inputs: dict, rules: dict, cells):
        self.check = check
        self.inputs = inputs
        self.rules = rules
        self.cells = {c: {"status": "pass", "findings": []} for c in cells}

    def add(self, cell: str, rule: str, severity: str, message: str, layer: str | None = None,
            bbox=None):
        """bbox: kdb.Box or (x0, y0, x1, y1) in nm, cell coordinates."""
        if bbox is None:
            box = None
        elif isinstance(bbox, kdb.Box):
            box = [um(bbox.left), um(bbox.bottom), um(bbox.right), um(bbox.top)]
        else:
            box = [um(v) for v in bbox]
        entry = self.cells.setdefault(cell, {"status": "pass", "findings": []})
        entry["findings"].append({"rule": rule, "severity": severity, "message": message,
                                  "layer": layer, "bbox": box})
        if severity == "error":
            entry["status"] = "fail"

    def counts(self) -> dict:
        errors = sum(1 for c in self.cells.values() for f in c["findings"] if f["severity"] == "error")
        warnings = sum(1 for c in self.cells.values() for f in c["findings"] if f["severity"] == "warning")
        failed = sum(1 for c in self.cells.values() if c["status"] == "fail")
        return {"cells": len(self.cells), "failed": failed, "errors": errors, "warnings": warnings}

    def to_dict(self) -> dict:
        c = self.counts()
        return {"check": self.check, "inputs": self.inputs, "rules": self.rules, "cells": self.cells,
                "summary": {"cells": c["cells"], "failed": c["failed"]}}

    def write_json(self, path: Path):
        # compact: json's C encoder (an indent makes it fall back to the pure-Python one, 10x slower)
        write_atomic_json(Path(path), self.to_dict(), compact=True)

    def write_lyrdb(self, path: Path, tops: dict | None = None, gds: str | None = None):
        """One category per rule, one RDB cell per layout cell, a box marker per finding.

        tops: GDS cell -> the top cell holding it. Each marker's RDB cell carries its layout name
        and, when it is not a top cell itself, an example instantiation in its top cell; the
        database's top cell is the GDS's only top cell, or (a library GDS, where every cell is a
        top cell) the marker's own cell when all markers are in one cell."""
        tops = tops or {}
        db = krdb.ReportDatabase(self.check)
        db.description = f"cellaudit {self.check}"
        if gds:
            db.original_file = str(gds)
        marked = [c for c, e in self.cells.items() if e["findings"]]
        top_names = sorted(set(tops.values()))
        if len(top_names) == 1:
            db.top_cell_name = top_names[0]
        elif len({tops.get(c, c) for c in marked}) == 1:
            db.top_cell_name = tops.get(marked[0], marked[0])
        cats, rcells = {}, {}
        for cname, entry in self.cells.items():
            for f in entry["findings"]:
                cat = cats.get(f["rule"])
                if cat is None:
                    cat = cats[f["rule"]] = db.create_category(f["rule"])
                rc = rcells.get(cname)
                if rc is None:
                    rc = rcells[cname] = db.create_cell(cname, "", cname)
                    top = tops.get(cname, cname)
                    if top != cname:
                        parent = rcells.get(top) or db.create_cell(top, "", top)
                        rcells[top] = parent
                        rc.add_reference(krdb.RdbReference(kdb.DCplxTrans(), parent.rdb_id()))
                item = db.create_item(rc.rdb_id(), cat.rdb_id())
                item.add_value(f"[{f['severity']}] {f['message']}")
                if f["bbox"]:
                    x0, y0, x1, y1 = f["bbox"]
                    item.add_value(kdb.DBox(x0, y0, x1, y1))
        path = Path(path)
        tmp = path.with_name(f".{path.name}.{os.getpid()}.tmp")
        try:
            db.save(str(tmp))
            os.replace(tmp, path)
        finally:
            if tmp.exists():
                tmp.unlink()


def validate(doc: dict) -> None:
    """Validate a check report against the committed JSON Schema (raises jsonschema.ValidationError)."""
    import jsonschema
    with open(SCHEMA_PATH) as fh:
        schema = json.load(fh)
    jsonschema.validate(doc, schema)


def write_atomic_json(path: Path, doc: dict, compact: bool = False):
    """Write to a temporary file beside `path`, then rename: a reader never sees half a file."""
    path = Path(path)
    tmp = path.with_name(f".{path.name}.{os.getpid()}.tmp")
    try:
        with open(tmp, "w") as fh:
            fh.write(json.dumps(doc, separators=(",", ":")) if compact else json.dumps(doc, indent=1))
            fh.write("\n")
        os.replace(tmp, path)
    finally:
        if tmp.exists():
            tmp.unlink()
