"""The one generator of DSCRL power-clock sources (trapezoidal PWL), used by every bench.

A clock system is `n_parts` equal parts of length T per period. Each clock is a trapezoid given
by the part in which it ramps up, how many parts it holds high, then one part ramping down, and
it is low for the rest of the period. Parts are numbered 1..n_parts as in the paper (t1..t8).

Asymmetric 4-phase clock (paper Sec. 2; its Fig. 2(a) is absent, derivation below and in
cells/dscrl_buf/README.md):
  * "During [t4, t6] ... CL follows PCL1": PCL1 ramps up in t4, holds in t5, ramps down in t6.
  * "The information is transferred to the next ... cell during the 5th period": the PCL1
    plateau is t5.
  * "During the 7th period, t7, PCH1 begins to decrease till zero": PCH1 ramps down in t7.
  * PCH1 must be high for the whole PCL1 pulse (N3/N4 need VDH > VDL + Vtn on their gates),
    so PCH1 is high over t4..t6 at least.
  * Phase 2 is phase 1 shifted by half a period (4T): PCL2 ramps up in t8, holds in t1, ramps
    down in t2. A phase-1 cell takes its inputs from a phase-2 cell, so PCH1 must evaluate
    (ramp up) while those inputs are on their plateau: PCH1 ramps up in t1. It is then high
    t2..t6 (5 parts), ramps down in t7 and is low in t8 only, when the inputs ramp up and the
    input pair can discharge the node left at |Vtp|. The node A/B voltage "changes with PCH1"
    over [t1, t8], as the text says.
  => PCH1: up t1, high t2-t6, down t7, low t8.   PCL1: low t1-t3, up t4, high t5, down t6, low t7-t8.
     PCH2/PCL2: the same shifted by 4 parts (PCH2 up t5 during the PCL1 plateau).
  The clock is asymmetric: PCH is high 5T per 8T, PCL only T.

6-phase clock (the comparison of `make phase2`; period 6T, three phases shifted by 2T, each stage evaluating on the
plateau of the previous stage's PCL in the same way):
  PCHk: up t(1+2(k-1)), high 3 parts, down, low 1 part.  PCLk: up t(2+2(k-1)), high 1, down 1.

The input of a phase-k cell is driven like the output of the previous phase (k-1, cyclic):
a PCL-shaped pulse of the previous phase, gated by the data bit of that cycle (`data_pwl`).
"""
from __future__ import annotations

from dataclasses import dataclass

from ..errors import CellAuditError

VDH_DEFAULT = 1.8


@dataclass(frozen=True)
class Trapezoid:
    """Ramp up during part `up` (1-based), stay high `high` parts, ramp down during one part."""
    up: int
    high: int


@dataclass(frozen=True)
class ClockSystem:
    name: str
    n_parts: int
    n_phases: int
    pch: tuple[Trapezoid, ...]   # one per phase
    pcl: tuple[Trapezoid, ...]

    def period(self, t_part: float) -> float:
        return self.n_parts * t_part

    def prev_phase(self, phase: int) -> int:
        """Phase (1-based) whose PCL drives the inputs of a phase-`phase` cell."""
        return (phase - 2) % self.n_phases + 1


def _shifted(base: Trapezoid, shift: int, n: int) -> Trapezoid:
    return Trapezoid(up=(base.up - 1 + shift) % n + 1, high=base.high)


FOUR_PHASE = ClockSystem(
    name="4phase", n_parts=8, n_phases=2,
    pch=(Trapezoid(1, 5), _shifted(Trapezoid(1, 5), 4, 8)),
    pcl=(Trapezoid(4, 1), _shifted(Trapezoid(4, 1), 4, 8)),
)

SIX_PHASE = ClockSystem(
    name="6phase", n_parts=6, n_phases=3,
    pch=tuple(_shifted(Trapezoid(1, 3), 2 * k, 6) for k in range(3)),
    pcl=tuple(_shifted(Trapezoid(2, 1), 2 * k, 6) for k in range(3)),
)

SYSTEMS = {"4phase": FOUR_PHASE, "6phase": SIX_PHASE}


