"""Liberty writer: one library per corner, NLDM tables (slew x load), internal power, leakage,
pg_pins (VPB nwell, VNB pwell), area equal to the LEF SIZE. Each cell's pin and pg_pin groups
come in the library's declared port order (library.pin_order), as in every other view.

DSCRL cells (dscrl_cell_group) are written after the static cells: clocked arcs from the power
clock PCL, PCH and PCL declared as clock pins (see DSCRL_NOTE)."""
from __future__ import annotations

from ..errors import CellAuditError


def _row(vals) -> str:
    return ", ".join(f"{v + 0.0:.6g}" for v in vals)     # + 0.0: no "-0"


def _table(kind: str, tmpl: str, slews, loads, tab, indent: str = " " * 8) -> list[str]:
    rows = f", \\\n{indent}  ".join(f'"{_row(r)}"' for r in tab)
    return [f"{indent}{kind} ({tmpl}) {{",
            f'{indent}  index_1 ("{_row(slews)}");', f'{indent}  index_2 ("{_row(loads)}");',
            f"{indent}  values ({rows});", f"{indent}}}"]


PG = (("VPWR", "primary_power"), ("VGND", "primary_ground"), ("VPB", "nwell"), ("VNB", "pwell"))
SENSE = {True: "positive_unate", False: "negative_unate"}


def _pg_pins(ports, names: dict | None = None) -> dict[str, list[str]]:
    """{pg pin: its pg_pin group}; `names` maps a pg pin to another voltage_map name (DSCRL:
    DSCRL_VPWR)."""
    return {pg: [f"    pg_pin ({pg}) {{", f"      pg_type : {typ};",
                 f"      voltage_name : {(names or {}).get(pg, pg)};", "    }"]
            for pg, typ in PG if pg in ports}


def _in_port_order(ports: list[str], groups: dict[str, list[str]], cell: str) -> list[str]:
    """The pin and pg_pin groups in the library's declared port order (library.pin_order), the
    one order of every view."""
    if set(groups) != set(ports):
        raise CellAuditError(f"{cell}: Liberty pin groups {sorted(groups)} are not its ports {ports}")
    return [line for p in ports for line in groups[p]]


def cell_group(c: dict, max_transition: float) -> list[str]:
    """c: name, area, ports (declared order), pins {name: 'INPUT'|'OUTPUT'}, functions {out:
    Liberty expression}, kind ('', WELLTAP, SPACER), char: None or the static characteriser's
    result (index_1, outputs {out: {max_capacitance, index_2}}, arcs [{pin, out, positive, when,
    tables}], capacitance {pin: {rise, fall}}, leakage [[when, nW]])."""
    ch = c.get("char") or {}
    out = [f"  cell ({c['name']}) {{", *_inputs(c), f"    area : {c['area']:.4f};"]
    if c.get("kind") == "WELLTAP":
        out.append("    is_well_tap : true;")
    if c.get("kind"):
        out.append("    dont_use : true;")
    out += _leakage(ch)
    groups = _pg_pins(c["ports"])
    slews = ch.get("index_1")
    for pin, direction in c["pins"].items():
        lines = _pin_head(pin, direction, ch)
        if direction != "INPUT":
            if pin in c["functions"]:
                lines.append(f'      function : "{c["functions"][pin]}";')
            lines += _output_lines(ch, pin, max_transition, slews)
        lines.append("    }")
        groups[pin] = lines
    out += _in_port_order(c["ports"], groups, c["name"])
    out.append("  }")
    return out


