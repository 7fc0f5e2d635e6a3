"""views and liberty: the synthetic library's LEF, GDS, three Liberty corners, Verilog
and CDL agree and its tables are sound; each damaged view is caught by its check and rule, on the
damaged cell; our own library's Liberty and Verilog views pass both checks; the readers take the
kits' files (hd: its Verilog with `ifdef branches, its CDL with *.PININFO)."""
from __future__ import annotations

import json
import os
from pathlib import Path

import pytest

from cellaudit.checks import cli_audit, viewread
from cellaudit.checks.report import validate
from tests.cases.audit.synth import VIEW_DAMAGES, write_views

PDK = os.environ.get("PDK_ROOT", "")
HD = Path(PDK) / "sky130A/libs.ref/sky130_fd_sc_hd"
TLEF = HD / "techlef/sky130_fd_sc_hd__nom.tlef"
ROOT = Path(__file__).resolve().parents[1]


def audit(v, out, *extra):
    argv = ["audit", "--lef", str(TLEF), "--lef", str(v["lef"]), "--gds", str(v["gds"]),
            "--verilog", str(v["verilog"]), "--cdl", str(v["cdl"]), "--out", str(out),
            "--checks", "views,liberty", *extra]
    for lib in v["libs"]:
        argv += ["--lib", str(lib)]
    return cli_audit._standalone(argv)


def findings(out, check, severity="error"):
    doc = json.loads((Path(out) / f"{check}.json").read_text())
    validate(doc)
    return [(c, f["rule"]) for c, e in doc["cells"].items() for f in e["findings"] if f["severity"] == severity]


def test_clean_views_agree(tmp_path):
    v = write_views(tmp_path)
    assert audit(v, tmp_path / "out") == 0
    assert findings(tmp_path / "out", "views") == [] and findings(tmp_path / "out", "liberty") == []
    assert findings(tmp_path / "out", "liberty", "warning") == []


@pytest.mark.parametrize("damage", sorted(VIEW_DAMAGES))
def test_damaged_view_is_caught(tmp_path, damage):
    check, rule = VIEW_DAMAGES[damage]
    v = write_views(tmp_path, damage)
    assert audit(v, tmp_path / "out") == 1
    found = findings(tmp_path / "out", check)
    assert any(r == rule for _, r in found), found
    cells = {c for c, r in found if r == rule}
    assert cells <= {"synth__inv_1", "synth__pclk_4"} or rule == "views.pg", found


def test_our_library_views_and_liberty_pass(tmp_path):
    """lib/*.lib (every shipped corner) and lib/splitclock_sc12t.v against lib/splitclock_sc12t.lef;
    the GDS is the build's (make cells)."""
    gds = ROOT / "build/gds/splitclock_sc12t.gds"
    assert gds.is_file(), f"{gds}: missing (make cells)"
    argv = ["audit", "--lef", str(TLEF), "--lef", str(ROOT / "lib/splitclock_sc12t.lef"), "--gds", str(gds),
            "--verilog", str(ROOT / "lib/splitclock_sc12t.v"), "--checks", "views,liberty", "--out", str(tmp_path)]
    for lib in sorted((ROOT / "lib").glob("*.lib")):
        argv += ["--lib", str(lib)]
    assert cli_audit._standalone(argv) == 0
    assert findings(tmp_path, "views") == [] and findings(tmp_path, "liberty") == []


def test_readers_take_the_kit_files():
    v = viewread.read_verilog(str(HD / "verilog/sky130_fd_sc_hd.v"))
    assert v["sky130_fd_sc_hd__inv_1"] == {"Y": "output", "A": "input", "VPWR": "input", "VGND": "input",
                                           "VPB": "input", "VNB": "input"}
    c = viewread.read_cdl(str(HD / "cdl/sky130_fd_sc_hd.cdl"))
    assert c["sky130_fd_sc_hd__inv_1"]["Y"] == "output" and set(c["sky130_fd_sc_hd__inv_1"]) == {
        "A", "VGND", "VNB", "VPB", "VPWR", "Y"}
    lib = viewread.read_liberty(str(HD / "lib/sky130_fd_sc_hd__tt_025C_1v80.lib"))
    inv = lib.cells["sky130_fd_sc_hd__inv_1"]
    assert lib.corner == "tt" and abs(inv.area - 1.38 * 2.72) < 1e-6
    assert inv.pg_pins["VPWR"] == {"pg_type": "primary_power", "related_bias_pin": "VPB"}
    t = inv.arcs[0].tables["cell_rise"]
    assert t.values.shape == (7, 7) and t.variables == ("input_net_transition", "total_output_net_capacitance")


def test_corner_order_compares_only_pairs_whose_conditions_agree(tmp_path):
    """A slower process is held slower (an error) only at the same temperature and a voltage no
    higher; the conditions come from nom_temperature / nom_voltage, else the corner name."""
    from cellaudit.checks.liberty import comparable
    head = 'library (x__{n}) {{\n  time_unit : "1ns";\n{extra}}}\n'
    libs = {}
    for n, extra in (("ss_n40C_1v60", ""), ("tt_100C_1v80", ""), ("ss_100C_1v60", ""),
                     ("tt_025C_1v80", ""), ("ss_hot", "  nom_temperature : 125;\n  nom_voltage : 1.6;\n"),
                     ("ss_hot_hv", "  nom_temperature : 125;\n  nom_voltage : 1.95;\n"),
                     ("tt_hot", "  nom_temperature : 125;\n  nom_voltage : 1.8;\n")):
        p = tmp_path / f"x__{n}.lib"
        p.write_text(head.format(n=n, extra=extra))
        libs[n] = viewread.read_liberty(str(p))
    assert (libs["ss_n40C_1v60"].temp, libs["ss_n40C_1v60"].voltage) == (-40.0, 1.6)
    assert (libs["ss_hot"].temp, libs["ss_hot"].voltage) == (125.0, 1.6)
    assert comparable(libs["ss_100C_1v60"], libs["tt_100C_1v80"])
    # another temperature, either way: not a pair to hold
    assert not comparable(libs["ss_100C_1v60"], libs["tt_025C_1v80"])
    assert not comparable(libs["ss_hot"], libs["tt_100C_1v80"])
    assert not comparable(libs["ss_n40C_1v60"], libs["tt_100C_1v80"])
    assert not comparable(libs["ss_n40C_1v60"], libs["tt_025C_1v80"])
    # the slower process at a higher voltage
    assert not comparable(libs["ss_hot_hv"], libs["tt_hot"])
