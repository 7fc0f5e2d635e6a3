"""DSCRL characterisation for the Liberty views, on the RC-extracted netlists, through the one
DSCRL bench (char/dscrl_bench.py) at the operating point of tech/sky130/operating_points.yaml.

A DSCRL cell is a pipeline stage powered by two power clocks (cells/dscrl_buf/README.md):
PCH (amplitude VDH) evaluates the dual-rail inputs when it rises, PCL (amplitude VDL) carries
the result to the load. An output that evaluates to 1 follows PCL: it rises with PCL's rising
ramp and returns to zero with PCL's falling ramp; the other rail is clamped at 0 throughout.
Per cell and corner (T = dscrl.t_char, loads LOADS_PF):

  * timing, both outputs: rising_edge PCL -> X (X_N): cell_rise / rise_transition; falling_edge
    PCL -> X (X_N): cell_fall / fall_transition. Delay thresholds 50 % of VDL on PCL and the
    output, transitions 20-80 % of VDL; one PCL transition per table (the ramp of T: 0.6 T);
  * energy per cycle E_PCH, E_PCL against the load on X and X_N (the bench's energy: net energy
    from each power-clock source, inputs alternating X = 1 / X = 0), for internal_power on the
    PCH and PCL pins; the same deck as the CL sweep's and phase 2's (dscrl_bench.characterise);
  * the same energies with the output repeating its value (`repeat_energy`: inputs held, X = 1
    every cycle and X = 0 every cycle, mean of the two): a cell whose value does not change
    leaves its internal nodes where they are and takes about a quarter of the alternating
    E_PCH (dscrl_buf at tt, 0 pF: 1.38 against 6.04 fJ). With both, the outputs' internal_power
    gives report_power the energy at random data (a change every other cycle), see
    views/liberty.py DSCRL_NOTE;
  * output swing at every load: max_capacitance = the largest load at which the output that
    evaluates to 1 still reaches the stated swing (SWING_HIGH_FRAC of VDL), max_transition = the
    output's largest transition up to that load;
  * setup / hold of every input rail against PCH rising (`constraints`): the input rails' rising
    ramps moved later (setup) or their falling ramps earlier (hold) until the function test
    (policy alternate, every cycle against the stated swing) fails, by bisection; the
    constraint is the input's 50 % point to PCH's 50 % point at the last passing shift;
  * pin capacitance (policy all_values): each input rail's charge on its first rising ramp / VDL,
    PCH's on its rising ramp / VDH, PCL's on its rising ramp / VDL minus the load.
"""
from __future__ import annotations

import time
from dataclasses import dataclass
from pathlib import Path

from .. import oppoints
from ..errors import CellAuditError
from ..oppoints import DscrlPoint
from . import dscrl_bench as bench
from .dscrl_bench import GateSpec

SLEW_FRAC = 0.6                 # 20-80 % of a linear ramp of length T
LOADS_PF = (0.0, 0.005, 0.02, 0.05, 0.1, 0.2)   # 0: OpenSTA takes a clock pin's energy there
KINDS = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
CONSTRAINT_CL_PF = 0.1          # load of the setup / hold search
CONSTRAINT_STEPS = 4            # bisection steps over 0..T: resolution T / 16
gate_spec = bench.cell_spec     # the DSCRL cell's GateSpec (one definition, in the bench)


def pcl_slew_ns(t: float | None = None) -> float:
    return SLEW_FRAC * (t if t is not None else oppoints.dscrl_point().t) * 1e9


def func_of(expr: str):
    """A Python truth function f(*bits) of a `logic:` expression, its inputs (sorted) as f.names
    (char/boolexpr.py parses it)."""
    from . import boolexpr
    node = boolexpr.parse(expr, "logic")
    names = sorted(node.names())

    def f(*bits):
        return bool(node.eval({n: int(bool(b)) for n, b in zip(names, bits)}))
    f.names = names
    return f


