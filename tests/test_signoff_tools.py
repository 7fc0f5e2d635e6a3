"""Tool wrappers (Magic DRC/extraction, KLayout deck, netgen LVS) on small self-made inputs."""
import os
import re
import sys
from pathlib import Path

import pytest

from cellaudit import tech as techmod
from cellaudit.errors import CellAuditError
from cellaudit.signoff import extraction
from cellaudit.tools import common, klayout, magic, netgen

sys.path.insert(0, str(Path(__file__).parent / "cases" / "signoff"))
import kit  # noqa: E402


@pytest.fixture(scope="module")
def t():
    return techmod.load()


def li1_case(tmp_path, t, gap, name):
    return kit.li1_pair(tmp_path / f"{name}.gds", name, gap), name


def test_li1_spacing_cut_caught_by_both_drcs(tmp_path, t):
    gap = round(t.rule("li.3") - t.grid, 6)
    gds, top = li1_case(tmp_path, t, gap, "li1_cut")
    m = magic.drc(gds, top, tmp_path / "w")
    assert m.count > 0 and m.boxes > 0
    assert any("li.3" in why for why in m.rules), m.rules
    k = klayout.run_deck(gds, top, tmp_path / "w")
    assert k.count > 0
    assert "li.3" in k.rules, k.rules


def test_li1_at_rule_spacing_is_clean(tmp_path, t):
    # the control of the case above: the same shapes at exactly li.3 pass both decks
    gds, top = li1_case(tmp_path, t, t.rule("li.3"), "li1_ok")
    m = magic.drc(gds, top, tmp_path / "w")
    assert (m.count, m.boxes) == (0, 0), m.rules
    assert klayout.run_deck(gds, top, tmp_path / "w").count == 0


def test_lone_kit_inv_reports_tap_errors_count_and_boxes(tmp_path):
    gds = kit.kit_cell_gds("inv_1", tmp_path)
    r = magic.drc(gds, gds.stem, tmp_path / "w")
    assert r.count > 0 and r.boxes >= r.count
    assert any("LU.2" in w for w in r.rules) and any("nwell.4" in w for w in r.rules)


def lvs_of(tmp_path, gds, top, sch):
    """Extraction from the GDS alone with the schematic's port order (kit cells declare no other),
    then LVS by position and name in that order."""
    order = netgen.subckt_body(sch, top)[0]
    ext = extraction.extract(gds, top, tmp_path / "w", "rc", order)
    return ext, netgen.lvs(ext.lvs_netlist, top, sch, top, tmp_path / "w", port_order=order)


def test_extract_and_lvs_match_kit_inv(tmp_path):
    gds = kit.kit_cell_gds("inv_1", tmp_path)
    sch = kit.kit_schematic("inv_1", tmp_path / "inv_1.spice")
    ext, r = lvs_of(tmp_path, gds, gds.stem, sch)
    assert r.result == "match", r.reason
    rc = ext.rc_netlist.read_text()
    # the port order asked for, RC parasitics present, ngspice-clean (no **FLOATING)
    assert f".subckt {gds.stem} A VGND VNB VPB VPWR Y" in rc
    assert any(line.startswith("R") for line in rc.splitlines())
    assert any(line.startswith("C") for line in rc.splitlines())
    assert "FLOATING" not in rc


def test_gate_contact_removed_is_lvs_mismatch(tmp_path):
    gds = kit.kit_cell_gds("inv_1", tmp_path, drop=kit.gate_contact)
    sch = kit.kit_schematic("inv_1", tmp_path / "inv_1.spice")
    _, r = lvs_of(tmp_path, gds, gds.stem, sch)
    assert r.result == "mismatch"
    assert Path(r.report).is_file()


OUR_INV = Path(__file__).resolve().parents[1] / "build" / "gds" / "splitclock_sc12t__inv_1.gds"
OUR_INV_SCH = Path(__file__).resolve().parents[1] / "cells" / "inv_1" / "inv_1.spice"


def test_our_inv_gate_contact_removed_is_lvs_mismatch(tmp_path):
    import gdstk
    lib = gdstk.read_gds(str(OUR_INV))
    cell = next(c for c in lib.cells if c.name == OUR_INV.stem)
    good = tmp_path / "good" / OUR_INV.name
    good.parent.mkdir()
    lib.write_gds(str(good))
    assert lvs_of(tmp_path / "good", good, OUR_INV.stem, OUR_INV_SCH)[1].result == "match"
    bad = [p for p in cell.polygons if kit.gate_contact(cell, p)]
    assert bad
    cell.remove(*bad)
    damaged = tmp_path / "bad" / OUR_INV.name
    damaged.parent.mkdir()
    lib.write_gds(str(damaged))
    assert lvs_of(tmp_path / "bad", damaged, OUR_INV.stem, OUR_INV_SCH)[1].result == "mismatch"


