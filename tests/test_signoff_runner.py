"""Sign-off layouts (between taps, abutment array) on kit cells copied from $PDK_ROOT at run time
into a tmp build dir, and the runner/summary on our cells (GDS of `make cells`, cell folders
copied into a tmp cells folder, damaged copies renamed)."""
import json
import os
import shutil
import sys
from argparse import ArgumentParser
from pathlib import Path

import gdstk
import pytest

from cellaudit import library
from cellaudit import tech as techmod
from cellaudit.errors import CellAuditError
from cellaudit.signoff import arrays, cli_signoff
from cellaudit.signoff.runner import run_signoff
from cellaudit.tools import klayout, magic

sys.path.insert(0, str(Path(__file__).parent / "cases" / "signoff"))
import kit  # noqa: E402

L = kit.KIT_LIB


def test_pair_sequence_covers_every_ordered_pair():
    for n in (1, 2, 5, 12):
        seq = arrays.pair_sequence(n)
        assert len(seq) == n * n + 1
        assert {(a, b) for a, b in zip(seq, seq[1:])} == {(a, b) for a in range(n) for b in range(n)}
    short = arrays.pair_sequence(100, max_placements=1000)
    assert len(short) <= 1000
    pairs = set(zip(short, short[1:]))
    assert all((i, i) in pairs and (i, i + 1) in pairs and (i + 1, i) in pairs for i in range(99))


def test_between_taps_is_clean_where_lone_cell_is_not(tmp_path):
    inv = kit.kit_cell_gds("inv_1", tmp_path / "gds")
    tap = kit.kit_cell_gds("tap_1", tmp_path / "gds")
    path, top = arrays.between_taps(inv, tap, tmp_path / "bt" / "bt.gds")
    r = magic.drc(path, top, tmp_path / "w")
    assert (r.count, r.boxes) == (0, 0), r.rules
    assert magic.drc(inv, inv.stem, tmp_path / "w").count > 0    # the lone cell fails tap rules
    assert klayout.run_deck(path, top, tmp_path / "w").count == 0


def kit_build(tmp_path, names=("inv_1", "buf_1", "nand2_1", "tap_1")):
    build = tmp_path / "build"
    for n in names:
        kit.kit_cell_gds(n, build / "gds")
        kit.kit_schematic(n, tmp_path / "cells" / n / f"{n}.spice")
    return build


def test_abutment_array_rows_mirrored_taps_within_reach(tmp_path):
    t = techmod.load()
    build = kit_build(tmp_path, names=("inv_1", "inv_2", "buf_1", "buf_2", "nand2_1", "conb_1", "tap_1"))
    files = sorted((build / "gds").glob("*.gds"))
    info = arrays.abutment_array(files, build / "gds" / f"{L}__tap_1.gds", tmp_path / "a" / "arr.gds",
                                 "arr", row_segments=1)
    assert info.rows >= 2 and info.placements >= len(files) ** 2 + 1
    max_run = min(t.template["tap"]["max_spacing"], 2 * min(t.rule("LU.2"), t.rule("LU.3")))
    widths = {f.stem: arrays.load_cell(f).width for f in files}
    for seg in info.segments:
        assert sum(widths[c] for c in seg) <= max_run + 1e-9
    lib = gdstk.read_gds(str(info.path))
    top = next(c for c in lib.cells if c.name == "arr")
    assert any(r.x_reflection for r in top.references) and any(not r.x_reflection for r in top.references)
    r = magic.drc(info.path, "arr", tmp_path / "w")
    assert (r.count, r.boxes) == (0, 0), r.rules


OURS = techmod.load().template["library"]
OUR_GDS = techmod.ROOT / "build" / "gds"


def our_build(tmp_path, names=("inv_1", "buf_1", "nand2_1", "tap_1")):
    """A build dir with our cells' GDS (from `make cells`) and a cells folder of their cell.yaml
    and schematics, as `cellaudit signoff --schematics DIR` takes it."""
    build = tmp_path / "build"
    (build / "gds").mkdir(parents=True)
    for n in names:
        spec = library.read_cell(techmod.ROOT / "cells" / n)
        shutil.copy(OUR_GDS / f"{spec.full_name}.gds", build / "gds")
        shutil.copytree(spec.folder, tmp_path / "cells" / n)
    return build


def renamed_copy(tmp_path, build, src: str, new: str, edit=None):
    """Cell `src` of our library as cell `new` (GDS top cell, cell.yaml `cell:`, schematic), its
    layout changed by `edit(cell)` (a damaged copy)."""
    lib = gdstk.read_gds(str(OUR_GDS / f"{OURS}__{src}.gds"))
    cell = next(c for c in lib.cells if c.name == f"{OURS}__{src}")
    cell.name = f"{OURS}__{new}"
    if edit:
        edit(cell)
    lib.write_gds(str(build / "gds" / f"{OURS}__{new}.gds"))
    folder = tmp_path / "cells" / new
    folder.mkdir(parents=True)
    (folder / "cell.yaml").write_text(f"cell: {new}\n" + (techmod.ROOT / "cells" / src / "cell.yaml").read_text())
    (folder / f"{new}.spice").write_text(
        (techmod.ROOT / "cells" / src / f"{src}.spice").read_text().replace(f"{OURS}__{src}", f"{OURS}__{new}"))


