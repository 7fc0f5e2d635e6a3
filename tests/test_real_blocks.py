"""Real blocks: the ORFS platform of splitclock_sc12t and ORFS's gcd on it, to the end.

The slow parts are three session fixtures: gcd on our platform and on sky130hd, and counter16
(designs/real/counter16.v, the register test design) on ours, through ORFS (NUM_CORES 2) and our sign-off, in
build/real_blocks/<block>, made in the background while the other tests run (conftest.py). Every sign-off check has a damaged case cut from a routed block: a
routed wire cut in the merged GDS (LVS), a cell input moved to another net (equivalence), a clock
far too fast (STA), a register input moved (the co-simulation against the RTL). The rest is quick: the
platform's generated layer properties, its RC read off the kit's OpenRCX rules, a failing flow
step and a missing design file named in one line, the report's goals and UNMET rows."""
from __future__ import annotations

import json
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from cellaudit import unmet
from cellaudit.errors import CellAuditError
import faults
from cellaudit.realblock import platform, report, run, signoff
from cellaudit.tech import ROOT

CASES = ROOT / "tests" / "cases" / "real_blocks"
BUILD = ROOT / "build"
LIB_GDS = BUILD / "gds" / "splitclock_sc12t.gds"


@pytest.fixture(scope="session")
def gcd_sc12t(gcd_sc12t_block):
    """gcd on splitclock_sc12t: ORFS to the end and the sign-off (summary dict), or the one-line
    error of the step that stopped it."""
    if not LIB_GDS.is_file():
        pytest.fail(f"{LIB_GDS} missing: run `make cells` first")
    try:
        return gcd_sc12t_block()
    except CellAuditError as exc:
        return {"ok": False, "error": str(exc)}


@pytest.fixture(scope="session")
def gcd_hd(gcd_hd_block):
    """gcd on ORFS's sky130hd through the same flow and our sign-off: the routed real block the
    LVS, equivalence and STA damaged cases below are cut from."""
    try:
        return gcd_hd_block()
    except CellAuditError as exc:
        pytest.fail(f"gcd on sky130hd did not run to the end: {exc}")


# --- gcd on our platform, to the end ------------------------------------------------------

def _assert_signed_off(s: dict) -> None:
    """Router, Magic, KLayout, LVS, equivalence clean; setup and hold met at every corner."""
    assert s["router_violations"] == 0
    assert s["drc_magic"] == 0, s["drc_magic_rules"]
    assert s["drc_klayout"] == 0, s["drc_klayout_rules"]
    assert s["lvs"] == "match", s["lvs_reason"]
    assert s["equivalence"] == "proven", s["equivalence_detail"]
    assert set(s["sta"]) == set(signoff.oppoints.corners())
    for corner, r in s["sta"].items():
        assert r["setup_ws_ns"] is not None and r["setup_ws_ns"] >= 0, (corner, r)
        assert r["hold_ws_ns"] is not None and r["hold_ws_ns"] >= 0, (corner, r)


def test_gcd_on_sc12t_signed_off(gcd_sc12t):
    """gcd, unmodified, synthesised onto our cells only (registers included), routed by ORFS and
    signed off by us: router, Magic and KLayout DRC, LVS, equivalence, STA at every corner."""
    s = gcd_sc12t
    assert s["ok"], s.get("error")
    assert Path(s["merged_gds"]).is_file()
    assert s["instances"] > 100                      # gcd, not an empty block
    _assert_signed_off(s)
    assert s["power_total_w"] > 0
    # no DSCRL cell in the static design (DONT_USE_CELLS of the platform)
    assert "dscrl" not in (Path(s["results"]) / "6_final.v").read_text()