def test_netgen_report_parsing():
    assert netgen.parse_report("...\nFinal result: Circuits match uniquely.\n")[0] == "match"
    assert netgen.parse_report("Circuits match uniquely.\nFinal result: Netlists do not match.\n")[0] == "mismatch"
    assert netgen.parse_report("Circuits match uniquely.\n")[0] == "mismatch"  # no Final result
    # topology equal, sizes not: the report still says "match uniquely", then property errors
    assert netgen.parse_report("Final result: Circuits match uniquely.\nProperty errors were found.\n")[0] \
        == "mismatch"
    # a cell compared inside the wrapper of declared ports: the errors are reported before and
    # after the wrapper's final result
    hier = ("Netlists match uniquely with property errors.\n w circuit1: 0.65 circuit2: 0.66 (delta=1.5%, cutoff=1%)\n"
            "Final result: Circuits match uniquely.\n.\nThe following cells had property errors:\n c\n")
    result, reason = netgen.parse_report(hier)
    assert result == "mismatch" and "delta=1.5%" in reason


def _fake_setup(tmp_path, monkeypatch, text):
    setup = tmp_path / "pdk" / "sky130A" / "libs.tech" / "netgen" / "sky130A_setup.tcl"
    setup.parent.mkdir(parents=True)
    setup.write_text(text)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))


def test_setup_tolerances_are_read_per_device_list(tmp_path, monkeypatch):
    _fake_setup(tmp_path, monkeypatch, "set devices {}\nlappend devices n1\nlappend devices n2\n"
                "foreach dev $devices {\n property \"-circuit1 $dev\" tolerance {w 0.03} {l 0.04}\n"
                " property \"-circuit2 $dev\" tolerance {w 9} {l 9}\n}\n"
                "set devices {}\nlappend devices d1\n property \"-circuit1 $dev\" tolerance {area 0.05}\n")
    assert netgen.setup_tolerances() == {"n1": {"w": 0.03, "l": 0.04}, "n2": {"w": 0.03, "l": 0.04},
                                         "d1": {"area": 0.05}}


def test_setup_without_tolerances_is_an_error(tmp_path, monkeypatch):
    _fake_setup(tmp_path, monkeypatch, "permute default\n")
    with pytest.raises(CellAuditError, match="no device tolerances in"):
        netgen.setup_tolerances()


def test_kit_setup_tolerances_of_our_devices():
    """Every device model our schematics use has a tolerance in the kit setup (the damage test
    scales past it)."""
    tol = netgen.setup_tolerances()
    models = set(re.findall(r"sky130_fd_pr__\w+", "".join(
        p.read_text() for p in (Path(__file__).resolve().parents[1] / "cells").glob("*/*.spice"))))
    assert models and all(m in tol and tol[m] for m in models), sorted(models - set(tol))


OUR_DIODE = OUR_INV.parent / "splitclock_sc12t__diode_2.gds"
OUR_DIODE_SCH = OUR_INV_SCH.parents[1] / "diode_2" / "diode_2.spice"


def test_our_diode_extracts_in_um_and_a_wrong_area_fails_lvs(tmp_path):
    """Magic writes a diode's area x1e12 (and perimeter x1e6): the extraction wrapper brings them to
    the um^2 / um of our schematics, so LVS checks the area and a schematic that states another
    area is a mismatch."""
    ext, r = lvs_of(tmp_path / "good", OUR_DIODE, OUR_DIODE.stem, OUR_DIODE_SCH)
    assert r.result == "match", r.reason
    line = next(l for l in ext.lvs_netlist.read_text().splitlines() if "diode_pw2nd" in l)
    assert "area=0.4225" in line and "perim=2.6" in line, line
    wrong = tmp_path / "wrong.spice"
    wrong.write_text(OUR_DIODE_SCH.read_text().replace("area=0.4225", "area=0.845"))
    _, r = lvs_of(tmp_path / "bad", OUR_DIODE, OUR_DIODE.stem, wrong)
    assert r.result == "mismatch" and "Property errors" in r.reason


# ---- bad input -------------------------------------------------------------------------------

def test_missing_gds(tmp_path):
    with pytest.raises(CellAuditError, match=r"nocell: magic: GDS file missing"):
        magic.drc(tmp_path / "nocell.gds", "nocell", tmp_path / "w")
    with pytest.raises(CellAuditError, match=r"nocell: klayout: GDS file missing"):
        klayout.run_deck(tmp_path / "nocell.gds", "nocell", tmp_path / "w")


def test_top_cell_not_in_gds(tmp_path, t):
    gds, _ = li1_case(tmp_path, t, t.rule("li.3"), "li1_x")
    with pytest.raises(CellAuditError, match=r"other: magic: top cell other not in .*log: "):
        magic.drc(gds, "other", tmp_path / "w")