def get_system(name: str) -> ClockSystem:
    try:
        return SYSTEMS[name]
    except KeyError:
        raise CellAuditError(f"clocks: unknown clock system '{name}' (known: {', '.join(SYSTEMS)})") from None


def trapezoid_level(tr: Trapezoid, n_parts: int, part: int) -> str:
    """'up', 'high', 'down' or 'low' for part `part` (1-based) of the period."""
    k = (part - tr.up) % n_parts  # 0 = the rising part
    if k == 0:
        return "up"
    if 1 <= k <= tr.high:
        return "high"
    if k == tr.high + 1:
        return "down"
    return "low"


def _points(tr: Trapezoid, n: int, t: float, amp: float, cycles: int,
            gate: list[bool] | None = None, rise_shift: float = 0.0,
            fall_shift: float = 0.0) -> list[tuple[float, float]]:
    """PWL corner points of a trapezoid train: 0 V at t=0, then the pulse rising in part `tr.up`
    of each cycle 0..cycles-1 (no pulse before t=0, so every clock starts from rest).

    `gate[c]` False suppresses the pulse that rises in cycle c (a data 0). `rise_shift` /
    `fall_shift` (s) move every rising / falling ramp later (negative: earlier): the input
    timing of the DSCRL setup / hold search (dscrl_lib)."""
    if tr.high + 2 > n:
        raise CellAuditError(f"clocks: trapezoid up={tr.up} high={tr.high} does not fit {n} parts")
    if rise_shift - fall_shift >= tr.high * t:
        raise CellAuditError(f"clocks: shifts {rise_shift:g}/{fall_shift:g} s leave no plateau")
    pts: list[tuple[float, float]] = [(0.0, 0.0)]
    for c in range(cycles):
        if gate is not None and not (c < len(gate) and gate[c]):
            continue
        k0 = c * n + (tr.up - 1)          # in units of T
        for dk, v, sh in ((0, 0.0, rise_shift), (1, amp, rise_shift), (1 + tr.high, amp, fall_shift),
                          (2 + tr.high, 0.0, fall_shift)):
            tt = round((k0 + dk) * t + sh, 15)
            if pts and tt <= pts[-1][0]:
                continue                  # t=0 corner already present
            pts.append((tt, v))
    return pts


def _pwl(points: list[tuple[float, float]]) -> str:
    return "pwl(" + " ".join(f"{t:.6g} {v:.6g}" for t, v in points) + ")"


def source_lines(system: ClockSystem | str, t_part: float, vdh: float, vdl: float, cycles: int,
                 prefix: str = "", suffix: str = "") -> list[str]:
    """SPICE voltage sources `V<prefix>PCHk<suffix> <prefix>pchk<suffix> 0 pwl(...)` for every
    phase k, PCH with amplitude vdh and PCL with amplitude vdl, `cycles` periods long."""
    sys_ = get_system(system) if isinstance(system, str) else system
    if t_part <= 0 or cycles < 1:
        raise CellAuditError(f"clocks: bad T={t_part} or cycles={cycles}")
    lines = []
    for k in range(sys_.n_phases):
        for kind, tr, amp in (("pch", sys_.pch[k], vdh), ("pcl", sys_.pcl[k], vdl)):
            node = f"{prefix}{kind}{k + 1}{suffix}"
            lines.append(f"V{node} {node} 0 {_pwl(_points(tr, sys_.n_parts, t_part, amp, cycles))}")
    return lines


def sample_offset(system: ClockSystem | str, phase: int) -> int:
    """Cycle in which a phase-`phase` cell evaluates the previous phase's pulse of cycle 0
    (1 when that PCL pulse rises in the part before PCH's rise across the period boundary)."""
    sys_ = get_system(system) if isinstance(system, str) else system
    tr = sys_.pcl[sys_.prev_phase(phase) - 1]
    return 1 if tr.up > sys_.pch[phase - 1].up else 0