@pytest.fixture(scope="session")
def counter16_sc12t(counter16_sc12t_block):
    """The register test design (designs/real/counter16.v) on our platform: ORFS to the end, the sign-off and
    1000 cycles of the routed netlist against the RTL in Icarus."""
    if not LIB_GDS.is_file():
        pytest.fail(f"{LIB_GDS} missing: run `make cells` first")
    try:
        return counter16_sc12t_block()
    except CellAuditError as exc:
        pytest.fail(f"counter16 on splitclock_sc12t did not run to the end: {exc}")


def test_counter16_on_sc12t_signed_off_and_simulated(counter16_sc12t):
    s = counter16_sc12t
    netlist = (Path(s["results"]) / "6_final.v").read_text()
    cells = set(re.findall(r"^[ \t]*(\S+)[ \t]+\S+[ \t]*\(", netlist, re.M)) - {"module"}
    assert cells and all(c.startswith("splitclock_sc12t__") for c in cells), cells
    assert sum(1 for c in re.findall(r"^\s*(splitclock_sc12t__df\w+)\s", netlist, re.M)) == 16
    _assert_signed_off(s)
    assert s["simulation"] == "match" and s["sim_cycles"] == 1000, s.get("sim_first_difference")
    assert s["ok"]


def test_flop_input_moved_caught_by_cosimulation(counter16_sc12t, tmp_path):
    """One register's D moved to another register's D in the routed netlist: the 1000-cycle
    co-simulation against the RTL finds the difference."""
    s = counter16_sc12t
    res = Path(s["results"])
    text = (res / "6_final.v").read_text()
    ds = list(re.finditer(r"(splitclock_sc12t__df\w+\s+\S+\s*\([^;]*?\.D\()([^()\s]+)", text, re.S))
    assert len(ds) >= 2
    first, other = ds[0], next(d for d in ds if d.group(2) != ds[0].group(2))
    bad = tmp_path / "bad.v"
    bad.write_text(text[:first.start(2)] + other.group(2) + text[first.end(2):])
    r = signoff.cosimulate([Path(p) for p in s["rtl"]], bad, res / "6_final.sdc",
                           signoff.lib_spec(s["platform"]), s["design"], tmp_path / "sim", 1000,
                           ("rst_n", 0), timeout=600)
    assert r["simulation"] == "mismatch" and r["sim_mismatches"] > 0, r


def test_gcd_on_hd_signed_off(gcd_hd):
    s = gcd_hd
    assert s["instances"] > 100 and s["router_violations"] == 0
    assert s["drc_magic"] == 0, s["drc_magic_rules"]
    assert s["drc_klayout"] == 0, s["drc_klayout_rules"]
    assert s["lvs"] == "match", s["lvs_reason"]
    assert s["equivalence"] == "proven", s["equivalence_detail"]
    assert s["ok"]


def test_cut_wire_in_merged_gds_caught_by_lvs(gcd_hd, tmp_path):
    s = gcd_hd
    cut = tmp_path / "cut.gds"
    net = faults.cut_wire(s["merged_gds"], cut, s["design"])
    assert net
    r = signoff.lvs(cut, Path(s["results"]) / "6_final.odb", signoff.lib_spec(s["platform"]),
                    s["design"], tmp_path / "lvs", timeout=600)
    assert r["lvs"] == "mismatch", r


def test_moved_connection_caught_by_equivalence(gcd_hd, tmp_path):
    s = gcd_hd
    text = (Path(s["results"]) / "6_final.v").read_text()
    # the first single-input cell (inverter or buffer) gets another cell's input net
    pins = re.findall(r"\.A\(([^()\s]+)\s*\)", text)
    assert len(set(pins)) > 2
    first = re.search(r"\.A\(([^()\s]+)\s*\)", text)
    other = next(p for p in pins if p != first.group(1))
    bad = tmp_path / "bad.v"
    bad.write_text(text[:first.start(1)] + other + text[first.end(1):])
    r = signoff.equivalence([Path(p) for p in s["rtl"]], bad, signoff.lib_spec(s["platform"]),
                            s["design"], tmp_path / "eq", timeout=600)
    assert r["equivalence"] == "not equivalent", r


