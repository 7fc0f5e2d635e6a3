"""A tiny self-written library that follows the splitclock_sc12t template (site sc12t 0.46 x 4.08,
met1 rails 0.48 on the edges, n-well from 2.04 up overhanging by 0.19, li1 signal pins, PCH/PCL on
met2 bars inset by m2.2/2 with USE CLOCK), written as LEF text + GDS (gdstk), clean or with one
named damage. Geometry here is test input, not rule values: the checks read theirs from tech/."""
from __future__ import annotations

from pathlib import Path

import gdstk

H = 4.08
RAIL = 0.48
OVH = 0.19
NW_EDGE = 2.04
LAYERS = {"nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "li1": (67, 20),
          "met1": (68, 20), "met2": (69, 20), "standardc": (81, 4)}
LABELS = {"li1": (67, 5), "met1": (68, 5), "met2": (69, 5)}
DAMAGES = ("pin_moved", "widened", "pcl_on_vpwr", "nwell_cut", "pin_blocked", "pin_blocked_all", "no_tapcell",
           "pin_under_pch")


def _cells(damage):
    """name -> dict(width, shapes [(layer, rect)], pins {name: (use, dir, layer, rect, label xy)}, obs)."""
    cells = {}

    def base(w, nwell_right=None):
        nr = w + OVH if nwell_right is None else nwell_right
        shapes = [("nwell", (-OVH, NW_EDGE, nr, H + OVH)), ("standardc", (0, 0, w, H)),
                  ("met1", (0, -RAIL / 2, w, RAIL / 2)), ("met1", (0, H - RAIL / 2, w, H + RAIL / 2))]
        pins = {"VPWR": ("POWER", "INOUT", "met1", (0, H - RAIL / 2, w, H + RAIL / 2), (0.2, H)),
                "VGND": ("GROUND", "INOUT", "met1", (0, -RAIL / 2, w, RAIL / 2), (0.2, 0))}
        return shapes, pins

    # tap cell: n-tap in the n-well, p-tap below
    w = 0.46
    shapes, pins = base(w)
    shapes += [("tap", (0.145, 3.20, 0.315, 3.70)), ("tap", (0.145, 0.40, 0.315, 0.90))]
    cells["synth__tap_1"] = dict(width=w, shapes=shapes, pins=pins, obs=[])

    # an inverter-like cell: diffusions, a gate, li1 pins A and Y, an internal li1 strap under OBS
    w = 1.38
    lef_w = w
    if damage == "widened":
        w = lef_w = 1.48          # not a multiple of the 0.46 site
    shapes, pins = base(w, nwell_right=(w - 0.30) if damage == "nwell_cut" else None)
    shapes += [("diff", (0.30, 0.50, 1.08, 1.20)), ("diff", (0.30, 2.60, 1.08, 3.50)),
               ("poly", (0.61, 0.35, 0.76, 3.65)),
               ("li1", (0.375, 1.30, 0.545, 2.30)), ("li1", (0.835, 0.50, 1.005, 3.50)),
               ("li1", (0.20, 2.70, 0.545, 2.87))]
    a_rect = (0.375, 1.30, 0.545, 2.30)
    lef_a = a_rect
    if damage == "pin_moved":
        lef_a = (a_rect[0] + 0.23, a_rect[1], a_rect[2] + 0.23, a_rect[3])   # off its GDS shape
    pins["A"] = ("SIGNAL", "INPUT", "li1", lef_a, (0.46, 1.80))
    pins["Y"] = ("SIGNAL", "OUTPUT", "li1", (0.835, 0.50, 1.005, 3.50), (0.92, 2.0))
    obs = [("li1", (0.20, 2.70, 0.545, 2.87))]
    if damage in ("pin_blocked", "pin_blocked_all", "no_tapcell",
           "pin_under_pch"):
        # internal met1 over pin A: blocks the mcon landing pads (all of them, or all but y=2.21)
        m1 = (0.20, 1.00, 0.70, 2.60 if damage == "pin_blocked_all" else 1.90)
        shapes.append(("met1", m1))
        obs.append(("met1", m1))
    cells["synth__inv_1"] = dict(width=lef_w, shapes=shapes, pins=pins, obs=obs)

    # a power-clock cell: PCL / PCH met2 bars inset m2.2/2 = 0.07 from both edges
    w = 1.84
    shapes, pins = base(w)
    pcl = (0.07, 0.71, w - 0.07, 0.99)
    if damage == "pcl_on_vpwr":
        pcl = (0.07, H - 0.14, w - 0.07, H + 0.14)       # dropped onto the VPWR rail
    pch = (0.07, 3.09, w - 0.07, 3.37)
    shapes += [("met2", pcl), ("met2", pch)]
    pins["PCL"] = ("CLOCK", "INPUT", "met2", pcl, (0.9, (pcl[1] + pcl[3]) / 2))
    pins["PCH"] = ("CLOCK", "INPUT", "met2", pch, (0.9, 3.23))
    # an output on li1 track 4, clear of both bars; damaged: drawn on track 9 under the PCH bar
    x = (0.30, 1.445, 1.54, 1.615) if damage != "pin_under_pch" else (0.30, 3.145, 1.54, 3.315)
    shapes.append(("li1", x))
    pins["X"] = ("SIGNAL", "OUTPUT", "li1", x, (0.9, (x[1] + x[3]) / 2))
    cells["synth__pclk_4"] = dict(width=w, shapes=shapes, pins=pins, obs=[])

    w = 0.46
    shapes, pins = base(w)
    cells["synth__fill_1"] = dict(width=w, shapes=shapes, pins=pins, obs=[])
    if damage == "no_tapcell":
        del cells["synth__tap_1"]     # nothing left to reach the inverter's diffusions
    return cells


