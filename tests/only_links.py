"""Contacts that are the only link between two labelled pieces of one pin, from the layout alone.

Magic's netlist writer joins two unconnected pieces that carry the same label by name, so a cell
whose pin X is labelled on its li1 and on its met1 strap still passes LVS when the one mcon
between them is gone. The sign-off extraction runs `extract unique` so such pieces stay apart
(`X`, `X_uq0`); the tests in test_split_pins.py remove each contact found here and check that
sign-off names the pin.

How (KLayout only, no Magic):
- per conductor the merged polygons: diff (diff + tap, less poly: the channel under a gate
  separates source and drain), poly, li1, met1..met5; drawing, pin and label purposes together
  (Magic reads all three as the material); merged with minimum coherence (polygons touching at a
  corner only stay apart, as Magic's connectivity has it);
- a graph: those polygons are the vertices, each contact shape (licon1, mcon, via, via2..via4)
  joins every polygon below and above it that it overlaps (by area);
- every label (text on a conductor's label or pin purpose) is attached to the polygon it lies on;
- a contact is reported when removing it (alone) separates two polygons carrying the same label
  text that are connected with it: a bridge; parallel contacts between the same two polygons
  are not bridges.
Wells carry labels (VPB, VNB) but no contact shape reaches them; they are not in the graph.

`python tests/only_links.py [gds_dir]` prints the records of build/gds (one cell per file, top
cell = file stem) and the count per contact layer.
"""
from __future__ import annotations

import sys
from collections import Counter, defaultdict
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from cellaudit.errors import CellAuditError
from cellaudit.formats.gds import read_cell
from cellaudit.tech import ROOT, load

GDS_DIR = ROOT / "build" / "gds"
LIBRARY = load().template["library"]

# contact -> (conductors below, conductors above)
CONTACTS = {
    "licon1": (("diff", "poly"), ("li1",)),
    "mcon": (("li1",), ("met1",)),
    "via": (("met1",), ("met2",)),
    "via2": (("met2",), ("met3",)),
    "via3": (("met3",), ("met4",)),
    "via4": (("met4",), ("met5",)),
}
METALS = ("li1", "met1", "met2", "met3", "met4", "met5")


@dataclass(frozen=True)
class OnlyLink:
    cell: str
    layer: str                          # contact layer name (layers.yaml), e.g. "mcon"
    bbox: tuple[int, int, int, int]     # left, bottom, right, top in dbu
    label: str                          # the label text whose pieces it alone joins


def _layer_numbers() -> dict[str, list[tuple[int, int]]]:
    """Conductor / contact name -> the GDS (layer, datatype) pairs that make its material."""
    tech = load()
    out = {name: [tech.layer(name)] for name in CONTACTS}
    out["diff"] = [tech.layer("diff"), tech.layer("tap")]
    out["poly"] = [tech.layer("poly")]
    for m in METALS:
        out[m] = [tech.layer(m)] + [tuple(tech.layers[p][m]) for p in ("label", "pin")
                                   if m in tech.layers[p]]
    return out


def _label_layers() -> dict[tuple[int, int], str]:
    """(layer, datatype) of a label or pin purpose -> the conductor it labels."""
    tech = load()
    return {tuple(tech.layers[p][m]): m for p in ("label", "pin") for m in METALS if m in tech.layers[p]}


def _region(layout: db.Layout, cell: db.Cell, pairs) -> db.Region:
    reg = db.Region()
    for lay, dt in pairs:
        idx = layout.find_layer(lay, dt)
        if idx is not None:
            reg.insert(db.Region(cell.begin_shapes_rec(idx)))
    return reg


def _merged(reg: db.Region) -> list[db.Polygon]:
    out = reg.dup()
    out.merge(True, 0)       # min_coherence: corner-touching polygons stay separate
    return list(out.each())


def _overlaps(a: db.Polygon, b: db.Polygon) -> bool:
    if not a.bbox().overlaps(b.bbox()):
        return False
    return (db.Region(a) & db.Region(b)).area() > 0


def _components(n: int, edges: list[list[int]]) -> list[int]:
    parent = list(range(n))

    def find(x):
        while parent[x] != x:
            parent[x] = parent[parent[x]]
            x = parent[x]
        return x
    for e in edges:
        for v in e[1:]:
            ra, rb = find(e[0]), find(v)
            if ra != rb:
                parent[ra] = rb
    return [find(x) for x in range(n)]