def test_too_fast_clock_caught_by_sta(gcd_hd, tmp_path):
    s = gcd_hd
    res = Path(s["results"])
    sdc = tmp_path / "fast.sdc"
    sdc.write_text(re.sub(r"-period\s+\S+", "-period 0.2", (res / "6_final.sdc").read_text()))
    spec = signoff.lib_spec(s["platform"])
    typ = signoff.oppoints.typical().name
    spef = Path(s["work"]) / "signoff" / "rc" / f"{s['design']}.nom.spef"
    r = signoff.sta_corner(res / "6_final.v", sdc, spec.liberty[typ], spef, s["design"], tmp_path, typ, 600)
    assert r["clock_period_ns"] == pytest.approx(0.2)
    assert r["setup_ws_ns"] < 0


# --- the platform ---------------------------------------------------------------------------

def test_layer_properties_are_generated_from_layers_yaml(tmp_path, monkeypatch):
    assert platform.main(["lyp", "--check"]) == 0
    damaged = tmp_path / "x.lyp"
    damaged.write_text(platform.LYP.read_text().replace("68/20@1", "68/21@1"))
    monkeypatch.setattr(platform, "LYP", damaged)
    assert platform.main(["lyp", "--check"]) == 1


def test_layer_map_draws_pins_on_the_drawing_layer(tmp_path):
    text = platform.prepare(tmp_path).read_text()
    assert "met2 PIN 69 16" in text and "met2 PIN 69 20" in text
    assert "NAME met2/PIN 69 5" in text


def _calibre_rows(path: Path, title: str) -> list[list[float]]:
    lines = path.read_text().splitlines()
    i = lines.index(title)
    rows = []
    for line in lines[i + 1:]:
        if line.startswith("END DIST"):
            break
        w = line.split()
        if len(w) == 4:
            rows.append([float(x) for x in w])
    return rows


def _set_rc(tmp_path, rules: Path) -> subprocess.CompletedProcess:
    tcl = tmp_path / "rc.tcl"
    tlef = signoff.pdk_file("sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef")
    tcl.write_text(f"read_lef {{{tlef}}}\nset ::env(RCX_RULES) {{{rules}}}\n"
                   "proc set_layer_rc {args} { puts \"RC $args\" }\nproc set_wire_rc {args} {}\n"
                   f"source {{{platform.PLATFORM_DIR / 'setRC.tcl'}}}\n")
    return subprocess.run(["openroad", "-exit", "-no_init", "-no_splash", str(tcl)],
                          capture_output=True, text=True, timeout=120)


def test_set_rc_reads_the_kit_rules(tmp_path):
    rules = signoff.pdk_file(signoff.RCX_RULES.format("nom"))
    out = _set_rc(tmp_path, rules).stdout
    got = {m.group(1): (float(m.group(2)), float(m.group(3)))
           for m in re.finditer(r"^RC -layer (\w+) -capacitance (\S+) -resistance (\S+)", out, re.M)}
    assert list(got) == ["li1", "met1", "met2", "met3", "met4", "met5"], out
    # met1 (Metal 2 of the rules): min width 0.14, pitch 0.34 -> neighbours 0.20 apart
    over = _calibre_rows(rules, "Metal 2 OVER 0")
    (d0, c0, f0, _), (d1, c1, f1, _) = over[0], over[1]
    frac = (0.20 - d0) / (d1 - d0)
    expect_c = 2 * ((c0 + frac * (c1 - c0)) + (f0 + frac * (f1 - f0)))
    assert got["met1"][0] == pytest.approx(expect_c, rel=1e-6)
    assert got["met1"][1] == pytest.approx(_calibre_rows(rules, "Metal 2 RESOVER 0")[0][3])
    vias = dict(re.findall(r"^RC -via (\w+) -resistance (\S+)", out, re.M))
    assert float(vias["via"]) == pytest.approx(4.5e-3)      # the tech LEF's 4.50 ohm, in kohm
    # rules without the table: FLW-1202 names it
    broken = tmp_path / "broken.calibre"
    broken.write_text(rules.read_text().replace("Metal 3 OVER 0", "Metal 3 OVER 9"))
    r = _set_rc(tmp_path, broken)
    assert "FLW-1202" in r.stdout + r.stderr and "Metal 3 OVER 0" in r.stdout + r.stderr


