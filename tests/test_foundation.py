"""Foundation: every cell builds, the committed views equal the regenerated ones, and the damaged
copies of the foundation fail sign-off (the rail check lives in the audit's grid check)."""
from __future__ import annotations

import dataclasses
import os
from pathlib import Path


from cellaudit import library
from cellaudit.build import build
from cellaudit.tech import ROOT, load
from cellaudit.views import lef

STATIC = {"inv_1", "inv_2", "inv_4", "buf_1", "buf_2", "conb_1", "tap_1",
          "fill_1", "fill_2", "fill_4", "decap_4", "decap_8"}
TECH_LEF = Path(os.environ.get("PDK_ROOT", "")) / "sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef"


def test_every_static_cell_builds_on_the_site_grid(tmp_path):
    assert build(tmp_path / "b", lib_dir=tmp_path / "lib") == 0
    t = load()
    names = {c.name for c in library.discover()}
    assert STATIC <= names
    for c in library.discover():
        assert (tmp_path / "b/gds" / f"{c.full_name}.gds").is_file()
        cv = library.draw(c)
        sites = cv.width / t.site_w
        assert abs(sites - round(sites)) < 1e-9, c.name


def test_committed_lef_and_verilog_equal_regenerated(tmp_path):
    build(tmp_path / "b", lib_dir=tmp_path / "lib")
    for name in ("splitclock_sc12t.lef", "splitclock_sc12t.v"):
        assert (tmp_path / "lib" / name).read_text() == (ROOT / "lib" / name).read_text(), \
            f"lib/{name} is stale: run `make cells` and commit it"


def _lib_files(tmp_path, cv, kind, ports):
    cv.write_gds(tmp_path / "lib.gds")
    (tmp_path / "lib.lef").write_text(lef.library_lef(load(), [lef.macro_lef(cv, kind, ports)]))
    return tmp_path / "lib.lef", tmp_path / "lib.gds"


def _grid_errors(tmp_path, cv, cell):
    from cellaudit.checks.run import audit
    lef_path, gds_path = _lib_files(tmp_path, cv, cell.kind, library.pin_order(cell))
    summary = audit([str(TECH_LEF), str(lef_path)], str(gds_path), tmp_path / "audit", checks=["grid"])
    import json
    rep = json.loads((tmp_path / "audit" / "grid.json").read_text())
    return [f["rule"] for f in rep["cells"][cv.name]["findings"] if f["severity"] == "error"], summary


def test_clean_inv_passes_grid(tmp_path):
    cell = next(c for c in library.discover("inv_1"))
    errors, _ = _grid_errors(tmp_path, library.draw(cell), cell)
    assert errors == []


def test_rail_narrowed_below_template_width_fails(tmp_path):
    cell = next(c for c in library.discover("inv_1"))
    cv = library.draw(cell)
    t = load()
    narrow = t.template["rails"]["width"] - 0.08
    for i, sh in enumerate(cv.shapes):
        if sh.net == "VPWR" and sh.layer == "met1":
            x0, _, x1, _ = sh.box
            box = (x0, t.row_h - narrow / 2, x1, t.row_h + narrow / 2)
            cv.shapes[i] = dataclasses.replace(sh, box=box)
            cv.pins["VPWR"]["shapes"] = [("met1", box)]     # the pin view is the rail itself
            break
    errors, _ = _grid_errors(tmp_path, cv, cell)
    assert "rails.position" in errors