def _output_lines(ch: dict, pin: str, max_transition: float, slews) -> list[str]:
    """An output's limits, and the timing and internal_power groups of every arc into it: a
    combinational arc (characteriser field `positive`, optional `when`) or a sequential one
    (fields `sense` and `type`; the tables it has)."""
    o = (ch.get("outputs") or {}).get(pin)
    lines = [f"      max_capacitance : {o['max_capacitance']:.6g};",
             f"      max_transition : {max_transition:g};"] if o else []
    for arc in (a for a in ch.get("arcs", []) if a["out"] == pin):
        t, loads = arc["tables"], o["index_2"]
        cond = ([f'        when : "{arc["when"]}";', f'        sdf_cond : "{arc["when"]}";']
                if arc.get("when") else [])
        sense = arc.get("sense") or SENSE[arc["positive"]]
        lines += ["      timing () {", f'        related_pin : "{arc["pin"]}";', *cond,
                  f"        timing_sense : {sense};", f"        timing_type : {arc.get('type', 'combinational')};"]
        for k in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
            if k in t:
                lines += _table(k, "delay_template", slews, loads, t[k])
        lines.append("      }")
        pw = [k for k in ("rise_power", "fall_power") if k in t]
        if pw:
            lines += ["      internal_power () {", f'        related_pin : "{arc["pin"]}";', *cond[:1]]
            for k in pw:
                lines += _table(k, "energy_template", slews, loads, t[k])
            lines.append("      }")
    return lines


def _pin_head(pin: str, direction: str, ch: dict) -> list[str]:
    """The opening lines of a pin group; an input's capacitances from the characteriser."""
    lines = [f"    pin ({pin}) {{", f"      direction : {direction.lower()};",
             '      related_power_pin : "VPWR";', '      related_ground_pin : "VGND";']
    if direction == "INPUT":
        cap = (ch.get("capacitance") or {}).get(pin, {"rise": 0.0, "fall": 0.0})
        lines += [f"      capacitance : {(cap['rise'] + cap['fall']) / 2:.6g};",
                  f"      rise_capacitance : {cap['rise']:.6g};",
                  f"      fall_capacitance : {cap['fall']:.6g};"]
    return lines


def _inputs(c: dict) -> list[str]:
    """The comment naming what the cell's tables were made from (char/liberty_run.input_key)."""
    return [f"    /* inputs {c['inputs']} */"] if c.get("inputs") else []


def _leakage(ch: dict) -> list[str]:
    leak = ch.get("leakage") or []
    if not leak:
        return []
    out = [f"    cell_leakage_power : {sum(v for _, v in leak) / len(leak):.6g};"]
    for when, v in leak:
        out += ["    leakage_power () {"] + ([f'      when : "{when}";'] if when else []) + \
               [f"      value : {v:.6g};", "    }"]
    return out


SEQ_NOTE = """  /* Sequential cells: constraints found by bisection. A capture passes when the output shows
     the captured value within 1.1 x its nominal clock-to-output delay (10 % push-out) and still
     holds it at the end of the window; a hold or removal passes when the output keeps its value.
     Constraint tables: index_1 the related (clock) pin's transition, index_2 the constrained
     pin's. min_pulse_width_high/low at the fastest edge (0.01 ns). Clock pin energy with the
     output idle (internal_power on the clock pin); an event that moves two outputs (Q, Q_N)
     splits its internal energy evenly between their arcs. */"""


