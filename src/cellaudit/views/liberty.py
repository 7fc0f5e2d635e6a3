"""Liberty writer: one library per corner, NLDM tables (slew x load), internal power, leakage,
pg_pins (VPB nwell, VNB pwell), area equal to the LEF SIZE.

DSCRL cells (dscrl_cell_group) are written after the static cells: clocked arcs from the power
clock PCL, PCH and PCL declared as clock pins (see DSCRL_NOTE)."""
from __future__ import annotations


def _row(vals) -> str:
    return ", ".join(f"{v:.6g}" for v in vals)


def _table(kind: str, tmpl: str, slews, loads, tab) -> list[str]:
    rows = ", \\\n          ".join(f'"{_row(r)}"' for r in tab)
    return [f"        {kind} ({tmpl}) {{",
            f'          index_1 ("{_row(slews)}");', f'          index_2 ("{_row(loads)}");',
            f"          values ({rows});", "        }"]


PG = (("VPWR", "primary_power"), ("VGND", "primary_ground"), ("VPB", "nwell"), ("VNB", "pwell"))


def cell_group(c: dict, slews, loads) -> list[str]:
    """c: name, area, ports (schematic order), pins {name: dir}, functions {out: expr},
    arcs [{pin, out, positive, tables}], leakage {when: nW}, kind ('', WELLTAP, SPACER)."""
    out = [f"  cell ({c['name']}) {{", f"    area : {c['area']:.4f};"]
    if c.get("kind") == "WELLTAP":
        out.append("    is_well_tap : true;")
    if c.get("kind"):
        out.append("    dont_use : true;")
    leak = c.get("leakage") or {}
    if leak:
        out.append(f"    cell_leakage_power : {sum(leak.values()) / len(leak):.6g};")
        for when, v in sorted(leak.items()):
            out += ["    leakage_power () {", f'      when : "{when}";', f"      value : {v:.6g};", "    }"]
    for pg, typ in PG:
        if pg in c["ports"]:
            out += [f"    pg_pin ({pg}) {{", f"      pg_type : {typ};",
                    f"      voltage_name : {pg};", "    }"]
    for pin, direction in c["pins"].items():
        lines = [f"    pin ({pin}) {{", f"      direction : {direction.lower()};",
                 '      related_power_pin : "VPWR";', '      related_ground_pin : "VGND";']
        if direction == "INPUT":
            cap = c.get("capacitance", {}).get(pin, 0.0)
            lines += [f"      capacitance : {cap:.6g};", f"      rise_capacitance : {cap:.6g};",
                      f"      fall_capacitance : {cap:.6g};"]
        else:
            lines.append(f'      function : "{c["functions"][pin]}";')
            for arc in (a for a in c.get("arcs", []) if a["out"] == pin):
                t = arc["tables"]
                sense = "positive_unate" if arc["positive"] else "negative_unate"
                lines += ["      timing () {", f'        related_pin : "{arc["pin"]}";',
                          f"        timing_sense : {sense};", "        timing_type : combinational;"]
                for k in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
                    lines += _table(k, "delay_5x5", slews, loads, t[k])
                lines.append("      }")
                lines += ["      internal_power () {", f'        related_pin : "{arc["pin"]}";']
                lines += _table("rise_power", "power_5x5", slews, loads, t["rise_power"])
                lines += _table("fall_power", "power_5x5", slews, loads, t["fall_power"])
                lines.append("      }")
        lines.append("    }")
        out += lines
    out.append("  }")
    return out


DSCRL_NOTE = """  /* DSCRL cells (dscrl_*): dual-rail adiabatic stages on a 4-phase power clock.
     PCH and PCL are power-clock pins: trapezoidal supplies (PCH 0..VDH = 1.8 V, PCL 0..VDL = 0.95 V
     at every corner; the corner sets models and temperature) that deliver the cell's energy. They
     are modelled here as signal pins with clock : true, not as pg_pins, so that STA sees the
     clocks; no power is annotated on them (energy per cycle from PCH and from PCL is in
     reports/datasheet.md). The cell evaluates its inputs while PCH rises; an output that evaluates
     to 1 follows PCL: it rises with PCL (timing_type rising_edge, related_pin PCL: cell_rise,
     rise_transition) and returns to zero with PCL (falling_edge: cell_fall, fall_transition).
     Thresholds: 50 % (delay) and 20-80 % (transition) of VDL on PCL and on the outputs.
     Tables: one PCL transition (the ramp of T = 4 ns, 2.4 ns 20-80 %) x output load.
     No setup/hold arcs: the inputs are the previous phase's PCL pulses, which return to zero
     before PCL of this cell rises, so a check against PCL does not apply; their constraint is to
     hold their plateau over PCH's rising ramp, which the clock system guarantees by construction
     (src/cellaudit/char/clocks.py validate()). Outputs carry no function attribute: X is the
     registered logic of the inputs gated by PCL (behaviour: lib/splitclock_sc12t.v). */"""


