"""The shared power-clock generator: the derived 4-phase schedule, the 6-phase one, the PWL
text and the timing rules (each rule with a damaged clock that must break it)."""
import re

import pytest

from cellaudit.char import clocks
from cellaudit.errors import CellAuditError

T = 1e-9


def pwl_points(line: str) -> list[tuple[float, float]]:
    nums = [float(x) for x in re.search(r"pwl\(([^)]*)\)", line).group(1).split()]
    return list(zip(nums[0::2], nums[1::2]))


def value_at(pts, t):
    for (t0, v0), (t1, v1) in zip(pts, pts[1:]):
        if t0 <= t <= t1:
            return v0 + (v1 - v0) * (t - t0) / (t1 - t0)
    return pts[-1][1]


def sources(system="4phase", vdl=1.0, cycles=3):
    return {l.split()[1]: pwl_points(l) for l in clocks.source_lines(system, T, 1.8, vdl, cycles)}


def level(pts, part, cycle=1, n=8):
    """Value at the middle of part `part` (1-based) of `cycle`, and at its start and end."""
    t0 = (cycle * n + part - 1) * T
    return value_at(pts, t0 + 0.02 * T), value_at(pts, t0 + 0.5 * T), value_at(pts, t0 + 0.98 * T)


def state(pts, part, amp, cycle=1, n=8):
    a, m, b = level(pts, part, cycle, n)
    if a < 0.1 * amp and b > 0.9 * amp:
        return "up"
    if a > 0.9 * amp and b < 0.1 * amp:
        return "down"
    if min(a, m, b) > 0.99 * amp:
        return "high"
    if max(a, m, b) < 0.01 * amp:
        return "low"
    return "?"


def test_four_phase_schedule_as_derived():
    s = sources()
    want = {
        "pch1": ["up", "high", "high", "high", "high", "high", "down", "low"],
        "pcl1": ["low", "low", "low", "up", "high", "down", "low", "low"],
        "pch2": ["high", "high", "down", "low", "up", "high", "high", "high"],
        "pcl2": ["high", "down", "low", "low", "low", "low", "low", "up"],
    }
    for name, states in want.items():
        amp = 1.8 if name.startswith("pch") else 1.0
        got = [state(s[name], p, amp) for p in range(1, 9)]
        assert got == states, name


def test_period_and_amplitudes():
    s = sources(vdl=0.85, cycles=4)
    assert max(v for _, v in s["pch1"]) == pytest.approx(1.8)
    assert max(v for _, v in s["pcl1"]) == pytest.approx(0.85)
    rises = [t0 for (t0, v0), (t1, v1) in zip(s["pcl1"], s["pcl1"][1:]) if v0 == 0 and v1 > 0]
    assert [b - a for a, b in zip(rises, rises[1:])] == pytest.approx([8 * T] * 3)
    assert all(v == 0 for t, v in (p[0] for p in s.values()))   # every clock starts at rest


def test_six_phase_schedule():
    s = sources("6phase", cycles=3)
    assert len(s) == 6
    for k in (1, 2, 3):
        pch = [state(s[f"pch{k}"], p, 1.8, n=6) for p in range(1, 7)]
        pcl = [state(s[f"pcl{k}"], p, 1.0, n=6) for p in range(1, 7)]
        assert pch.count("high") == 3 and pch.count("low") == 1
        assert pcl.count("high") == 1 and pcl.count("low") == 3
    assert clocks.get_system("6phase").period(T) == pytest.approx(6 * T)
    assert clocks.validate("6phase") == []


def test_data_follows_previous_phase_pcl():
    bits = [True, False, True]
    pts = pwl_points(clocks.data_pwl("4phase", 1, T, 0.9, bits))
    off = clocks.sample_offset("4phase", 1)
    for c, b in enumerate(bits):
        # the PCH1 rising part of the evaluation cycle sees the pulse's plateau
        t_rise = ((c + off) * 8) * T
        assert value_at(pts, t_rise + 0.5 * T) == pytest.approx(0.9 if b else 0.0)


def test_evaluation_window_is_pcl1_pulse():
    s = sources()
    rs, ps, pe, fe = clocks.evaluation_window("4phase", 1, T, 1)
    assert value_at(s["pcl1"], rs) == pytest.approx(0) and value_at(s["pcl1"], ps) == pytest.approx(1.0)
    assert value_at(s["pcl1"], pe) == pytest.approx(1.0) and value_at(s["pcl1"], fe) == pytest.approx(0)


def test_validate_good_systems():
    assert clocks.validate("4phase") == []


@pytest.mark.parametrize("bad, rule", [
    # PCL1 moved one part later: ramps down while PCH1 already ramps down (rule 1)
    (dict(pcl=(clocks.Trapezoid(5, 1), clocks.Trapezoid(1, 1))), "not high"),
    # PCH1 rises one part late: the input plateau is missed (rule 2)
    (dict(pch=(clocks.Trapezoid(2, 4), clocks.Trapezoid(5, 5))), "rising part"),
    # PCH held high 6 parts: never low, inputs rise while it is high (rules 3, 4)
    (dict(pch=(clocks.Trapezoid(1, 6), clocks.Trapezoid(5, 6))), "never low"),
])
def test_validate_catches_damaged_clocks(bad, rule):
    import dataclasses
    damaged = dataclasses.replace(clocks.FOUR_PHASE, **bad)
    errs = clocks.validate(damaged)
    assert any(rule in e for e in errs), errs


def test_data_pwl_refuses_misaligned_system():
    import dataclasses
    damaged = dataclasses.replace(clocks.FOUR_PHASE, pch=(clocks.Trapezoid(2, 4), clocks.Trapezoid(6, 4)))
    with pytest.raises(CellAuditError):
        clocks.data_pwl(damaged, 1, T, 1.0, [True])


def test_bad_arguments():
    with pytest.raises(CellAuditError):
        clocks.get_system("5phase")
    with pytest.raises(CellAuditError):
        clocks.source_lines("4phase", 0.0, 1.8, 1.0, 2)