def test_missing_pdk_root(tmp_path, t, monkeypatch):
    gds, top = li1_case(tmp_path, t, t.rule("li.3"), "li1_p")
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(CellAuditError, match=r"li1_p: magic: PDK_ROOT is not set"):
        magic.drc(gds, top, tmp_path / "w")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(CellAuditError, match=r"li1_p: klayout: PDK_ROOT=.* has no sky130A"):
        klayout.run_deck(gds, top, tmp_path / "w")


@pytest.mark.parametrize("tool", ["magic", "klayout"])
def test_missing_tool(tmp_path, t, monkeypatch, tool):
    gds, top = li1_case(tmp_path, t, t.rule("li.3"), "li1_m")
    monkeypatch.setenv("PATH", str(tmp_path / "emptybin"))
    fn = magic.drc if tool == "magic" else klayout.run_deck
    with pytest.raises(CellAuditError) as ei:
        fn(gds, top, tmp_path / "w")
    msg = str(ei.value)
    assert msg.startswith(f"li1_m: {tool}: executable '{tool}' not found on PATH (log: ")
    assert "\n" not in msg
    assert Path(msg.split("log: ")[1].rstrip(")")).is_file()


def test_missing_netgen(tmp_path, monkeypatch):
    sch = kit.kit_schematic("inv_1", tmp_path / "inv_1.spice")
    monkeypatch.setenv("PATH", str(tmp_path / "emptybin"))
    with pytest.raises(CellAuditError, match=r"netgen: executable 'netgen' not found"):
        netgen.lvs(sch, kit.KIT_LIB + "__inv_1", sch, kit.KIT_LIB + "__inv_1", tmp_path / "w")


def test_schematic_without_subckt(tmp_path):
    sch = kit.kit_schematic("inv_1", tmp_path / "inv_1.spice")
    with pytest.raises(CellAuditError, match=r"inv_1: netgen: schematic .* has no .subckt other"):
        netgen.lvs(sch, kit.KIT_LIB + "__inv_1", sch, "other", tmp_path / "w")


def test_timeout(tmp_path, t):
    gds, top = li1_case(tmp_path, t, t.rule("li.3"), "li1_t")
    with pytest.raises(CellAuditError, match=r"li1_t: magic: timed out after 0.2 s \(log: .*\)") as ei:
        magic.drc(gds, top, tmp_path / "w", timeout=0.2)
    log = Path(str(ei.value).split("log: ")[1].rstrip(")"))
    assert "timed out" in log.read_text()


def test_crash_is_reported(tmp_path, t, monkeypatch):
    # a 'magic' that dies with a signal-like exit code
    bindir = tmp_path / "bin"
    bindir.mkdir()
    fake = bindir / "magic"
    fake.write_text("#!/bin/sh\necho boom\nexit 139\n")
    fake.chmod(0o755)
    monkeypatch.setenv("PATH", f"{bindir}{os.pathsep}{os.environ['PATH']}")
    gds, top = li1_case(tmp_path, t, t.rule("li.3"), "li1_c")
    with pytest.raises(CellAuditError, match=r"li1_c: magic: exited with code 139 \(log: "):
        magic.drc(gds, top, tmp_path / "w")


def test_silent_tool_output_is_an_error(tmp_path, t, monkeypatch):
    # a tool that exits 0 without doing the work must not read as 0 DRC errors
    bindir = tmp_path / "bin"
    bindir.mkdir()
    for name in ("magic", "klayout"):
        f = bindir / name
        f.write_text("#!/bin/sh\nexit 0\n")
        f.chmod(0o755)
    monkeypatch.setenv("PATH", f"{bindir}{os.pathsep}{os.environ['PATH']}")
    gds, top = li1_case(tmp_path, t, t.rule("li.3"), "li1_s")
    with pytest.raises(CellAuditError, match=r"li1_s: magic: drc script did not finish"):
        magic.drc(gds, top, tmp_path / "w")
    with pytest.raises(CellAuditError, match=r"li1_s: klayout: DRC deck wrote no report"):
        klayout.run_deck(gds, top, tmp_path / "w")


def test_run_tool_returns_output(tmp_path):
    p = common.run_tool("sh", ["sh", "-c", "echo hello"], tmp_path, tmp_path / "x.log", cell="c")
    assert "hello" in p.stdout and "hello" in (tmp_path / "x.log").read_text()


def test_ngspice_runs_one_thread(tmp_path):
    """ngspice takes its OpenMP thread count from `num_threads` (default 2), not OMP_NUM_THREADS;
    two threads a run made 8 parallel runs 30x slower. The wrapper must set it to 1."""
    from cellaudit.tools import ngspice
    deck = ("* threads\nV1 a 0 1\nR1 a 0 1k\n.control\nop\necho nthreads=$num_threads\n.endc\n.end\n")
    res = ngspice.run(deck, tmp_path, "threads")
    assert "nthreads=1" in res.stdout