def dscrl_cell_group(c: dict, slews, loads) -> list[str]:
    """c: name, area, ports, pins {name: dir}, functions {out: expr} (comment only),
    tables {out: {kind: [per load]}}, capacitance {pin: pF}."""
    fn = "; ".join(f"{o} = {e}" for o, e in c["functions"].items())
    out = [f"  cell ({c['name']}) {{", f"    /* {fn}, launched by PCL rise, zero while PCL is low */",
           f"    area : {c['area']:.4f};"]
    for pg, typ in PG:
        if pg in c["ports"]:
            out += [f"    pg_pin ({pg}) {{", f"      pg_type : {typ};",
                    f"      voltage_name : {pg};", "    }"]
    cap = c.get("capacitance", {})
    for pin in ("PCH", "PCL"):
        out += [f"    pin ({pin}) {{", "      direction : input;", "      clock : true;",
                '      related_power_pin : "VPWR";', '      related_ground_pin : "VGND";',
                f"      capacitance : {cap.get(pin, 0.0):.6g};", "    }"]
    for pin, direction in c["pins"].items():
        lines = [f"    pin ({pin}) {{", f"      direction : {direction.lower()};",
                 '      related_power_pin : "VPWR";', '      related_ground_pin : "VGND";']
        if direction == "INPUT":
            v = cap.get(pin, 0.0)
            lines += [f"      capacitance : {v:.6g};", f"      rise_capacitance : {v:.6g};",
                      f"      fall_capacitance : {v:.6g};"]
        else:
            t = c["tables"][pin]
            for ttype, kinds in (("rising_edge", ("cell_rise", "rise_transition")),
                                 ("falling_edge", ("cell_fall", "fall_transition"))):
                lines += ["      timing () {", '        related_pin : "PCL";',
                          f"        timing_type : {ttype};"]
                for k in kinds:
                    lines += _table(k, "dscrl_delay", slews, loads, [t[k]])
                lines.append("      }")
        lines.append("    }")
        out += lines
    out.append("  }")
    return out


def library(name: str, corner: tuple, cells: list[dict], slews, loads,
            dscrl: list[dict] | None = None, dscrl_slews=(), dscrl_loads=()) -> str:
    model, temp, vdd = corner
    head = [f"library ({name}) {{", '  delay_model : table_lookup;', '  time_unit : "1ns";',
            '  voltage_unit : "1V";', '  current_unit : "1mA";', '  pulling_resistance_unit : "1kohm";',
            '  leakage_power_unit : "1nW";', "  capacitive_load_unit (1, pf);",
            f"  nom_process : 1.0;", f"  nom_temperature : {temp};", f"  nom_voltage : {vdd};",
            f'  operating_conditions ("{model}_{temp:g}C_{vdd:.2f}V") {{',
            f"    process : 1.0;", f"    temperature : {temp};", f"    voltage : {vdd};", "  }",
            f'  default_operating_conditions : "{model}_{temp:g}C_{vdd:.2f}V";',
            "  input_threshold_pct_rise : 50;", "  input_threshold_pct_fall : 50;",
            "  output_threshold_pct_rise : 50;", "  output_threshold_pct_fall : 50;",
            "  slew_lower_threshold_pct_rise : 20;", "  slew_upper_threshold_pct_rise : 80;",
            "  slew_lower_threshold_pct_fall : 20;", "  slew_upper_threshold_pct_fall : 80;",
            "  slew_derate_from_library : 1.0;",
            "  default_cell_leakage_power : 0;", "  default_fanout_load : 1;",
            "  default_inout_pin_cap : 0;", "  default_input_pin_cap : 0;", "  default_output_pin_cap : 0;",
            "  default_leakage_power_density : 0;", "  default_max_transition : 1.5;"]
    for pg in ("VPWR", "VPB"):
        head.append(f"  voltage_map ({pg}, {vdd});")
    for pg in ("VGND", "VNB"):
        head.append(f"  voltage_map ({pg}, 0);")
    head += ["  lu_table_template (delay_5x5) {", "    variable_1 : input_net_transition;",
             "    variable_2 : total_output_net_capacitance;",
             f'    index_1 ("{_row(slews)}");', f'    index_2 ("{_row(loads)}");', "  }",
             "  power_lut_template (power_5x5) {", "    variable_1 : input_transition_time;",
             "    variable_2 : total_output_net_capacitance;",
             f'    index_1 ("{_row(slews)}");', f'    index_2 ("{_row(loads)}");', "  }"]
    if dscrl:
        head += ["  lu_table_template (dscrl_delay) {", "    variable_1 : input_net_transition;",
                 "    variable_2 : total_output_net_capacitance;",
                 f'    index_1 ("{_row(dscrl_slews)}");', f'    index_2 ("{_row(dscrl_loads)}");', "  }"]
    body = []
    for c in cells:
        body += cell_group(c, slews, loads)
    if dscrl:
        body.append(DSCRL_NOTE)
        for c in dscrl:
            body += dscrl_cell_group(c, dscrl_slews, dscrl_loads)
    return "\n".join(head + body + ["}"]) + "\n"
