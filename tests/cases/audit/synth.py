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
LABELS = {"li1": (67, 5), "met1": (68, 5), "met2": (69, 5), "nwell": (64, 5), "pwell": (64, 59)}
PIN_PURPOSE = {"li1": (67, 16), "met1": (68, 16), "met2": (69, 16), "nwell": (64, 16), "pwell": (122, 16)}
DAMAGES = ("pin_moved", "widened", "pcl_on_vpwr", "nwell_cut", "pin_blocked", "pin_blocked_all", "no_tapcell",
           "pin_under_pch", "li1_at_edge", "no_pin_shape", "pin_unlabelled")
# damages of the other views (write_views): the check and rule that must catch each
VIEW_DAMAGES = {
    "lib_missing_pin": ("views", "views.pins"),          # tt Liberty lacks inv_1 pin A
    "lib_direction": ("views", "views.direction"),       # tt Liberty: inv_1 Y an input
    "lib_area": ("views", "views.area"),                 # tt Liberty: inv_1 area off by one site
    "lib_bias": ("views", "views.pg"),                   # VPWR's related_bias_pin names no pg_pin
    "lib_clock": ("views", "views.use"),                 # PCH not a clock in the tt Liberty
    "verilog_extra_port": ("views", "views.pins"),       # Verilog inv_1 has a port Z
    "cdl_missing_cell": ("views", "views.cell"),         # CDL has no inv_1
    "cdl_direction": ("views", "views.direction"),       # CDL PININFO says inv_1 A is an output
    "lib_negative_transition": ("liberty", "liberty.negative"),
    "lib_nonmonotonic": ("liberty", "liberty.monotonic"),
    "lib_grid": ("liberty", "liberty.grid"),             # ff corner on another load grid
    "lib_corner_order": ("liberty", "liberty.corner_order"),
    "lib_nan": ("liberty", "liberty.value"),
    "lib_absurd": ("liberty", "liberty.value"),          # a delay in ps written into a ns library
}


def _cells(damage):
    """name -> dict(width, shapes [(layer, rect)], pins {name: (use, dir, layer, rect, label xy)}, obs)."""
    cells = {}

    def base(w, nwell_right=None):
        nr = w + OVH if nwell_right is None else nwell_right
        shapes = [("nwell", (-OVH, NW_EDGE, nr, H + OVH)), ("standardc", (0, 0, w, H)),
                  ("met1", (0, -RAIL / 2, w, RAIL / 2)), ("met1", (0, H - RAIL / 2, w, H + RAIL / 2))]
        pins = {"VPWR": ("POWER", "INOUT", "met1", (0, H - RAIL / 2, w, H + RAIL / 2), (0.2, H)),
                "VGND": ("GROUND", "INOUT", "met1", (0, -RAIL / 2, w, RAIL / 2), (0.2, 0)),
                # the bias pins as sky130 cells have them: the n-well, and a p-well marked by a label
                "VPB": ("POWER", "INOUT", "nwell", (-OVH, NW_EDGE, nr, H + OVH), (0.2, 3.0)),
                "VNB": ("GROUND", "INOUT", "pwell", (0, 0.3, w, 1.8), (0.2, 1.0))}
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
    if damage == "li1_at_edge":
        shapes.append(("li1", (lef_w - 0.10, 1.30, lef_w, 1.60)))   # private li1 touching the right edge
        obs.append(("li1", (lef_w - 0.10, 1.30, lef_w, 1.60)))
    gds_pin = {"A": a_rect}
    if damage == "no_pin_shape":
        gds_pin["A"] = None
    cells["synth__inv_1"] = dict(width=lef_w, shapes=shapes, pins=pins, obs=obs, gds_pin=gds_pin,
                                 unlabelled={"A"} if damage == "pin_unlabelled" else set())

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
            # the pin shape and label follow the GDS truth (a moved LEF pin stays where it was drawn)
            if pname in c.get("unlabelled", ()):
                xy = (xy[0], xy[1] + 5.0)            # the label moved off the pin (outside the cell)
            cell.add(gdstk.Label(pname, xy, layer=ln, texttype=dt))
            pr = c.get("gds_pin", {}).get(pname, r)
            if pr is not None:
                pl, pd = PIN_PURPOSE[lay]
                cell.add(gdstk.rectangle((pr[0], pr[1]), (pr[2], pr[3]), layer=pl, datatype=pd))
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


# --- the other views ------------------------------------------------------------------------------

CORNERS = {"ss": 1.6, "tt": 1.0, "ff": 0.7}       # delay scale of each corner (test input)
SLEWS = (0.05, 0.5)
LOADS = (0.001, 0.01)