def seq_cell_group(c: dict, max_transition: float, cons_slews) -> list[str]:
    """c: as cell_group plus seq {type, clock, next_state, clear, preset} (Liberty expressions)
    and char from char/static_seq.py (outputs, arcs with type and sense, pin_power, capacitance,
    constraints [[type, pin, edge, i, j, ns]], mpw [[pin, high|low, ns]], leakage)."""
    ch, seq = c.get("char") or {}, c["seq"]
    out = [f"  cell ({c['name']}) {{", *_inputs(c), f"    area : {c['area']:.4f};"]
    out += _leakage(ch)
    groups = _pg_pins(c["ports"])
    if seq["type"] == "icg":
        out.append('    clock_gating_integrated_cell : "latch_posedge";')
    group = "ff" if seq["type"] == "ff" else "latch"
    out.append(f'    {group} (IQ, IQ_N) {{')
    if seq["type"] == "ff":
        out += [f'      clocked_on : "{seq["clock"]}";', f'      next_state : "{seq["next_state"]}";']
    else:
        en = seq["clock"] if seq["type"] == "latch" else f'!{seq["clock"]}'
        out += [f'      enable : "{en}";', f'      data_in : "{seq["next_state"]}";']
    for k in ("clear", "preset"):
        if seq.get(k):
            out.append(f'      {k} : "{seq[k]}";')
    if seq.get("clear") and seq.get("preset"):
        out.append("      clear_preset_var1 : L;")
    out.append("    }")
    slews = ch.get("index_1")
    cons: dict = {}
    for typ, pin, edge, i, j, v in ch.get("constraints", []):
        cons.setdefault((pin, typ), {}).setdefault(edge, {})[(i, j)] = v
    mpw = {(pin, hl): v for pin, hl, v in ch.get("mpw", [])}
    n = len(cons_slews)
    for pin, direction in c["pins"].items():
        lines = _pin_head(pin, direction, ch)
        if direction == "INPUT":
            if pin == seq["clock"]:
                lines.append("      clock : true;")
                if seq["type"] == "icg":
                    lines.append("      clock_gate_clock_pin : true;")
            elif seq["type"] == "icg":
                lines.append("      clock_gate_enable_pin : true;")
            for hl in ("high", "low"):
                if (pin, hl) in mpw:
                    lines.append(f"      min_pulse_width_{hl} : {mpw[(pin, hl)]:.6g};")
            pp = (ch.get("pin_power") or {}).get(pin)
            if pp:
                lines += ["      internal_power () {"]
                for k in ("rise_power", "fall_power"):
                    vals = _row(pp[k.split("_")[0]])
                    lines += [f"        {k} (pin_energy_template) {{", f'          index_1 ("{_row(slews)}");',
                              f'          values ("{vals}");', "        }"]
                lines.append("      }")
            for (cpin, typ), edges in sorted(cons.items()):
                if cpin != pin:
                    continue
                lines += ["      timing () {", f'        related_pin : "{seq["clock"]}";',
                          f"        timing_type : {typ};"]
                for edge, key in (("rise", "rise_constraint"), ("fall", "fall_constraint")):
                    if edge in edges:
                        tab = [[edges[edge][(i, j)] for i in range(n)] for j in range(n)]
                        lines += _table(key, "constraint_template", cons_slews, cons_slews, tab)
                lines.append("      }")
        else:
            if pin in c["functions"]:
                key = "state_function" if seq["type"] == "icg" else "function"
                lines.append(f'      {key} : "{c["functions"][pin]}";')
                if seq["type"] == "icg":
                    lines.append("      clock_gate_out_pin : true;")
            lines += _output_lines(ch, pin, max_transition, slews)
        lines.append("    }")
        groups[pin] = lines
    out += _in_port_order(c["ports"], groups, c["name"])
    out.append("  }")
    return out


