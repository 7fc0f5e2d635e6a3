"""The audited library: LEF read with OpenROAD's odb (through `openroad -python`), GDS read with
klayout.db. Everything is held in integer nanometres (KLayout dbu 0.001 um)."""
from __future__ import annotations

import fnmatch
import os
import re
from collections import Counter
from dataclasses import dataclass, field

import klayout.db as kdb
import numpy as np

from ..errors import CellAuditError
from ..tech import Tech
from .lefread import finish_odb, start_odb, stop_odb

POWER_USES = {"POWER", "GROUND"}
# Layers checked by geometry. Others in the LEF (met3..met5, pwell) are reported, not compared.
CONDUCTORS = ("li1", "met1", "met2")
# one step up the stack: layer -> (cut, upper layer); used to name unlabelled shapes
UPWARD = {"diff": ("licon1", "li1"), "tap": ("licon1", "li1"), "poly": ("licon1", "li1"),
          "li1": ("mcon", "met1"), "met1": ("via", "met2")}
DOWNWARD = {"met2": ("via", "met1"), "met1": ("mcon", "li1")}


def um(v_nm: int | float) -> float:
    return round(v_nm / 1000.0, 4)


@dataclass
class Pin:
    name: str
    use: str
    direction: str
    shapes: list  # [(layer, kdb.Box)]

    def region(self, layer: str) -> kdb.Region:
        r = kdb.Region()
        for lay, box in self.shapes:
            if lay == layer:
                r.insert(box)
        return r.merged()

    @property
    def is_power(self) -> bool:
        return self.use in POWER_USES


@dataclass
class Cell:
    name: str
    lef: str
    cls: str
    site: str | None
    width: int
    height: int
    origin: tuple
    pins: dict
    obs: list  # [(layer, kdb.Box)]
    _merged: dict = field(default_factory=dict)   # layer name -> merged kdb.Region (lazy)
    gds_raw: dict = field(default_factory=dict)   # layer name -> unmerged kdb.Region (vertices as drawn)
    labels: list = field(default_factory=list)    # (layer name, text, x, y, purpose): the cell's own texts
    gds_pins: dict = field(default_factory=dict)  # layer name -> kdb.Region of pin-purpose shapes (own)
    boundary: dict = field(default_factory=dict)  # 'prBoundary'/'areaid.standardc' -> kdb.Box or None

    def layer(self, name: str) -> kdb.Region:
        """Merged GDS drawing of a layer (empty Region if none)."""
        if name not in self._merged:
            raw = self.gds_raw.get(name)
            self._merged[name] = raw.merged() if raw is not None else kdb.Region()
        return self._merged[name]

    def has_layer(self, name: str) -> bool:
        return name in self.gds_raw

    def net_of(self, layer: str, poly: kdb.Polygon, _depth: int = 0, _dir: str = "up") -> str | None:
        """Net name of a merged GDS polygon: a label inside it on the same layer, else the net of
        what it connects to through a cut: first upwards (li1 strap -> mcon -> met1 rail), then
        downwards (met2 strap -> via -> met1 rail). Memoised per polygon (every strap of a cell
        reaches the same rail)."""
        memo = self._merged.setdefault(("net", layer, _dir), {})
        if poly in memo:
            return memo[poly]
        net = self._net_of(layer, poly, _depth, _dir)
        memo[poly] = net
        return net

    def _net_of(self, layer, poly, _depth, _dir):
        bb = poly.bbox()
        for text, x, y in self._labels_on(layer):
            if bb.left <= x <= bb.right and bb.bottom <= y <= bb.top and poly.inside(kdb.Point(x, y)):
                return text
        if _depth > 3:
            return None
        steps = [("up", UPWARD.get(layer))] if _dir == "up" else []
        steps.append(("down", DOWNWARD.get(layer)))
        for direction, step in steps:
            if step is None:
                continue
            cut, other = step
            pts, xy = self._centres(cut)
            if not pts:
                continue
            near = np.flatnonzero((xy[:, 0] >= bb.left) & (xy[:, 0] <= bb.right)
                                  & (xy[:, 1] >= bb.bottom) & (xy[:, 1] <= bb.top))
            for k in near:
                cpt = pts[k]
                if not poly.inside(cpt):
                    continue
                polys, boxes = self._polys(other)
                hit = np.flatnonzero((boxes[:, 0] <= cpt.x) & (boxes[:, 2] >= cpt.x)
                                     & (boxes[:, 1] <= cpt.y) & (boxes[:, 3] >= cpt.y)) if polys else []
                for j in hit:
                    opoly = polys[j]
                    if opoly.inside(cpt):
                        net = self.net_of(other, opoly, _depth + 1, direction)
                        if net:
                            return net
        return None

    def _labels_on(self, layer: str) -> list:
        """The cell's texts on a layer as (text, x, y), in their order in the GDS."""
        key = ("labels", layer)
        if key not in self._merged:
            self._merged[key] = [(text, x, y) for lay, text, x, y, _ in self.labels if lay == layer]
        return self._merged[key]

    def _polys(self, layer: str):
        """Merged polygons of a layer and their bounding boxes as an array [N, 4]."""
        key = ("polys", layer)
        if key not in self._merged:
            polys = list(self.layer(layer).each())
            boxes = np.array([(b.left, b.bottom, b.right, b.top) for b in (p.bbox() for p in polys)],
                             dtype=np.int64).reshape(-1, 4)
            self._merged[key] = (polys, boxes)
        return self._merged[key]

    def _centres(self, layer: str):
        """Centres of a cut layer's shapes as Points and as an array [N, 2]."""
        key = ("centres", layer)
        if key not in self._merged:
            pts = [p.bbox().center() for p in self.layer(layer).each()]
            self._merged[key] = (pts, np.array([(q.x, q.y) for q in pts], dtype=np.int64).reshape(-1, 2))
        return self._merged[key]