def only_links(gds: Path | str, top: str | None = None) -> list[OnlyLink]:
    """Every contact shape of `top` (default: the file stem) that alone joins two polygons
    carrying the same label text. Raises CellAuditError for a missing or unreadable file, a
    missing top cell, a cell with no label on any conductor, or a label on no conductor polygon
    (a layout this cannot see into must not pass as 'nothing found')."""
    gds = Path(gds)
    top = top or gds.stem
    layout, cell = read_cell(gds, top)
    nums = _layer_numbers()
    dbu = layout.dbu

    poly_reg = _region(layout, cell, nums["poly"])
    conductors = {"diff": _merged(_region(layout, cell, nums["diff"]) - poly_reg),
                  "poly": _merged(poly_reg)}
    for m in METALS:
        conductors[m] = _merged(_region(layout, cell, nums[m]))
    vertex = {}                     # (conductor, index) -> vertex number
    for name, polys in conductors.items():
        for i in range(len(polys)):
            vertex[(name, i)] = len(vertex)

    # contacts: (name, bbox, [vertices it joins]); identical shapes counted once
    contacts = []
    for name, (below, above) in CONTACTS.items():
        seen = set()
        for shape in _region(layout, cell, nums[name]).each():
            bb = shape.bbox()
            key = (bb.left, bb.bottom, bb.right, bb.top)
            if (key, shape.to_s()) in seen:
                continue
            seen.add((key, shape.to_s()))
            joined = [vertex[(c, i)] for c in below + above
                      for i, p in enumerate(conductors[c]) if _overlaps(shape, p)]
            contacts.append((name, key, joined))

    # labels -> vertices they lie on
    label_layers = _label_layers()
    labelled = defaultdict(set)     # text -> vertices
    for (lay, dt), cond in label_layers.items():
        idx = layout.find_layer(lay, dt)
        if idx is None:
            continue
        it = cell.begin_shapes_rec(idx)
        while not it.at_end():
            shape, trans = it.shape(), it.trans()
            it.next()
            if not shape.is_text():
                continue
            text = shape.text.transformed(trans)
            pt = db.Point(text.x, text.y)
            on = [vertex[(cond, i)] for i, p in enumerate(conductors[cond]) if p.inside(pt)]
            if not on:
                raise CellAuditError(f"{gds}: {top}: label {text.string} at ({text.x * dbu:g}, "
                                     f"{text.y * dbu:g}) on {cond} lies on no {cond} shape")
            labelled[text.string].update(on)
    if not labelled:
        raise CellAuditError(f"{gds}: {top}: no label on any conductor")

    edges = [j for _, _, j in contacts if len(j) >= 2]
    full = _components(len(vertex), edges)
    out = []
    for k, (name, bbox, joined) in enumerate(contacts):
        if len(joined) < 2:
            continue
        rest = [j for m, (_, _, j) in enumerate(contacts) if m != k and len(j) >= 2]
        cut = _components(len(vertex), rest)
        for text in sorted(labelled):
            vs = [v for v in labelled[text] if full[v] == full[joined[0]]]
            if len({cut[v] for v in vs}) > 1:
                out.append(OnlyLink(top, name, bbox, text))
    return out


def library_gds(gds_dir: Path | str = GDS_DIR) -> list[Path]:
    """The per-cell GDS files of `gds_dir` (<library>__<cell>.gds; not the library GDS)."""
    files = sorted(Path(gds_dir).glob(f"{LIBRARY}__*.gds"))
    if not files:
        raise CellAuditError(f"{gds_dir}: no {LIBRARY}__*.gds (run `make cells`)")
    return files


def rewrite(gds: Path | str, out: Path | str, link: OnlyLink | None = None) -> Path:
    """Write a copy of `gds` through KLayout's writer; with `link`, the one `link.layer` shape
    whose bbox is `link.bbox` left out (an undamaged control goes through the same writer)."""
    layout = db.Layout()
    layout.read(str(gds))
    if link is not None:
        cell = layout.cell(link.cell)
        if cell is None:
            raise CellAuditError(f"{gds}: no cell {link.cell}")
        lay, dt = load().layer(link.layer)
        idx = layout.find_layer(lay, dt)
        box = db.Box(*link.bbox)
        hits = [] if idx is None else [s for s in cell.shapes(idx).each() if s.bbox() == box]
        if len(hits) != 1:
            raise CellAuditError(f"{gds}: {link.cell}: {len(hits)} {link.layer} shapes with bbox "
                                 f"{link.bbox}, expected exactly one")
        cell.shapes(idx).erase(hits[0])
    out = Path(out)
    layout.write(str(out))
    return out


def without_contact(gds: Path | str, link: OnlyLink, out: Path | str) -> Path:
    """Write a copy of `gds` with the contact shape of `link` removed."""
    return rewrite(gds, out, link)


def main(argv: list[str]) -> int:
    gds_dir = Path(argv[0]) if argv else GDS_DIR
    links = [lk for f in library_gds(gds_dir) for lk in only_links(f)]
    for lk in links:
        print(f"{lk.cell}\t{lk.layer}\t{lk.bbox}\t{lk.label}")
    per_layer = Counter(lk.layer for lk in links)
    cells = {lk.cell for lk in links}
    print(f"{len(links)} contacts in {len(cells)} cells: "
          + ", ".join(f"{per_layer[layer]} {layer}" for layer in CONTACTS))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