def _lef(cells) -> str:
    out = ["VERSION 5.7 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;',
           "UNITS", "  DATABASE MICRONS 1000 ;", "END UNITS", "",
           "SITE sc12t", "  CLASS CORE ;", "  SYMMETRY Y ;", "  SIZE 0.460 BY 4.080 ;", "END sc12t", ""]
    for name, c in cells.items():
        out += [f"MACRO {name}", "  CLASS CORE ;", f"  FOREIGN {name} ;", "  ORIGIN 0.000 0.000 ;",
                f"  SIZE {c['width']:.3f} BY {H:.3f} ;", "  SYMMETRY X Y ;", "  SITE sc12t ;"]
        for pname, (use, d, lay, r, _) in c["pins"].items():
            out += [f"  PIN {pname}", f"    DIRECTION {d} ;", f"    USE {use} ;", "    PORT",
                    f"      LAYER {lay} ;", "        RECT {:.3f} {:.3f} {:.3f} {:.3f} ;".format(*r),
                    "    END", f"  END {pname}"]
        if c["obs"]:
            out.append("  OBS")
            for lay, r in c["obs"]:
                out += [f"    LAYER {lay} ;", "      RECT {:.3f} {:.3f} {:.3f} {:.3f} ;".format(*r)]
            out.append("  END")
        out += [f"END {name}", ""]
    out.append("END LIBRARY")
    return "\n".join(out) + "\n"


def _gds(cells, path: Path, drop: str | None = None):
    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    for name, c in cells.items():
        if name == drop:
            continue
        cell = lib.new_cell(name)
        for lay, r in c["shapes"]:
            ln, dt = LAYERS[lay]
            cell.add(gdstk.rectangle((r[0], r[1]), (r[2], r[3]), layer=ln, datatype=dt))
        for pname, (use, d, lay, r, xy) in c["pins"].items():
            ln, dt = LABELS[lay]
            # the drawn pin shape follows the GDS truth (a moved LEF pin stays where it was drawn)
            cell.add(gdstk.Label(pname, xy, layer=ln, texttype=dt))
    lib.write_gds(str(path))


def write_library(out_dir, damage: str | None = None, drop_gds_cell: str | None = None):
    """Write synth.lef + synth.gds into out_dir; returns (lef, gds) paths."""
    assert damage in (None, *DAMAGES), damage
    out = Path(out_dir)
    out.mkdir(parents=True, exist_ok=True)
    cells = _cells(damage)
    lef, gds = out / "synth.lef", out / "synth.gds"
    lef.write_text(_lef(cells))
    _gds(cells, gds, drop=drop_gds_cell)
    return lef, gds
