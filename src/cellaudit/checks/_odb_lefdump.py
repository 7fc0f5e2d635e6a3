"""Run under `openroad -python`: read LEF files with OpenROAD's odb and print the library as JSON.

Usage: openroad -python -no_splash -exit _odb_lefdump.py OUT.json LEF [LEF ...]
All coordinates are written in nanometres (integers). Stand-alone: imports only odb/json/sys.
"""
import json
import sys

import odb  # provided by the openroad binary


def nm(v, dbu):
    return int(round(v * 1000 / dbu))


def shapes(boxes, dbu):
    out = []
    for b in boxes:
        layer = b.getTechLayer()
        if dbu == 1000:       # database units are nm already (the kits' and ours)
            rect = [b.xMin(), b.yMin(), b.xMax(), b.yMax()]
        else:
            rect = [nm(b.xMin(), dbu), nm(b.yMin(), dbu), nm(b.xMax(), dbu), nm(b.yMax(), dbu)]
        if layer is None:  # a VIA reference inside a pin/OBS
            via = b.getTechVia() or b.getBlockVia()
            out.append({"layer": None, "via": via.getName() if via else "?", "rect": rect})
        else:
            out.append({"layer": layer.getName(), "rect": rect})
    return out


def main():
    out_path, lefs = sys.argv[1], sys.argv[2:]
    db = odb.dbDatabase.create()
    libs = []
    for path in lefs:
        lib = odb.read_lef(db, path)
        if lib is None:
            print(f"LEFDUMP_ERROR {path}: odb could not read it", file=sys.stderr)
            sys.exit(3)
        libs.append((path, lib))
    tech = db.getTech()
    if tech is None:
        print(f"LEFDUMP_ERROR {lefs[0]}: no technology (read the tech LEF first)", file=sys.stderr)
        sys.exit(3)
    dbu = tech.getDbUnitsPerMicron()
    doc = {"lefs": lefs, "layers": {}, "sites": {}, "macros": {}}
    for layer in tech.getLayers():
        doc["layers"][layer.getName()] = {"type": layer.getType(), "direction": layer.getDirection(),
                                          "width": nm(layer.getWidth(), dbu)}
    # the tech's fixed vias (what a router drops on a pin): name, DEFAULT, boxes per layer
    doc["vias"] = []
    for via in tech.getVias():
        doc["vias"].append({"name": via.getName(), "default": bool(via.isDefault()),
                            "boxes": shapes(via.getBoxes(), dbu)})
    for path, lib in libs:
        for site in lib.getSites():
            doc["sites"][site.getName()] = {"width": nm(site.getWidth(), dbu), "height": nm(site.getHeight(), dbu),
                                            "lef": path}
        for m in lib.getMasters():
            site = m.getSite()
            pins = {}
            for t in m.getMTerms():
                geo = []
                for p in t.getMPins():
                    geo.extend(shapes(p.getGeometry(), dbu))
                pins[t.getName()] = {"use": t.getSigType(), "direction": t.getIoType(), "shapes": geo}
            ox, oy = m.getOrigin()
            doc["macros"][m.getName()] = {
                "lef": path, "class": m.getType(), "site": site.getName() if site else None,
                "width": nm(m.getWidth(), dbu), "height": nm(m.getHeight(), dbu),
                "origin": [nm(ox, dbu), nm(oy, dbu)],
                "pins": pins, "obs": shapes(m.getObstructions(), dbu)}
    with open(out_path, "w") as fh:
        fh.write(json.dumps(doc))     # dumps: json's C encoder (dump streams through the Python one)


main()