@dataclass
class DscrlTables:
    cell: str
    corner: str
    loads: tuple
    slew_ns: float
    tables: dict            # {out: {kind: [per load] ns}, 'PCH'|'PCL': {'energy': [per load] pJ},
                            #  'limits': {out: {max_capacitance pF, max_transition ns}},
                            #  'constraints': {'setup': ns, 'hold': ns}}
    capacitance: dict       # {pin: pF}
    seconds: float


def _shift_passes(spec: GateSpec, op: DscrlPoint, work: Path, shift: tuple[float, float],
                  name: str) -> bool:
    seq = bench.stimulus(spec, "alternate", op.system).values
    r = bench.function_test(spec, work, op, CONSTRAINT_CL_PF, seq=seq, shift=shift, name=name)
    return r.passed


def constraints(spec: GateSpec, op: DscrlPoint, work: Path, steps: int = CONSTRAINT_STEPS
                ) -> dict:
    """Setup and hold (ns) of the input rails against PCH rising, 50 % to 50 %. At the clock
    system's own timing an input's 50 % point is T before PCH's (setup side: its ramp ends when
    PCH's begins) and its falling 50 % point T after (hold side). The largest shift d (bisection
    over 0..T) at which the cell still passes gives setup = T - d_rise, hold = T - d_fall."""
    t = op.t
    if not _shift_passes(spec, op, work, (0.0, 0.0), f"cons_{spec.cell}_{op.corner}_nominal"):
        raise CellAuditError(f"{spec.cell}: fails its function test at {op.label()} with nominal "
                             f"input timing: no setup/hold to characterise")
    out = {}
    for kind in ("setup", "hold"):
        lo, hi = 0.0, t          # lo passes; hi is not known to pass
        for k in range(steps):
            mid = (lo + hi) / 2
            shift = (mid, 0.0) if kind == "setup" else (0.0, -mid)
            if _shift_passes(spec, op, work, shift, f"cons_{spec.cell}_{op.corner}_{kind}{k}"):
                lo = mid
            else:
                hi = mid
        out[kind] = (t - lo) * 1e9
    return out


def repeat_energy(spec: GateSpec, op: DscrlPoint, work: Path, loads, name: str) -> dict:
    """{'PCH'|'PCL': [per load] pJ}: the energy per cycle with the output repeating its value,
    the mean of X = 1 every cycle and X = 0 every cycle (inputs held), the bench's window."""
    one, zero = bench.one_and_zero(spec)
    n = bench.SETTLE + 4                       # the measured periods and the ramp after them
    runs = [bench.characterise(spec, work, op, loads, name=f"{name}_repeat{k}",
                               stim=bench.Stimulus(f"repeat_{k}", (v,) * n), measures=("energy", "swing"))
            for k, v in ((1, one), (0, zero))]
    return {"PCH": [(a.e_pch + b.e_pch) / 2 * 1e12 for a, b in zip(*runs)],
            "PCL": [(a.e_pcl + b.e_pcl) / 2 * 1e12 for a, b in zip(*runs)]}


