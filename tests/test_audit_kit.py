"""The audit kit (issues 3 and 19): the clean synthetic template library passes every check; each
damaged copy is caught by its check (and only the damaged cell fails); every report validates
against the committed schema and its markers open in KLayout with their top cell; a real run on
sky130_fd_sc_hd cells. Bad inputs: tests/test_audit_bad_inputs.py; the other views:
tests/test_audit_views.py; hd/hdll reports and OpenROAD: tests/test_audit_kits.py."""
from __future__ import annotations

import argparse
import json
import os
from pathlib import Path

import jsonschema
import klayout.rdb as krdb
import pytest

from cellaudit import tech as techmod
from cellaudit.checks import CHECKS, cli_audit, library
from cellaudit.checks.common import Ctx
from cellaudit.checks.report import SCHEMA_PATH, validate
from tests.cases.audit.synth import DAMAGES, write_library

PDK = os.environ.get("PDK_ROOT", "")
HD = Path(PDK) / "sky130A/libs.ref/sky130_fd_sc_hd"
TLEF = HD / "techlef/sky130_fd_sc_hd__nom.tlef"
GEOMETRY = ("abutment", "pin_access", "grid", "wells", "lef_vs_gds", "pclk_rails", "gds_pins")


def test_kit_present():
    """The hd tech LEF every test here reads (a missing kit is a failure, not a skip)."""
    assert TLEF.is_file(), f"{TLEF}: sky130_fd_sc_hd tech LEF missing (PDK_ROOT={PDK!r})"


def run_audit(lefs, gds, out, *extra):
    argv = ["audit"]
    for lef in lefs:
        argv += ["--lef", str(lef)]
    argv += ["--gds", str(gds), "--out", str(out), *extra]
    return cli_audit._standalone(argv)


def load(out, check):
    return json.loads((Path(out) / f"{check}.json").read_text())


def errors(out, check, cell=None):
    doc = load(out, check)
    return [(c, f["rule"]) for c, e in doc["cells"].items() for f in e["findings"]
            if f["severity"] == "error" and (cell is None or c == cell)]


@pytest.fixture(scope="module")
def clean(tmp_path_factory):
    d = tmp_path_factory.mktemp("clean")
    lef, gds = write_library(d)
    out = d / "out"
    rc = run_audit([TLEF, lef], gds, out)
    return rc, out


def test_clean_library_passes_geometry_checks(clean):
    rc, out = clean
    assert rc == 0
    summary = json.loads((out / "summary.json").read_text())
    assert summary["complete"] is True and summary["exit_code"] == 0
    assert list(summary["checks"]) == [*GEOMETRY, "views"]          # no --lib: liberty does not run
    assert summary["not_run"] == {"liberty": "no --lib given"}
    for check in summary["checks"]:
        assert errors(out, check) == [], check
        doc = load(out, check)
        assert doc["summary"] == {"cells": 4, "failed": 0}
    # access points as OpenROAD makes them: A (li1, one column x 0.46, y 1.30..2.30) is reached on the
    # three met1 rows it crosses, the half rows between them and the via-in-pin ends of the pin
    metrics = load(out, "pin_access")["cells"]["synth__inv_1"]["metrics"]
    assert metrics["A"] >= 3 and metrics["Y"] >= 8


def test_reports_validate_and_markers_open(clean):
    _, out = clean
    for check in json.loads((out / "summary.json").read_text())["checks"]:
        doc = load(out, check)
        validate(doc)   # raises on a report outside the schema
        db = krdb.ReportDatabase("")
        db.load(str(out / f"{check}.lyrdb"))
        # the marker database holds one item per finding of the JSON report
        findings = sum(len(c.get("findings", [])) for c in doc["cells"].values())
        assert db.num_items() == findings, check
    assert not list(out.glob(".*.tmp")), "temporary files left behind"


def test_markers_carry_their_top_cell(tmp_path):
    """A finding's lyrdb item sits in an RDB cell named as its layout cell; the database names the
    top cell (one damaged cell: that cell, a top cell of the library GDS)."""
    lef, gds = write_library(tmp_path, "widened")
    out = tmp_path / "out"
    assert run_audit([TLEF, lef], gds, out) == 1
    db = krdb.ReportDatabase("")
    db.load(str(out / "grid.lyrdb"))
    assert db.top_cell_name == "synth__inv_1"
    cells = {c.rdb_id(): c.name() for c in db.each_cell()}
    items = list(db.each_item())
    assert items and {cells[i.cell_id()] for i in items} == {"synth__inv_1"}
    import klayout.db as kdb
    layout = kdb.Layout()
    layout.read(str(gds))
    assert layout.cell(db.top_cell_name) is not None


