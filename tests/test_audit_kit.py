"""The audit kit (issue 3): clean synthetic template library passes all six checks; each must-show
damaged copy is caught by its check; bad input exits 2 with a one-line message and no report;
every report validates against the committed schema; a real run on sky130_fd_sc_hd cells."""
from __future__ import annotations

import argparse
import json
import os
from pathlib import Path

import jsonschema
import klayout.rdb as krdb
import pytest

from cellaudit.checks import CHECKS, cli_audit
from cellaudit.checks.report import SCHEMA_PATH, validate
from tests.cases.audit.synth import write_library

PDK = os.environ.get("PDK_ROOT", "")
HD = Path(PDK) / "sky130A/libs.ref/sky130_fd_sc_hd"
TLEF = HD / "techlef/sky130_fd_sc_hd__nom.tlef"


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


def test_clean_library_passes_all_six(clean):
    rc, out = clean
    assert rc == 0
    summary = json.loads((out / "summary.json").read_text())
    assert summary["complete"] is True and summary["exit_code"] == 0
    assert set(summary["checks"]) == set(CHECKS) == {"abutment", "pin_access", "grid", "wells", "lef_vs_gds",
                                                     "pclk_rails"}
    for check in CHECKS:
        assert errors(out, check) == [], check
        doc = load(out, check)
        assert doc["summary"] == {"cells": 4, "failed": 0}
    # pin access counted per pin, from the template tracks (A spans three met1 tracks on one li1 column)
    metrics = load(out, "pin_access")["cells"]["synth__inv_1"]["metrics"]
    assert metrics["A"] == 3 and metrics["Y"] >= 8


def test_reports_validate_and_markers_open(clean):
    _, out = clean
    for check in CHECKS:
        doc = load(out, check)
        validate(doc)   # raises on a report outside the schema
        db = krdb.ReportDatabase("")
        db.load(str(out / f"{check}.lyrdb"))
        # the marker database holds one item per finding of the JSON report
        findings = sum(len(c.get("findings", [])) for c in doc["cells"].values())
        assert db.num_items() == findings, check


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
])
def test_damaged_copy_is_caught(tmp_path, damage, check, cell, rule):
    lef, gds = write_library(tmp_path, damage)
    rc = run_audit([TLEF, lef], gds, tmp_path / "out")
    assert rc == 1
    assert (cell, rule) in errors(tmp_path / "out", check)
    validate(load(tmp_path / "out", check))
    assert json.loads((tmp_path / "out" / "summary.json").read_text())["exit_code"] == 1


def test_pin_access_counts_blocked_landing(tmp_path):
    """met1 OBS over pin A leaves one of its three access points: a warning, not an error."""
    lef, gds = write_library(tmp_path, "pin_blocked")
    assert run_audit([TLEF, lef], gds, tmp_path / "out") == 0
    doc = load(tmp_path / "out", "pin_access")
    inv = doc["cells"]["synth__inv_1"]
    assert inv["metrics"]["A"] == 1
    assert [(f["rule"], f["severity"]) for f in inv["findings"]] == [("pin_access.min", "warning")]
    assert errors(tmp_path / "out", "lef_vs_gds") == []


def _truncated(tmp_path):
    lef, gds = write_library(tmp_path)
    text = lef.read_text()
    cut = text.index("MACRO synth__pclk_4") + 300
    bad = tmp_path / "trunc.lef"
    bad.write_text(text[:cut])
    return [TLEF, bad], gds, ("trunc.lef", "synth__pclk_4")


def _gds_without_cell(tmp_path):
    lef, gds = write_library(tmp_path, drop_gds_cell="synth__inv_1")
    return [TLEF, lef], gds, ("synth.gds", "synth__inv_1")


def _missing_layer(tmp_path):
    lef, gds = write_library(tmp_path)
    bad = tmp_path / "layer.lef"
    bad.write_text(lef.read_text().replace("LAYER met2 ;", "LAYER met9 ;"))
    return [TLEF, bad], gds, ("layer.lef", "synth__pclk_4", "met9")


def _unknown_site(tmp_path):
    lef, gds = write_library(tmp_path)
    bad = tmp_path / "site.lef"
    bad.write_text(lef.read_text().replace("  SITE sc12t ;", "  SITE sc99 ;"))
    return [TLEF, bad], gds, ("site.lef", "synth__", "sc99")


@pytest.mark.parametrize("make", [_truncated, _gds_without_cell, _missing_layer, _unknown_site])
def test_bad_input_exits_2_without_report(tmp_path, capsys, make):
    lefs, gds, words = make(tmp_path)
    out = tmp_path / "out"
    # a complete earlier report in the same directory must not survive as if it were this run's
    clean_lef, clean_gds = write_library(tmp_path / "ok")
    assert run_audit([TLEF, clean_lef], clean_gds, out) == 0
    assert (out / "summary.json").exists()
    capsys.readouterr()
    rc = run_audit(lefs, gds, out)
    err = capsys.readouterr().err.strip()
    assert rc == 2
    assert len(err.splitlines()) == 1, err
    for w in words:
        assert w in err, (w, err)
    assert sorted(p.name for p in out.iterdir()) == []


def test_unknown_site_option(tmp_path, capsys):
    lef, gds = write_library(tmp_path)
    assert run_audit([TLEF, lef], gds, tmp_path / "out", "--site", "nosuch") == 2
    assert "nosuch" in capsys.readouterr().err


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
    """Real kit cells. inv_1 passes abutment, wells, lef_vs_gds and pclk_rails; its li1 pins A
    (x 0.32..0.65) and Y (x 0.72..1.05) lie between the li1 columns x = 0.23 + 0.46k, so strictly
    on-grid access finds 0 points (the router reaches them off-grid; see docs/audit.md). The tap
    cell's VPWR/VGND pins carry the well shapes that its GDS labels VPB/VNB (the kit's convention).
    probec_p_8's met2/via stack sticking out past its edges is VGND/VPWR (traced through the via to
    the labelled met1 rail), so a neighbour's rail stack merges with it: no abutment error; its
    power pins have no met1 rail, which grid reports."""
    out = tmp_path / "hd"
    rc = run_audit([TLEF, HD / "lef/sky130_fd_sc_hd.lef"], HD / "gds/sky130_fd_sc_hd.gds", out,
                   "--cells", "sky130_fd_sc_hd__inv_1,sky130_fd_sc_hd__tapvpwrvgnd_1,sky130_fd_sc_hd__probec_p_8")
    assert rc == 1
    summary = json.loads((out / "summary.json").read_text())
    assert summary["site"] == "unithd" and summary["cells"] == 3
    for check in CHECKS:
        validate(load(out, check))
    for check in ("abutment", "wells", "lef_vs_gds", "pclk_rails"):
        assert errors(out, check, "sky130_fd_sc_hd__inv_1") == [], check
    for check in ("abutment", "wells", "grid", "pin_access", "pclk_rails"):
        assert errors(out, check, "sky130_fd_sc_hd__tapvpwrvgnd_1") == [], check
    assert ("sky130_fd_sc_hd__tapvpwrvgnd_1", "pin.label") in errors(out, "lef_vs_gds")
    assert errors(out, "abutment") == []
    assert ("sky130_fd_sc_hd__probec_p_8", "rails.position") in errors(out, "grid")
    assert load(out, "pin_access")["cells"]["sky130_fd_sc_hd__inv_1"]["metrics"] == {"A": 0, "Y": 0}