def characterise(spec: GateSpec, corner: str, work: Path, loads=LOADS_PF, t: float | None = None,
                 vdl: float | None = None, name: str | None = None) -> DscrlTables:
    """Every Liberty figure of one DSCRL cell at one corner (name or model section)."""
    t0 = time.monotonic()
    op = oppoints.dscrl_point(corner, t=t, vdl=vdl)
    name = name or f"{spec.cell}_dscrl_{op.corner}"
    pts = bench.characterise(spec, work, op, loads, name=name)
    tabs: dict = {o: {k: [p.timing[o][k] * 1e9 for p in pts] for k in KINDS} for o in ("X", "X_N")}
    rep = repeat_energy(spec, op, work, loads, name)
    tabs["PCH"] = {"energy": [p.e_pch * 1e12 for p in pts], "energy_repeat": rep["PCH"]}
    tabs["PCL"] = {"energy": [p.e_pcl * 1e12 for p in pts], "energy_repeat": rep["PCL"]}
    limits = {}
    for o, attr in (("X", "x_high"), ("X_N", "xn_high")):
        ok = [j for j, p in enumerate(pts) if getattr(p, attr) >= bench.SWING_HIGH_FRAC * op.vdl]
        if not ok or ok[0] != 0:
            raise CellAuditError(f"{spec.cell}: {o} misses the stated swing at the smallest load "
                                 f"{loads[0]:g} pF ({op.label()})")
        j = max(k for k in ok if all(i in ok for i in range(k + 1)))
        limits[o] = {"max_capacitance": loads[j],
                     "max_transition": max(tabs[o][k][i] for k in ("rise_transition", "fall_transition")
                                           for i in range(j + 1))}
    tabs["limits"] = limits
    tabs["constraints"] = constraints(spec, op, work)
    cap, _ = bench.pin_capacitance(spec, work, op, loads[0], name=f"{name}_pincap")
    return DscrlTables(spec.cell, op.corner, tuple(loads), pcl_slew_ns(op.t), tabs, cap,
                       time.monotonic() - t0)


def energy_table(lib_path: Path, full: str, pin: str) -> dict:
    """{index_1, index_2, values} of the energy per cycle (pJ) of `pin` (PCH or PCL) of DSCRL
    cell `full` in a Liberty: the sum of its internal_power rise_power and fall_power tables."""
    from ..views.liberty_read import parse
    lib = parse(lib_path)
    cells = lib.find("cell", full)
    pins = cells[0].find("pin", pin) if cells else []
    pw = pins[0].find("internal_power") if pins else []
    if not pw:
        raise CellAuditError(f"{full}: {lib_path}: no internal_power on pin {pin}")
    r, f = (pw[0].find(k) for k in ("rise_power", "fall_power"))
    if not r or not f:
        raise CellAuditError(f"{full}: {lib_path}: pin {pin} needs rise_power and fall_power")
    r, f = r[0].table(), f[0].table()
    return {"index_1": r["index_1"], "index_2": r["index_2"],
            "values": [[a + b for a, b in zip(x, y)] for x, y in zip(r["values"], f["values"])]}


def output_energy_table(lib_path: Path, full: str, out: str) -> dict:
    """{index_1, index_2, values} of the internal_power per transition (pJ) of output `out` of
    DSCRL cell `full` (its group related to PCL; rise_power, equal to fall_power)."""
    from ..views.liberty_read import parse
    cells = parse(lib_path).find("cell", full)
    pins = cells[0].find("pin", out) if cells else []
    pw = [g for g in (pins[0].find("internal_power") if pins else [])
          if g.attrs.get("related_pin", "").strip('"') == "PCL"]
    if not pw or not pw[0].find("rise_power"):
        raise CellAuditError(f"{full}: {lib_path}: no internal_power related to PCL on output {out}")
    return pw[0].find("rise_power")[0].table()


def scaled_energy_copy(lib_path: Path, out: Path, pin: str, factor: float,
                       cells: list[str] | None = None) -> Path:
    """A damaged copy of a Liberty for the tests: the internal_power tables of pin `pin` (PCH or
    PCL) of the DSCRL cells `cells` (full names; default every DSCRL cell) scaled by `factor`."""
    import re
    text = Path(lib_path).read_text()
    names = cells or re.findall(r"^  cell \((\w*dscrl_\w+)\) {", text, re.M)
    for full in names:
        start = text.index(f"cell ({full})")
        a = text.index(f"pin ({pin}) {{", start)
        b = text.index("\n    }\n", a)

        def scale(m):
            return 'values ("' + ", ".join(f"{float(v) * factor + 0.0:.6g}" for v in m.group(1).split(",")) + '")'
        text = text[:a] + re.sub(r'values \("([^"]*)"\)', scale, text[a:b]) + text[b:]
    out = Path(out)
    out.write_text(text)
    return out