DSCRL_NOTE = """  /* DSCRL cells (dscrl_*): dual-rail adiabatic stages on a 4-phase power clock.
     PCH and PCL are power-clock pins: trapezoidal supplies (PCH 0..VDH, PCL 0..VDL, the levels
     of tech/sky130/operating_points.yaml; the corner sets models and temperature) that deliver
     the cell's energy. VDH is a supply of its own, the same at every corner: the DSCRL cells'
     VPWR and VPB (n-well) are on the DSCRL_VPWR rail (voltage_map), at VDH, so PCH never
     forward-biases the P1/P2 sources over the n-well; DSCRL cells go in rows of their own whose
     VPWR/VPB rails are that supply (a row shared with static cells, VPB at the corner's VPWR,
     would forward-bias them by VDH - VPWR at ss). The characterisation ran at these levels.
     PCH and PCL are modelled as signal pins with clock : true, not as pg_pins, so that STA sees
     the clocks. internal_power on PCH (PCL): the energy per clock cycle taken from
     that power clock (net: charge returned to it counts negative), against the load on X and on
     X_N, half in rise_power and half in fall_power (a clock pin makes one rise and one fall a
     cycle). OpenSTA 3.1 evaluates an input pin's internal_power at zero output load (the
     tables' 0 pF point). Those tables hold alternating data (the output changes every cycle,
     the internal nodes flip: the costly case); a cell whose value repeats takes about a quarter
     of that E_PCH. The outputs carry the rest: internal_power on X (X_N), related_pin PCL,
     against that output's load, per output transition half of
     E_rand(CL) - E_PCH(0) - E_PCL(0), E_rand(CL) = the mean of the alternating and the
     repeated-value energy of both clocks at CL on X and X_N (random data: a change every
     other cycle), less 0.5 CL V^2 (V: the DSCRL_VPWR rail, the outputs' related power)
     because STA books 0.5 CL V^2 a transition as switching power although the power clock
     recovers that charge: clock pins + switching + internal = E_rand(CL) a cycle. Values are
     negative. report_power takes an output's activity from set_power_activity -global only
     (activities start at non-clock inputs and the outputs' only arcs come from PCL: a -pins
     activity never reaches them); -density 1/period (each rail pulses in half the cycles,
     one pulse a cycle over X and X_N) gives the cells' energy at random data at their loads;
     without it the outputs count nothing and report_power is the alternating 0 pF energy.
     The cell evaluates its inputs while PCH rises; an output that evaluates to 1 follows PCL:
     it rises with PCL (timing_type rising_edge, related_pin PCL: cell_rise, rise_transition)
     and returns to zero with PCL (falling_edge: cell_fall, fall_transition). Thresholds: 50 %
     (delay) and 20-80 % (transition) of VDL on PCL and on the outputs. Tables: one PCL
     transition (the ramp of the characterisation T, 0.6 T 20-80 %) x output load.
     Every input rail: setup_rising and hold_rising against PCH, 50 % to 50 %, characterised by
     moving the input's rising ramp later (setup) or its falling ramp earlier (hold) until the
     function test fails. max_capacitance of an output: the largest load at which it still
     reaches the stated swing; max_transition: its largest transition up to that load; the
     inputs and the power-clock pins take the largest DSCRL output max_transition of the library
     (they are driven by DSCRL outputs and the power clocks). Outputs carry no function
     attribute: X is the registered logic of the inputs gated by PCL (lib/splitclock_sc12t.v). */"""


DSCRL_RAIL = "DSCRL_VPWR"      # voltage_map name of the DSCRL cells' VPWR = VPB rail


def dscrl_templates(slews, loads) -> list[str]:
    """The DSCRL cells' supply (voltage_map DSCRL_VPWR at their VPWR = VPB level) and the DSCRL
    tables' templates: delay and energy (PCL/PCH transition x load), constraints."""
    from .. import oppoints
    out = [f"  voltage_map ({DSCRL_RAIL}, {oppoints.dscrl_point().vpwr:g});"]
    for kind, name, var1 in (("lu_table_template", "dscrl_delay", "input_net_transition"),
                             ("power_lut_template", "dscrl_energy", "input_transition_time")):
        out += [f"  {kind} ({name}) {{", f"    variable_1 : {var1};",
                "    variable_2 : total_output_net_capacitance;",
                f'    index_1 ("{_row(slews)}");', f'    index_2 ("{_row(loads)}");', "  }"]
    out += ["  lu_table_template (dscrl_constraint) {", "    variable_1 : constrained_pin_transition;",
            "    variable_2 : related_pin_transition;", f'    index_1 ("{_row(slews)}");',
            f'    index_2 ("{_row(slews)}");', "  }"]
    return out


def _dscrl_max_transition(dscrl: list[dict]) -> float:
    """The largest output max_transition of the DSCRL cells: the limit of their input and
    power-clock pins."""
    return max(lim["max_transition"] for c in dscrl for lim in c["tables"]["limits"].values())