def _table(kind, scale, damage, corner, cell, pin):
    loads = LOADS if not (damage == "lib_grid" and corner == "ff") else (0.001, 0.02)
    rows = []
    for s in SLEWS:
        row = []
        for ld in loads:
            v = scale * (0.02 + 0.1 * s + 8.0 * ld) * (1.5 if "transition" in kind else 1.0)
            row.append(v)
        rows.append(row)
    target = cell == "synth__inv_1" and pin == "Y" and corner == "tt"
    if target and damage == "lib_negative_transition" and kind == "rise_transition":
        rows[0][0] = -0.01
    if target and damage == "lib_nonmonotonic" and kind == "cell_rise":
        rows[1][1] = rows[1][0] - 0.01
    if target and damage == "lib_nan" and kind == "cell_fall":
        rows[0][1] = float("nan")
    if target and damage == "lib_absurd" and kind == "cell_fall":
        rows[1][1] = 250.0
    if damage == "lib_corner_order" and cell == "synth__inv_1" and pin == "Y" and corner == "ff" \
            and kind == "cell_rise":
        rows = [[v * 3.0 for v in r] for r in rows]
    body = ['        index_1 ("' + ", ".join(f"{s:g}" for s in SLEWS) + '");',
            '        index_2 ("' + ", ".join(f"{ld:g}" for ld in loads) + '");',
            "        values (" + ", ".join('"' + ", ".join(f"{v:.5f}" for v in r) + '"' for r in rows) + ");"]
    return [f"      {kind} (delay_2x2) {{", *body, "      }"]


def _liberty(cells, corner, damage) -> str:
    scale = CORNERS[corner]
    out = [f"library (synth__{corner}_025C_1v80) {{", '  time_unit : "1ns";', "  capacitive_load_unit (1, pf);",
           "  lu_table_template (delay_2x2) {", "    variable_1 : input_net_transition;",
           "    variable_2 : total_output_net_capacitance;", '    index_1 ("1, 2");', '    index_2 ("1, 2");', "  }"]
    for name, c in cells.items():
        area = c["width"] * H
        if damage == "lib_area" and name == "synth__inv_1" and corner == "tt":
            area += 0.46 * H
        out += [f"  cell ({name}) {{", f"    area : {area:.4f};"]
        bias = {"VPWR": "VPB", "VGND": "VNB"}
        for pg, t in (("VPWR", "primary_power"), ("VGND", "primary_ground"), ("VPB", "nwell"), ("VNB", "pwell")):
            rb = bias.get(pg)
            if damage == "lib_bias" and pg == "VPWR" and corner == "tt":
                rb = "VXX"
            out += [f"    pg_pin ({pg}) {{", f"      pg_type : {t};"] + \
                   ([f"      related_bias_pin : {rb};"] if rb else []) + ["    }"]
        for pname, (use, d, lay, r, xy) in c["pins"].items():
            if use in ("POWER", "GROUND"):
                continue
            if damage == "lib_missing_pin" and name == "synth__inv_1" and pname == "A" and corner == "tt":
                continue
            direction = d.lower()
            if damage == "lib_direction" and name == "synth__inv_1" and pname == "Y" and corner == "tt":
                direction = "input"
            out += [f"    pin ({pname}) {{", f"      direction : {direction};"]
            if use == "CLOCK" and not (damage == "lib_clock" and corner == "tt"):
                out.append("      clock : true;")
            out += ["      related_power_pin : VPWR;", "      related_ground_pin : VGND;"]
            if d == "OUTPUT":
                rel = "A" if "A" in c["pins"] else "PCL"
                out += ["      timing () {", f'        related_pin : "{rel}";', "        timing_sense : negative_unate;"]
                for kind in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
                    out += ["  " + ln for ln in _table(kind, scale, damage, corner, name, pname)]
                out.append("      }")
            out.append("    }")
        out.append("  }")
    out.append("}")
    return "\n".join(out) + "\n"


def _verilog(cells, damage) -> str:
    out = []
    for name, c in cells.items():
        ports = list(c["pins"])
        if damage == "verilog_extra_port" and name == "synth__inv_1":
            ports.append("Z")
        decl = []
        for p in ports:
            if p in ("VPWR", "VGND", "VPB", "VNB"):
                decl.append(f"  inout {p};")
            elif p == "Z":
                decl.append("  output Z;")
            else:
                decl.append(f"  {c['pins'][p][1].lower()} {p};")
        out += [f"module {name} ({', '.join(ports)});", *decl, "endmodule", ""]
    return "\n".join(out)


def _cdl(cells, damage) -> str:
    dirs = {"INPUT": "I", "OUTPUT": "O", "INOUT": "B"}
    out = []
    for name, c in cells.items():
        if damage == "cdl_missing_cell" and name == "synth__inv_1":
            continue
        ports = list(c["pins"])
        info = []
        for p in ports:
            d = dirs[c["pins"][p][1]]
            if damage == "cdl_direction" and name == "synth__inv_1" and p == "A":
                d = "O"
            info.append(f"{p}:{d}")
        out += [f".SUBCKT {name} {' '.join(ports)}", "*.PININFO " + " ".join(info), f".ENDS {name}", ""]
    return "\n".join(out)


def write_views(out_dir, damage: str | None = None):
    """The clean library (LEF/GDS as write_library) with its other views: three Liberty corners,
    Verilog and CDL.
    Returns dict(lef, gds, libs, verilog, cdl)."""
    assert damage in (None, *VIEW_DAMAGES), damage
    out = Path(out_dir)
    lef, gds = write_library(out)
    cells = _cells(None)
    libs = []
    for corner in CORNERS:
        p = out / f"synth__{corner}_025C_1v80.lib"
        p.write_text(_liberty(cells, corner, damage))
        libs.append(p)
    v, cdl = out / "synth.v", out / "synth.cdl"
    v.write_text(_verilog(cells, damage))
    cdl.write_text(_cdl(cells, damage))
    return {"lef": lef, "gds": gds, "libs": libs, "verilog": v, "cdl": cdl}