@dataclass
class Library:
    cells: dict
    site: str
    site_w: int
    site_h: int
    profile: dict
    lefs: list
    gds_path: str
    skipped: dict       # cell -> reason (other site)
    layers: dict        # tech LEF layers
    context: dict = field(default_factory=dict)  # all cells of the site (selected or not)
    macros: dict = field(default_factory=dict)   # every LEF macro as odb dumped it (views check)
    gds_names: set = field(default_factory=set)  # every cell name in the GDS
    gds_tops: dict = field(default_factory=dict) # GDS cell -> a top cell holding it (lyrdb context)
    selected: list = field(default_factory=list) # macro names selected by --cells (any site)
    vias: list = field(default_factory=list)     # tech LEF vias: {name, default, boxes [{layer, rect}]}


def _box(rect):
    return kdb.Box(*rect)


def _read_gds(gds_path: str) -> kdb.Layout:
    if not os.path.isfile(gds_path):
        raise CellAuditError(f"{gds_path}: GDS file not found")
    layout = kdb.Layout()
    try:
        layout.read(gds_path)
    except RuntimeError as exc:
        raise CellAuditError(f"{gds_path}: GDS could not be read: {str(exc).splitlines()[0]}") from None
    return layout


def _gds_cells(tech: Tech, layout: kdb.Layout, pats: list[str] | None) -> dict:
    """name -> (drawing regions, labels, boundary boxes) for every GDS cell matching the patterns."""
    scale = layout.dbu / 0.001
    trans = kdb.ICplxTrans(scale) if abs(scale - 1) > 1e-12 else None
    layer_idx = []
    for purpose, table in tech.layers.items():
        for name, (ln, dt) in table.items():
            li = layout.find_layer(ln, dt)
            if li is not None:
                layer_idx.append((purpose, name, li))
    out = {}
    for gcell in layout.each_cell():
        n = gcell.name
        if pats and not any(fnmatch.fnmatchcase(n, p) for p in pats):
            continue
        raw, pins, labels = {}, {}, []
        for purpose, lname, li in layer_idx:
            if purpose in ("drawing", "pin") and not gcell.bbox(li).empty():
                # drawing through the hierarchy (a child cell's shapes are physically there); pin
                # purpose from the cell's own shapes (a child's pin shapes mark the child's pins)
                reg = kdb.Region()
                if purpose == "drawing":
                    reg.insert(gcell.begin_shapes_rec(li))   # a copy: Region(iter) keeps referring to the layout
                else:
                    reg.insert(gcell.shapes(li))
                if trans:
                    reg.transform(trans)
                if not reg.is_empty():
                    (raw if purpose == "drawing" else pins)[lname] = reg
            # texts on any purpose of a layer (label, pin, drawing) name its nets; only the cell's
            # own texts: a child cell's labels name the child's nets, not this cell's pins
            for sh in gcell.shapes(li).each(kdb.Shapes.STexts):
                t = sh.text
                if trans:
                    t = t.transformed(trans)
                labels.append((lname, t.string, t.x, t.y, purpose))
        bnd = {b: (raw[b].bbox() if b in raw else None) for b in ("prBoundary", "areaid.standardc")}
        out[n] = (raw, pins, labels, bnd)
    return out


