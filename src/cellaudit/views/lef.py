"""LEF writer: SITE sc12t and one MACRO per cell; pin geometry is the cell's pin view (the same
shapes the GDS carries on the pin purpose), OBS every other li1/met1/met2 shape and every mcon
and via cut."""
from __future__ import annotations

from ..layout.canvas import Canvas
from ..tech import Tech
from . import antenna

LEF_LAYER = {"li1": "li1", "met1": "met1", "met2": "met2", "nwell": "nwell", "pwell": "pwell"}
# the cell's own cuts are obstructions too: without them the router dropped an li1-met1 via whose
# mcon abutted a pin's own mcon (counter16 on sc12t: mcon.2, ct.1_b, ct.2 in the merged GDS)
OBS_LAYERS = ("li1", "mcon", "met1", "via", "met2")


def _f(v: float) -> str:
    return f"{v:.3f}"


def site_lef(tech: Tech) -> str:
    s = tech.template["site"]
    return (f"SITE {s['name']}\n  CLASS CORE ;\n  SYMMETRY {s['symmetry']} ;\n"
            f"  SIZE {_f(s['width'])} BY {_f(s['height'])} ;\nEND {s['name']}\n")


def pin_geometry(cv: Canvas, pin_order: list[str]) -> list[str]:
    """PIN blocks of the ports in the declared order (library.pin_order), with the ANTENNA data
    of views/antenna.py."""
    out = []
    for net in pin_order:
        info = cv.pins.get(net)
        if info is None:
            continue
        out += [f"  PIN {net}", f"    DIRECTION {info['direction']} ;", f"    USE {info['use']} ;",
                *antenna.pin_lines(cv, net, info["direction"]), "    PORT"]
        layers: dict = {}
        for layer, box in info["shapes"]:
            layers.setdefault(layer, []).append(box)
        for layer, boxes in layers.items():
            out.append(f"      LAYER {LEF_LAYER[layer]} ;")
            out += [f"        RECT {' '.join(_f(v) for v in b)} ;" for b in boxes]
        out += ["    END", f"  END {net}"]
    return out


def macro_lef(cv: Canvas, kind: str, pin_order: list[str]) -> str:
    t = cv.tech
    w, h = cv.width, t.row_h
    cls = f"CORE {kind}" if kind else "CORE"
    out = [f"MACRO {cv.name}", f"  CLASS {cls} ;", f"  FOREIGN {cv.name} ;", "  ORIGIN 0.000 0.000 ;",
           f"  SIZE {_f(w)} BY {_f(h)} ;", "  SYMMETRY X Y ;", f"  SITE {t.template['site']['name']} ;"]
    out += pin_geometry(cv, pin_order)
    pin_rects = {(layer, box) for info in cv.pins.values() for layer, box in info["shapes"]}
    obs = {(sh.layer, sh.box) for sh in cv.shapes if sh.layer in OBS_LAYERS} - pin_rects
    if obs:
        out.append("  OBS")
        for layer in OBS_LAYERS:
            boxes = sorted(b for lay, b in obs if lay == layer)
            if boxes:
                out.append(f"    LAYER {layer} ;")
                out += [f"      RECT {' '.join(_f(v) for v in b)} ;" for b in boxes]
        out.append("  END")
    out.append(f"END {cv.name}")
    return "\n".join(out) + "\n"


def library_lef(tech: Tech, macros: list[str]) -> str:
    head = 'VERSION 5.7 ;\nBUSBITCHARS "[]" ;\nDIVIDERCHAR "/" ;\nUNITS\n  DATABASE MICRONS 1000 ;\nEND UNITS\n\n'
    return head + site_lef(tech) + "\n" + "\n".join(macros) + "\nEND LIBRARY\n"