def data_pwl(system: ClockSystem | str, phase: int, t_part: float, amp: float,
             bits: list[bool], rise_shift: float = 0.0, fall_shift: float = 0.0) -> str:
    """PWL of one input rail of a phase-`phase` cell, driven as the previous phase's output
    would be: the previous phase's PCL pulse of cycle c is present iff bits[c]. The cell
    evaluates bits[c] in cycle c + sample_offset(); its PCH rises on that pulse's plateau."""
    sys_ = get_system(system) if isinstance(system, str) else system
    tr = sys_.pcl[sys_.prev_phase(phase) - 1]
    n = sys_.n_parts
    plateau = tr.up % n + 1
    if plateau != sys_.pch[phase - 1].up:
        raise CellAuditError(f"clocks: {sys_.name} phase {phase}: previous PCL plateau t{plateau} "
                             f"is not the PCH rising part t{sys_.pch[phase - 1].up}")
    return _pwl(_points(tr, n, t_part, amp, len(bits), gate=[bool(b) for b in bits],
                        rise_shift=rise_shift, fall_shift=fall_shift))


def evaluation_window(system: ClockSystem | str, phase: int, t_part: float, cycle: int
                      ) -> tuple[float, float, float, float]:
    """(rise_start, plateau_start, plateau_end, fall_end) of PCL<phase> in cycle `cycle`
    (0-based), i.e. when a phase-`phase` cell's outputs carry the result of that cycle."""
    sys_ = get_system(system) if isinstance(system, str) else system
    tr = sys_.pcl[phase - 1]
    # the PCL pulse after PCH's rise in this cycle
    t_up_pch = cycle * sys_.n_parts + (sys_.pch[phase - 1].up - 1)
    k = (tr.up - sys_.pch[phase - 1].up) % sys_.n_parts
    t0 = (t_up_pch + k) * t_part
    return (t0, t0 + t_part, t0 + (1 + tr.high) * t_part, t0 + (2 + tr.high) * t_part)


def table(system: ClockSystem | str) -> str:
    """Text table of each clock's state in each part (for docs and review)."""
    sys_ = get_system(system) if isinstance(system, str) else system
    n = sys_.n_parts
    sym = {"up": "/", "high": "-", "down": "\\", "low": "_"}
    rows = ["clock  " + " ".join(f"t{i}" for i in range(1, n + 1))]
    for k in range(sys_.n_phases):
        for kind, tr in (("PCH", sys_.pch[k]), ("PCL", sys_.pcl[k])):
            rows.append(f"{kind}{k + 1}   " + " ".join(f"{sym[trapezoid_level(tr, n, p)]:>2}"
                                                      for p in range(1, n + 1)))
    return "\n".join(rows)


def validate(system: ClockSystem | str) -> list[str]:
    """Timing rules a DSCRL clock system must keep (empty list = good):
      1. each PCLk pulse (ramp up, plateau, ramp down) lies inside PCHk's high plateau
         (N3/N4 gates at VDH while they pass PCL);
      2. the previous phase's PCL plateau is PCHk's rising part (inputs valid on evaluation);
      3. PCHk is low for at least one part (the cell resets between evaluations);
      4. PCHk is not still high when its inputs next rise ... i.e. the previous PCL's ramp up
         falls in a part where PCHk is low (otherwise new data would disturb a held result)."""
    sys_ = get_system(system) if isinstance(system, str) else system
    n = sys_.n_parts
    errs = []
    for k in range(1, sys_.n_phases + 1):
        pch, pcl = sys_.pch[k - 1], sys_.pcl[k - 1]
        prev = sys_.pcl[sys_.prev_phase(k) - 1]
        for part in range(1, n + 1):
            if trapezoid_level(pcl, n, part) != "low" and trapezoid_level(pch, n, part) != "high":
                errs.append(f"{sys_.name}: PCL{k} is not low in t{part} while PCH{k} is not high")
        plateau = [p for p in range(1, n + 1) if trapezoid_level(prev, n, p) == "high"]
        if plateau != [pch.up]:
            errs.append(f"{sys_.name}: previous PCL plateau {plateau} is not PCH{k}'s rising part t{pch.up}")
        if not any(trapezoid_level(pch, n, p) == "low" for p in range(1, n + 1)):
            errs.append(f"{sys_.name}: PCH{k} is never low")
        rise = [p for p in range(1, n + 1) if trapezoid_level(prev, n, p) == "up"]
        if any(trapezoid_level(pch, n, p) != "low" for p in rise):
            errs.append(f"{sys_.name}: inputs of phase {k} rise (t{rise}) while PCH{k} is not low")
    return errs