def output_energy(tabs: dict, loads) -> list[float]:
    """internal_power of a DSCRL output per transition (pJ) at each load (pF): half of what a
    cycle at random data, E_rand(CL) = (E(CL) + E_repeat(CL)) / 2 of both power clocks, takes
    beyond the clock pins' E_PCH(0) + E_PCL(0), less the 0.5 CL V^2 STA books as switching
    power (V: the DSCRL_VPWR rail), see DSCRL_NOTE."""
    from .. import oppoints
    from ..errors import CellAuditError
    if not loads or loads[0] != 0.0:
        raise CellAuditError(f"DSCRL energy tables need 0 pF as their first load (got {list(loads)})")
    if any("energy_repeat" not in tabs[p] for p in ("PCH", "PCL")):
        raise CellAuditError("DSCRL energy tables without the repeated-value energy (energy_repeat): "
                             "characterise again (char/dscrl_lib.py)")
    v = oppoints.dscrl_point().vpwr
    e0 = tabs["PCH"]["energy"][0] + tabs["PCL"]["energy"][0]
    rand = [(a + b + c + d) / 2 for a, b, c, d in zip(tabs["PCH"]["energy"], tabs["PCH"]["energy_repeat"],
                                                     tabs["PCL"]["energy"], tabs["PCL"]["energy_repeat"])]
    return [(e - e0) / 2 - 0.5 * cl * v * v for e, cl in zip(rand, loads)]


def dscrl_cell_group(c: dict, slews, loads, in_max_transition: float) -> list[str]:
    """c: name, area, ports, pins {name: dir}, functions {out: expr} (comment only),
    tables {out: {kind: [per load]}, PCH/PCL: {energy: [per load] pJ}, limits {out:
    {max_capacitance, max_transition}}, constraints {setup, hold} ns}, capacitance {pin: pF}."""
    fn = "; ".join(f"{o} = {e}" for o, e in c["functions"].items())
    tabs = c["tables"]
    out = [f"  cell ({c['name']}) {{", *_inputs(c), f"    /* {fn}, launched by PCL rise, zero while PCL is low */",
           f"    area : {c['area']:.4f};"]
    groups = _pg_pins(c["ports"], {"VPWR": DSCRL_RAIL, "VPB": DSCRL_RAIL})
    cap = c.get("capacitance", {})
    for pin in ("PCH", "PCL"):
        half = [e / 2 for e in tabs[pin]["energy"]]
        groups[pin] = g = [f"    pin ({pin}) {{", "      direction : input;", "      clock : true;",
                '      related_power_pin : "VPWR";', '      related_ground_pin : "VGND";',
                f"      capacitance : {cap.get(pin, 0.0):.6g};",
                f"      max_transition : {in_max_transition:.6g};",
                "      internal_power () {"]
        for k in ("rise_power", "fall_power"):
            g += _table(k, "dscrl_energy", slews, loads, [half])
        g += ["      }", "    }"]
    cons = tabs["constraints"]
    load_energy = output_energy(tabs, loads)
    for pin, direction in c["pins"].items():
        lines = [f"    pin ({pin}) {{", f"      direction : {direction.lower()};",
                 '      related_power_pin : "VPWR";', '      related_ground_pin : "VGND";']
        if direction == "INPUT":
            v = cap.get(pin, 0.0)
            lines += [f"      capacitance : {v:.6g};", f"      rise_capacitance : {v:.6g};",
                      f"      fall_capacitance : {v:.6g};",
                      f"      max_transition : {in_max_transition:.6g};"]
            for ttype, val in (("setup_rising", cons["setup"]), ("hold_rising", cons["hold"])):
                lines += ["      timing () {", '        related_pin : "PCH";',
                          f"        timing_type : {ttype};"]
                for k in ("rise_constraint", "fall_constraint"):
                    lines += _table(k, "dscrl_constraint", slews, slews, [[val] * len(slews)])
                lines.append("      }")
        else:
            t = tabs[pin]
            lim = tabs["limits"][pin]
            lines += [f"      max_capacitance : {lim['max_capacitance']:.6g};",
                      f"      max_transition : {lim['max_transition']:.6g};"]
            for ttype, kinds in (("rising_edge", ("cell_rise", "rise_transition")),
                                 ("falling_edge", ("cell_fall", "fall_transition"))):
                lines += ["      timing () {", '        related_pin : "PCL";',
                          f"        timing_type : {ttype};"]
                for k in kinds:
                    lines += _table(k, "dscrl_delay", slews, loads, [t[k]])
                lines.append("      }")
            lines += ["      internal_power () {", '        related_pin : "PCL";']
            for k in ("rise_power", "fall_power"):
                lines += _table(k, "dscrl_energy", slews, loads, [load_energy])
            lines.append("      }")
        lines.append("    }")
        groups[pin] = lines
    out += _in_port_order(c["ports"], groups, c["name"])
    out.append("  }")
    return out