def test_runner_summary_and_damaged_cells(tmp_path):
    build = our_build(tmp_path)
    t = techmod.load()

    def no_gate_contact(cell):        # a damaged inverter (gate contact gone) must fail LVS ...
        bad = [p for p in cell.polygons if kit.gate_contact(cell, p)]
        assert bad
        cell.remove(*bad)

    def li1_sliver(cell):             # ... and one with an li1 sliver just below li.3 must fail DRC
        li = t.layer("li1")
        top_li = max((p for p in cell.polygons if (p.layer, p.datatype) == li),
                     key=lambda p: p.bounding_box()[1][1])
        (x0, y0), (x1, y1) = top_li.bounding_box()
        gap = t.rule("li.3") - t.grid
        cell.add(gdstk.rectangle((x0, y1 + gap), (x1, y1 + gap + t.snap_up(t.rule("li.1"))),
                                 layer=li[0], datatype=li[1]))
    renamed_copy(tmp_path, build, "inv_1", "invnc_1", no_gate_contact)
    renamed_copy(tmp_path, build, "inv_1", "invli_1", li1_sliver)

    s = run_signoff(build, jobs=2, schematic_dir=tmp_path / "cells")
    on_disk = json.loads((build / "signoff" / "summary.json").read_text())
    assert on_disk["ok"] is False and s["ok"] is False
    c = on_disk["cells"]
    good = c[f"{OURS}__inv_1"]
    assert (good["drc_magic"], good["drc_magic_boxes"], good["drc_klayout"], good["lvs"]) == (0, 0, 0, "match")
    assert good["rc_function"] == {"tt": "pass", "ss": "pass"}
    assert good["ok"] and (Path(good["logs"]).is_dir() or (Path.cwd() / good["logs"]).is_dir())
    assert c[f"{OURS}__nand2_1"]["ok"] and c[f"{OURS}__buf_1"]["ok"] and c[f"{OURS}__tap_1"]["ok"]
    assert c[f"{OURS}__invnc_1"]["lvs"] == "mismatch" and not c[f"{OURS}__invnc_1"]["ok"]
    bad = c[f"{OURS}__invli_1"]
    assert bad["drc_magic"] > 0 and bad["drc_klayout"] > 0 and not bad["ok"]
    assert "li.3" in bad["drc_klayout_rules"]
    arr = on_disk["array"]
    assert arr["drc_magic"] > 0 and not arr["ok"]      # the damaged cell is in the array too


def test_schematics_dir_finds_cells_by_their_folder(tmp_path):
    """--schematics DIR reads DIR as the default reads cells/: a DSCRL cell's folder has no drive
    suffix (cells/dscrl_buf holds splitclock_sc12t__dscrl_buf_1)."""
    build = our_build(tmp_path, names=("dscrl_buf", "tap_1"))
    s = run_signoff(build, jobs=2, cells="dscrl_buf*", schematic_dir=tmp_path / "cells")
    e = s["cells"][f"{OURS}__dscrl_buf_1"]
    assert e["lvs"] == "match" and e["ok"], e["errors"]
    assert list(s["cells"]) == [f"{OURS}__dscrl_buf_1"]


def test_runner_records_tool_failure_and_goes_on(tmp_path, monkeypatch, capsys):
    build = our_build(tmp_path, names=("inv_1", "tap_1"))
    (tmp_path / "cells" / "tap_1" / "tap_1.spice").unlink()          # a missing schematic
    bindir = tmp_path / "bin"
    bindir.mkdir()
    fake = bindir / "klayout"                                        # a klayout that crashes
    fake.write_text("#!/bin/sh\nexit 1\n")
    fake.chmod(0o755)
    monkeypatch.setenv("PATH", f"{bindir}:{os.environ['PATH']}")
    ap = ArgumentParser()
    cli_signoff.register(ap.add_subparsers(dest="cmd"))
    args = ap.parse_args(["signoff", "--build", str(build), "--jobs", "2",
                          "--schematics", str(tmp_path / "cells")])
    assert args.func(args) == 1
    s = json.loads((build / "signoff" / "summary.json").read_text())
    inv = s["cells"][f"{OURS}__inv_1"]
    assert inv["drc_magic"] == 0 and inv["lvs"] == "match"          # the other tools still ran
    assert inv["drc_klayout"] is None and not inv["ok"]
    assert any(e.startswith(f"{OURS}__inv_1: drc_klayout: ") and "klayout: exited with code 1" in e
               and "log: " in e for e in inv["errors"])
    assert any(e.startswith(f"{OURS}__tap_1: lvs: ") and "schematic file missing" in e
               for e in s["cells"][f"{OURS}__tap_1"]["errors"])
    out = capsys.readouterr().out
    assert "FAIL" in out and "ok   KLayout deck" not in out


def test_runner_with_no_cells(tmp_path):
    with pytest.raises(CellAuditError, match="no cell GDS"):
        run_signoff(tmp_path / "build", jobs=1)


def test_schematics_dir_without_cell_folders_is_bad_input(tmp_path, capsys):
    build = our_build(tmp_path, names=("inv_1",))
    ap = ArgumentParser()
    cli_signoff.register(ap.add_subparsers(dest="cmd"))
    (tmp_path / "empty").mkdir()
    with pytest.raises(CellAuditError, match=r"empty: no cell folder \(<folder>/cell.yaml\) in it"):
        run_signoff(build, schematic_dir=tmp_path / "empty")
    from cellaudit import cli
    assert cli.main(["signoff", "--build", str(build), "--schematics", str(tmp_path / "empty")]) == 2
    err = capsys.readouterr().err.strip().splitlines()
    assert len(err) == 1 and "no cell folder" in err[0]


def test_cells_pattern(tmp_path):
    from cellaudit.signoff.runner import find_cells
    build = kit_build(tmp_path, names=("inv_1", "tap_1"))
    assert [p.stem for p in find_cells(build / "gds", "inv_*")] == [f"{L}__inv_1"]
