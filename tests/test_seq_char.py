"""The sequential characteriser (char/static_seq.py): bad input named in one line, a constraint
that does not bracket named with its cell, corner and constraint, a setup/hold window of positive
width on a real flip-flop, the frames stretched at a slow corner (and a frame too short for its
register caught), and registers mapped by Yosys onto our cells and timed by OpenSTA with setup and
hold checked and nothing unconstrained."""
from __future__ import annotations

import re
from pathlib import Path

import pytest

from cellaudit import library
from cellaudit.char import liberty_run, static_seq
from cellaudit.errors import CellAuditError
from cellaudit.tech import ROOT
from cellaudit.tools import sta, yosys

BUILD = ROOT / "build"
TT = "tt_025C_1v80"
SLOW = "ss_n40C_1v28"       # the kit's slowest corner: its registers switch about 3.6 x slower
LIB = "splitclock_sc12t"


def _rc(name: str) -> tuple[library.CellSpec, str]:
    c = library.discover(name)[0]
    return c, liberty_run.extract_rc(c, BUILD).read_text()


def _seq(name: str, **change) -> static_seq.SeqCell:
    c, rc = _rc(name)
    seq = {**c.spec["sequential"], **change}
    return static_seq.from_netlist(f"{name}.rc.spice", c.full_name, seq,
                                   liberty_run.functions_of(c), netlist_text=rc)


@pytest.mark.parametrize("change,match", [
    ({"next_state": "D & E"}, r"next_state \('D & E'\) names E, not an input port"),
    ({"type": "sr"}, r"sequential.type 'sr' is not one of ff, latch, icg"),
    ({"clock": "CK"}, r"sequential.clock 'CK' is not an input port"),
    ({"clear": "~RST"}, r"clear \('~RST'\) names RST"),
    ({"next_state": "D ^"}, r"cannot parse function 'D \^'"),
])
def test_bad_sequential_description_is_one_line_naming_the_cell(change, match):
    with pytest.raises(CellAuditError, match=match) as exc:
        _seq("dfxtp_1", **change)
    assert "splitclock_sc12t__dfxtp_1" in str(exc.value) and "\n" not in str(exc.value)


def test_a_constraint_that_never_passes_names_cell_corner_and_constraint(tmp_path):
    """dfxtp_1 declared as capturing ~D: the setup bench at its pass bound never shows the value
    the declaration expects, so the bisection does not bracket."""
    cell = _seq("dfxtp_1", next_state="~D")
    with pytest.raises(CellAuditError) as exc:
        static_seq.run_constraints(cell, TT, [1, 1, "D"], tmp_path, "wrong_function")
    msg = str(exc.value)
    assert re.search(r"splitclock_sc12t__dfxtp_1: corner tt_025C_1v80: (setup|hold)_rising of D "
                     r"\((rise|fall)\) at 0.5 ns constrained slew, 0.5 ns clock slew: the bisection "
                     r"does not bracket \(the capture never passes", msg), msg


def test_setup_and_hold_of_a_flip_flop_leave_a_window_of_positive_width(tmp_path):
    """At the middle slews: setup + hold > 0 for each data edge (a capture window of negative
    width would be a measurement error), every value inside the bisection bracket."""
    res = static_seq.run_constraints(_seq("dfxtp_1"), TT, [1, 1, "D"], tmp_path, "window")
    by = {(t, e): v for t, pin, e, i, j, v in res["constraints"]}
    assert set(by) == {(t, e) for t in ("setup_rising", "hold_rising") for e in ("rise", "fall")}
    for e in ("rise", "fall"):
        assert by[("setup_rising", e)] + by[("hold_rising", e)] > 0.01, by
    assert all(-2.5 < v < 2.5 for v in by.values()), by


def test_the_frame_of_a_slow_corner_stretches_until_the_register_switches_as_in_a_long_frame(tmp_path):
    """dfxtp_1 at ss_n40C_1v28 (frame probes: four runs of two benches): the frame scale is the
    probed slow-down against the frame corner, more than 2 x; in the stretched frame every arc
    switches with its delay in the long probe frame. Damaged: the fixed frame (scale 1, the init
    pulse of 0.8 ns) at the same corner is caught as too short, naming cell, corner and arc. At the
    typical corner the scale is 1 (the fixed frames, decks unchanged)."""
    cell = _seq("dfxtp_1")
    scale = static_seq.frame_scale(cell, SLOW, tmp_path)
    ref = static_seq.probe_delays(cell, static_seq.FRAME_CORNER, tmp_path)
    slow = static_seq.probe_delays(cell, SLOW, tmp_path)
    assert set(ref) == set(slow) == {"CLK->Q (rising_edge, Q rise)", "CLK->Q (rising_edge, Q fall)"}
    ratio = max(slow[a] / ref[a] for a in ref)
    assert ratio > 2 and ratio <= scale < ratio + static_seq.SCALE_STEP, (ratio, scale)
    held = static_seq.frame_check(cell, SLOW, tmp_path, scale)
    assert all(abs(held[a] - slow[a]) <= static_seq.FRAME_TOL * slow[a] for a in slow), (held, slow)
    with pytest.raises(CellAuditError) as exc:
        static_seq.frame_check(cell, SLOW, tmp_path, 1.0)
    msg = str(exc.value)
    assert re.match(r"splitclock_sc12t__dfxtp_1: corner ss_n40C_1v28: frame x1 too short: CLK->Q "
                    r"\(rising_edge, Q (rise|fall)\) (does not switch|takes [\d.]+ ns) against [\d.]+ ns in "
                    r"the probe frame \(x8\)$", msg), msg
    assert "\n" not in msg
    assert static_seq.frame_scale(cell, TT, tmp_path) == 1.0


def test_counter_maps_onto_our_registers_and_opensta_checks_setup_and_hold(tmp_path):
    """designs/real/counter16.v through yosys (dfflibmap + abc on our typical Liberty)
    onto our cells only, with an asynchronous-reset flip-flop of ours; OpenSTA at every shipped
    corner: no unconstrained endpoint, setup and hold both reported on register endpoints."""
    lib = ROOT / "lib" / f"{LIB}__{TT}.lib"
    _, used = yosys.map_to_liberty(ROOT / "designs" / "real" / "counter16.v", "counter16", lib, tmp_path, 300)
    assert used and all(u.startswith(f"{LIB}__") for u in used), set(used)
    assert sum(u.startswith(f"{LIB}__dfrtp") for u in used) == 16
    for corner in sorted(p.stem.split("__")[-1] for p in (ROOT / "lib").glob(f"{LIB}__*.lib")):
        script = [f"read_liberty {ROOT / 'lib' / f'{LIB}__{corner}.lib'}", "read_verilog mapped.v",
                  "link_design counter16", f"read_sdc {ROOT / 'flow' / 'real' / 'counter16.sdc'}",
                  "set_load 0.005 [all_outputs]",
                  "check_setup -verbose -unconstrained_endpoints -no_clock -loops", "puts CHECK_DONE",
                  "report_checks -path_delay max -digits 4", "report_checks -path_delay min -digits 4"]
        out = sta.run_script("\n".join(script) + "\n", tmp_path, f"counter16_{corner}")
        head = out.split("CHECK_DONE")[0]
        assert "unconstrained" not in head.lower() and "Error" not in out, out
        assert re.search(r"library setup time", out) and re.search(r"library hold time", out), out