def test_make_vars_come_from_the_template():
    from cellaudit.tech import load
    v, t = platform.make_vars(), load().template
    assert float(v["SC12T_TRACK_PITCH_H"]) * t["tracks"]["horizontal"]["count"] == pytest.approx(
        float(t["site"]["height"]))
    assert float(v["SC12T_TRACK_PITCH_V"]) == pytest.approx(float(t["site"]["width"]))
    from cellaudit.block.run import tap_distance
    assert float(v["SC12T_TAP_DISTANCE"]) == pytest.approx(tap_distance())


# --- bad input ------------------------------------------------------------------------------

def test_failing_step_named_in_one_line_and_reported_failed(tmp_path, capsys):
    unmet_md = tmp_path / "UNMET.md"
    unmet.write([], unmet_md)
    with pytest.raises(CellAuditError) as exc:
        run.flow("broken_hd", tmp_path, timeout=600, num_cores=1, config=CASES / "broken_hd" / "config.mk")
    msg = str(exc.value)
    assert "\n" not in msg and "step " in msg and "yosys" in msg and "(log: " in msg, msg
    log = Path(re.search(r"\(log: (.*)\)$", msg).group(1))
    assert log.is_file() and "broken.v" in log.read_text()
    reports = tmp_path / "reports"
    md = report.write([{"block": "broken_hd", "ok": False, "error": msg}], reports, unmet_md).read_text()
    assert "**FAILED**" in md and "yosys" in md and "signed off | yes" not in md
    rows = unmet.read(unmet_md)
    assert rows and all("not measured" in r.measured for r in rows)


def test_missing_design_file_named(tmp_path):
    cfg = tmp_path / "config.mk"
    cfg.write_text((CASES / "broken_hd" / "config.mk").read_text().replace("broken.v", "no_such_file.v"))
    with pytest.raises(CellAuditError, match=r"design file missing: .*no_such_file\.v"):
        run.flow("missing_hd", tmp_path, timeout=120, num_cores=1, config=cfg)


def test_missing_flow_home_named(monkeypatch):
    monkeypatch.delenv("FLOW_HOME", raising=False)
    with pytest.raises(CellAuditError, match=r"\$FLOW_HOME: not set"):
        run.flow("gcd_hd", BUILD, timeout=60, num_cores=1)


# --- the report's goals ------------------------------------------------------------------------

def _summary(block, core, period, power):
    return {"block": block, "ok": True, "core_area_um2": core, "power_total_w": power,
            "sta": {signoff.oppoints.typical().name: {"min_period_ns": period, "clock_period_ns": 10.0,
                                                      "setup_ws_ns": 1.0, "hold_ws_ns": 0.1}}}


def test_goals_met_and_missed():
    hd = _summary("gcd_hd", 1000.0, 4.0, 1e-3)
    _, misses = report.goals(derived := report.derived(_summary("gcd_sc12t", 1500.0, 4.4, 1.1e-3)),
                             report.derived(hd), "gcd")
    assert misses == []
    _, misses = report.goals(report.derived(_summary("gcd_sc12t", 1700.0, 4.7, 1.3e-3)),
                             report.derived(hd), "gcd")
    assert [m.figure for m in misses] == ["gcd: core area", "gcd: clock period at tt",
                                          "gcd: total power at tt, same input activity"]
    assert misses[0].measured.startswith("1.700x (1700 um2 vs 1000 um2)")
    assert derived["period_tt_ns"] == 4.4