def dscrl_groups(dscrl: list[dict], slews, loads) -> list[str]:
    """The note and every DSCRL cell group of one library."""
    mt = _dscrl_max_transition(dscrl)
    out = [DSCRL_NOTE]
    for c in dscrl:
        out += dscrl_cell_group(c, slews, loads, mt)
    return out


def library(name: str, corner: tuple, cells: list[dict], max_transition: float, slews, load_fractions,
            dscrl: list[dict] | None = None, dscrl_slews=(), dscrl_loads=(),
            dscrl_absent: str | None = None, cons_slews=()) -> str:
    """The library text: header at the corner (model, temp, vdd), the static cells, then the
    DSCRL cells (or a comment saying why there are none at this corner)."""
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
            "  default_leakage_power_density : 0;", f"  default_max_transition : {max_transition:g};"]
    for pg in ("VPWR", "VPB"):
        head.append(f"  voltage_map ({pg}, {vdd});")
    for pg in ("VGND", "VNB"):
        head.append(f"  voltage_map ({pg}, 0);")
    # every table carries its own index_2 (the load axis is scaled to each output's
    # max_capacitance); the templates hold the slews and the load fractions of that scaling
    # (ABC's Liberty reader needs template indices)
    for kind, name, var1 in (("lu_table_template", "delay_template", "input_net_transition"),
                             ("power_lut_template", "energy_template", "input_transition_time")):
        head += [f"  {kind} ({name}) {{", f"    variable_1 : {var1};",
                 "    variable_2 : total_output_net_capacitance;",
                 f'    index_1 ("{_row(slews)}");', f'    index_2 ("{_row(load_fractions)}");', "  }"]
    seq = [c for c in cells if c.get("seq")]
    if seq:
        head += ["  lu_table_template (constraint_template) {", "    variable_1 : related_pin_transition;",
                 "    variable_2 : constrained_pin_transition;",
                 f'    index_1 ("{_row(cons_slews)}");', f'    index_2 ("{_row(cons_slews)}");', "  }",
                 "  power_lut_template (pin_energy_template) {", "    variable_1 : input_transition_time;",
                 f'    index_1 ("{_row(slews)}");', "  }"]
    if dscrl:
        head += dscrl_templates(dscrl_slews, dscrl_loads)
    body = []
    for c in cells:
        if not c.get("seq"):
            body += cell_group(c, max_transition)
    if seq:
        body.append(SEQ_NOTE)
        for c in seq:
            body += seq_cell_group(c, max_transition, cons_slews)
    if dscrl:
        body += dscrl_groups(dscrl, dscrl_slews, dscrl_loads)
    elif dscrl_absent:
        body.append(f"  /* {dscrl_absent} */")
    return "\n".join(head + body + ["}"]) + "\n"