def test_schema_rejects_inconsistent_report(clean):
    _, out = clean
    doc = load(out, "grid")
    cell = next(iter(doc["cells"]))
    doc["cells"][cell]["findings"].append({"rule": "site.width", "severity": "error", "message": "x",
                                           "layer": None, "bbox": [0, 0, 1, 1]})
    with pytest.raises(jsonschema.ValidationError):       # an error finding on a 'pass' cell
        validate(doc)
    doc["cells"][cell]["status"] = "fail"
    validate(doc)
    doc["cells"][cell]["findings"][0]["bbox"] = [0, 0, 1]
    with pytest.raises(jsonschema.ValidationError):
        validate(doc)
    assert SCHEMA_PATH.is_file()


@pytest.mark.parametrize("damage, check, cell, rule", [
    ("pin_moved", "lef_vs_gds", "synth__inv_1", "pin.shape"),
    ("widened", "grid", "synth__inv_1", "site.width"),
    ("pcl_on_vpwr", "pclk_rails", "synth__pclk_4", "pclk.rail"),
    ("nwell_cut", "wells", "synth__inv_1", "nwell.continuity"),
    ("nwell_cut", "abutment", "synth__inv_1", "nwell.2a"),
    ("nwell_cut", "abutment", "synth__inv_1", "abut.nwell"),
    ("pin_blocked_all", "pin_access", "synth__inv_1", "pin_access.min"),
    ("pin_under_pch", "pin_access", "synth__pclk_4", "pin_access.under_met2"),
    ("no_tapcell", "wells", "synth__inv_1", "LU.2"),
    ("no_tapcell", "wells", "synth__inv_1", "LU.3"),
    ("li1_at_edge", "abutment", "synth__inv_1", "abut.short"),
    ("no_pin_shape", "gds_pins", "synth__inv_1", "gds_pins.shape"),
    ("pin_unlabelled", "gds_pins", "synth__inv_1", "gds_pins.label"),
])
def test_damaged_copy_is_caught(tmp_path, damage, check, cell, rule):
    lef, gds = write_library(tmp_path, damage)
    rc = run_audit([TLEF, lef], gds, tmp_path / "out")
    assert rc == 1
    assert (cell, rule) in errors(tmp_path / "out", check)
    validate(load(tmp_path / "out", check))
    assert json.loads((tmp_path / "out" / "summary.json").read_text())["exit_code"] == 1
    if check == "abutment":
        # the blame goes to the cell whose shape breaks the rule, not to its neighbours
        assert {c for c, _ in errors(tmp_path / "out", check)} == {cell}


@pytest.mark.parametrize("damage", DAMAGES)
def test_tasks_joined_equal_one_run(tmp_path, damage):
    """The audit runs abutment in groups of layers and the per-cell checks in slices of the cells,
    shared by the main process and its workers, and joins their reports: each joined report equals its check run
    once over the whole library in one process (findings, their order, status, metrics)."""
    lef, gds = write_library(tmp_path, damage)
    out = tmp_path / "out"
    assert run_audit([TLEF, lef], gds, out) in (0, 1)
    tech = techmod.load(None)
    ctx = Ctx(tech, library.load(tech, [str(TLEF), str(lef)], str(gds)), {})
    found = 0
    for check in GEOMETRY:
        whole = json.loads(json.dumps(CHECKS[check].run(ctx).cells))
        assert load(out, check)["cells"] == whole, check
        found += sum(len(e["findings"]) for e in whole.values())
    assert found > 0, f"{damage}: no finding to join"


def test_lef_in_other_database_units(tmp_path):
    """odb holds the LEF in the tech LEF's database units and the dump converts them to nm: a tech
    LEF at 2000 units per micron gives the same reports as the kit's at 1000."""
    text = TLEF.read_text()
    assert "DATABASE MICRONS 1000" in text
    tlef2 = tmp_path / "tech2000.tlef"
    tlef2.write_text(text.replace("DATABASE MICRONS 1000", "DATABASE MICRONS 2000"))
    lef, gds = write_library(tmp_path, "pin_moved")
    for tlef, out in ((TLEF, tmp_path / "out1000"), (tlef2, tmp_path / "out2000")):
        assert run_audit([tlef, lef], gds, out) == 1
    for check in GEOMETRY:
        assert load(tmp_path / "out1000", check)["cells"] == load(tmp_path / "out2000", check)["cells"], check
    assert ("synth__inv_1", "pin.shape") in errors(tmp_path / "out2000", "lef_vs_gds")


