"""LEF writer: SITE sc12t and one MACRO per cell, pins and OBS taken from the drawn shapes."""
from __future__ import annotations

from ..layout.canvas import Canvas
from ..tech import Tech
from . import antenna

LEF_LAYER = {"li1": "li1", "met1": "met1", "met2": "met2", "nwell": "nwell", "pwell": "pwell"}


def _f(v: float) -> str:
    return f"{v:.3f}"


def site_lef(tech: Tech) -> str:
    s = tech.template["site"]
    return (f"SITE {s['name']}\n  CLASS CORE ;\n  SYMMETRY {s['symmetry']} ;\n"
            f"  SIZE {_f(s['width'])} BY {_f(s['height'])} ;\nEND {s['name']}\n")


def macro_lef(cv: Canvas, kind: str, pin_order: list[str]) -> str:
    t = cv.tech
    w, h = cv.width, t.row_h
    cls = f"CORE {kind}" if kind else "CORE"
    out = [f"MACRO {cv.name}", f"  CLASS {cls} ;", f"  FOREIGN {cv.name} ;", "  ORIGIN 0.000 0.000 ;",
           f"  SIZE {_f(w)} BY {_f(h)} ;", "  SYMMETRY X Y ;", f"  SITE {t.template['site']['name']} ;"]
    edge = t.template["nwell"]["edge"]
    pin_rects: set[tuple] = set()
    for net in pin_order:
        if net == "VPB":
            layer, rects, use, direction = "nwell", [(0.0, edge, w, h)], "POWER", "INOUT"
        elif net == "VNB":
            layer, rects, use, direction = "pwell", [(0.0, 0.0, w, edge)], "GROUND", "INOUT"
        else:
            info = cv.pins.get(net)
            if info is None:
                continue
            layer, use, direction = info["layer"], info["use"], info["direction"]
            rects = [sh.box for sh in cv.net_shapes(net, layer)]
            if net in ("VPWR", "VGND"):  # the rail alone is the pin; straps under it are OBS
                rects = rects[:1]
            pin_rects.update((layer, r) for r in rects)
        out += [f"  PIN {net}", f"    DIRECTION {direction} ;", f"    USE {use} ;",
                *antenna.pin_lines(cv, net, direction), "    PORT", f"      LAYER {LEF_LAYER[layer]} ;"]
        out += [f"        RECT {' '.join(_f(v) for v in r)} ;" for r in rects]
        out += ["    END", f"  END {net}"]
    obs = [(sh.layer, sh.box) for sh in cv.shapes
           if sh.layer in ("li1", "met1", "met2") and (sh.layer, sh.box) not in pin_rects]
    if obs:
        out.append("  OBS")
        for layer in ("li1", "met1", "met2"):
            boxes = sorted({b for lay, b in obs if lay == layer})
            if boxes:
                out.append(f"    LAYER {layer} ;")
                out += [f"      RECT {' '.join(_f(v) for v in b)} ;" for b in boxes]
        out.append("  END")
    out.append(f"END {cv.name}")
    return "\n".join(out) + "\n"


def library_lef(tech: Tech, macros: list[str]) -> str:
    head = 'VERSION 5.7 ;\nBUSBITCHARS "[]" ;\nDIVIDERCHAR "/" ;\nUNITS\n  DATABASE MICRONS 1000 ;\nEND UNITS\n\n'
    return head + site_lef(tech) + "\n" + "\n".join(macros) + "\nEND LIBRARY\n"