def gds_tops(layout: kdb.Layout) -> dict:
    """cell name -> the name of a top cell holding it (itself when it is a top cell)."""
    tops = {}
    for top in layout.each_top_cell():
        tname = layout.cell(top).name
        tops[tname] = tname
        for ci in _descendants(layout, top):
            tops.setdefault(layout.cell(ci).name, tname)
    return tops


def _descendants(layout, ci):
    seen, todo = set(), [ci]
    while todo:
        c = todo.pop()
        for ch in layout.cell(c).each_child_cell():
            if ch not in seen:
                seen.add(ch)
                todo.append(ch)
    return seen


def load(tech: Tech, lefs: list[str], gds_path: str, site: str | None = None,
         cells: str | None = None, started=None) -> Library:
    """The library; `started`: the odb reader already started by lefread.start_odb (else started
    here). The GDS is read while odb reads the LEF."""
    pats = [p for p in re.split(r"[,\s]+", cells) if p] if cells else None
    started = start_odb(lefs) if started is None else started
    try:
        layout = _read_gds(gds_path)
        gcells = _gds_cells(tech, layout, None)   # while odb reads the LEF (all: tap cells are context)
        tops = gds_tops(layout)
    except BaseException:
        stop_odb(started)
        raise
    doc = finish_odb(lefs, started)
    macros = doc["macros"]
    if not macros:
        raise CellAuditError(f"{lefs[-1]}: no MACRO in the LEF files")
    for need in CONDUCTORS:
        if need not in doc["layers"]:
            raise CellAuditError(f"{lefs[0]}: missing layer '{need}' in the tech LEF")
    if site is None:
        counts = Counter(m["site"] for m in macros.values() if m["site"])
        if not counts:
            raise CellAuditError(f"{lefs[-1]}: no macro names a SITE (give --site)")
        site = counts.most_common(1)[0][0]
    if site not in doc["sites"]:
        raise CellAuditError(f"{lefs[-1]}: unknown site '{site}' (LEF defines: {', '.join(sorted(doc['sites'])) or 'none'})")
    for name, m in macros.items():
        if m["site"] and m["site"] not in doc["sites"]:
            raise CellAuditError(f"{m['lef']}: cell {name}: unknown site '{m['site']}'")
    profile = tech.audit_profile(site)
    sw, sh = doc["sites"][site]["width"], doc["sites"][site]["height"]

    selected = sorted(macros)
    if pats:
        selected = [n for n in selected if any(fnmatch.fnmatchcase(n, p) for p in pats)]
        if not selected:
            raise CellAuditError(f"{lefs[-1]}: no LEF macro matches --cells '{cells}'")
    skipped = {}
    keep = []
    for n in selected:
        s = macros[n]["site"]
        if s != site:
            skipped[n] = f"site {s} (auditing site {site})"
        else:
            keep.append(n)
    if not keep:
        raise CellAuditError(f"{lefs[-1]}: no selected macro is on site '{site}'")

    def build(n):
        m = macros[n]
        if n not in gcells:
            raise CellAuditError(f"{gds_path}: cell {n} (LEF macro in {m['lef']}) is not in the GDS")
        raw, gpins, labels, bnd = gcells[n]
        pins = {}
        for pname, p in m["pins"].items():
            pins[pname] = Pin(pname, p["use"], p["direction"],
                              [(s["layer"], _box(s["rect"])) for s in p["shapes"] if s["layer"]])
        return Cell(name=n, lef=m["lef"], cls=m["class"], site=m["site"], width=m["width"],
                    height=m["height"], origin=tuple(m["origin"]), pins=pins,
                    obs=[(s["layer"], _box(s["rect"])) for s in m["obs"] if s["layer"]],
                    gds_raw=raw, labels=labels, boundary=bnd, gds_pins=gpins)

    out = {n: build(n) for n in keep}
    # every macro of the site, selected or not, for library-wide context (the tap cells)
    context = dict(out)
    for n, m in macros.items():
        if n not in context and m["site"] == site and n in gcells:
            context[n] = build(n)
    return Library(cells=out, site=site, site_w=sw, site_h=sh, profile=profile, lefs=lefs,
                   gds_path=gds_path, skipped=skipped, layers=doc["layers"], context=context,
                   macros=macros, gds_names=set(gcells), gds_tops=tops, selected=selected,
                   vias=doc.get("vias", []))