def test_pin_access_counts_blocked_landing(tmp_path):
    """met1 OBS over pin A leaves the landing pads of one met1 row only (its on-grid point and the
    via-in-pin end 5 nm above it count once, as FlexPA counts them): a warning, not an error."""
    lef, gds = write_library(tmp_path, "pin_blocked")
    assert run_audit([TLEF, lef], gds, tmp_path / "out") == 0
    doc = load(tmp_path / "out", "pin_access")
    inv = doc["cells"]["synth__inv_1"]
    assert inv["metrics"]["A"] == 1
    assert [(f["rule"], f["severity"]) for f in inv["findings"]] == [("pin_access.min", "warning")]
    assert errors(tmp_path / "out", "lef_vs_gds") == []


def test_register_adds_audit_subcommand():
    parser = argparse.ArgumentParser()
    sub = parser.add_subparsers(dest="command")
    cli_audit.register(sub)
    args = parser.parse_args(["audit", "--lef", "a.lef", "--lef", "b.lef", "--gds", "x.gds", "--out", "o",
                              "--cells", "*inv*"])
    assert args.func is cli_audit.main and args.lef == ["a.lef", "b.lef"] and args.cells == "*inv*"


def test_no_progress_bar_off_tty(tmp_path, capsys):
    lef, gds = write_library(tmp_path)
    run_audit([TLEF, lef], gds, tmp_path / "out")
    assert "[#" not in capsys.readouterr().err


def test_hd_cells(tmp_path):
    """Real kit cells. inv_1 passes every geometry check; its li1 pins A (x 0.32..0.65) and Y lie
    between the li1 columns x = 0.23 + 0.46k, and are reached the way OpenROAD reaches them: at
    the half-way column x = 0.46 and the pin's centre, on the met1 row y = 1.19 (points seen in
    OpenROAD's pin_access output). The tap cell's VPWR/VGND pins carry the well shapes that its GDS
    labels VPB/VNB (the kit's convention). probec_p_8's met2/via stack sticking out past its edges
    is VGND/VPWR (traced through the via to the labelled met1 rail), so a neighbour's rail stack
    merges with it: no abutment error; its power pins have no met1 rail, which grid reports.
    macro_sparecell's own texts name only its pins: the labels A/B/HI/Y inside it are its child
    cells' (a false label.no_pin seen before)."""
    out = tmp_path / "hd"
    rc = run_audit([TLEF, HD / "lef/sky130_fd_sc_hd.lef"], HD / "gds/sky130_fd_sc_hd.gds", out,
                   "--cells", "sky130_fd_sc_hd__inv_1,sky130_fd_sc_hd__tapvpwrvgnd_1,sky130_fd_sc_hd__probec_p_8,"
                   "sky130_fd_sc_hd__macro_sparecell")
    assert rc == 1
    summary = json.loads((out / "summary.json").read_text())
    assert summary["site"] == "unithd" and summary["cells"] == 4
    for check in summary["checks"]:
        validate(load(out, check))
    for check in GEOMETRY:
        assert errors(out, check, "sky130_fd_sc_hd__inv_1") == [], check
    for check in ("abutment", "wells", "grid", "pin_access", "pclk_rails"):
        assert errors(out, check, "sky130_fd_sc_hd__tapvpwrvgnd_1") == [], check
    assert ("sky130_fd_sc_hd__tapvpwrvgnd_1", "pin.label") in errors(out, "lef_vs_gds")
    assert errors(out, "abutment") == []
    assert ("sky130_fd_sc_hd__probec_p_8", "rails.position") in errors(out, "grid")
    assert not [r for c, r in errors(out, "lef_vs_gds", "sky130_fd_sc_hd__macro_sparecell") if r == "label.no_pin"]
    metrics = load(out, "pin_access")["cells"]["sky130_fd_sc_hd__inv_1"]["metrics"]
    assert metrics["A"] >= 1 and metrics["Y"] >= 3, metrics
