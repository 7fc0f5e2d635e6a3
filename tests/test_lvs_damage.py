"""LVS alone must fail damaged copies of every cell, just past the kit netgen setup's limits, and
pass the copies just inside them.

For every cell of the library, on the LVS netlist of the build's one extraction of its GDS
(signoff/extraction.of_cell: build/extract/<cell>/<key>/<cell>.lvs.spice, ports in the declared
order; made by `make signoff` before pytest in `make test`), against copies of its hand-written schematic (tests/cases/lvs_damage/
damage.py, the deliberate bugs):
- size: one merged device (the fingers the setup adds into one; the one with the most fingers)
  with every finger's W or L scaled to 1 + 1.1 t and 1 - 1.1 t, t the setup's tolerance for that
  model and property, read from the setup file (MOS: t = 0.01, so x1.011 and x0.989): each must
  fail with property errors; scaled to 1 + 0.9 t and 1 - 0.9 t (x1.009, x0.991) each must match.
  W on the first, third, ... cell of each kind (by name), L on the others; the antenna diode's
  area against the setup's diode tolerance;
- swap: two ports exchanged in the schematic's .subckt line, and the same two in the extracted
  netlist's: the first input with the first output; a cell without such a pair its first two
  outputs (tie), else its first two power ports (decap, diode, tap, fill). Each must fail pin
  matching;
- the undamaged copy must match.
Cells without devices (tap, fill) get the swaps only. The whole table goes to
build/lvs_damage/table.md and its totals to the end of the test output; any miss fails."""
from __future__ import annotations

import json
import shutil
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from cellaudit import library
from cellaudit.signoff import extraction
from cellaudit.tech import ROOT
from cellaudit.tools import netgen

sys.path.insert(0, str(Path(__file__).parent / "cases" / "lvs_damage"))
import damage  # noqa: E402

OUT = ROOT / "build" / "lvs_damage"
PAST, INSIDE = 1.1, 0.9          # multiples of the setup's tolerance


def swap_pair(cell: library.CellSpec) -> tuple[str, str]:
    pins = cell.spec["pins"]
    ins = [p for p, d in pins.items() if d == "INPUT"]
    outs = [p for p, d in pins.items() if d == "OUTPUT"]
    if ins and outs:
        return ins[0], outs[0]
    if len(outs) >= 2:
        return outs[0], outs[1]
    return tuple(cell.spec["supplies"][:2])


def size_property(cell: library.CellSpec, group: list[damage.Device], index: int) -> str:
    if not group[0].is_mos:
        return "area"
    return "w" if index % 2 == 0 else "l"


def cases_of(cell: library.CellSpec, index: int, tolerances: dict, work: Path) -> list[dict]:
    """The damaged copies of one cell: rows of the table, each with the texts to compare."""
    name = cell.full_name
    layout = extraction.of_cell(cell, ROOT / "build").lvs_netlist.read_text()
    schematic = cell.schematic.read_text()
    rows = [dict(damage="none", target="-", expect="match", lay=layout, sch=schematic)]
    a, b = swap_pair(cell)
    rows.append(dict(damage="swap in schematic", target=f"{a} <-> {b}", expect="mismatch",
                     lay=layout, sch=damage.swap_ports(schematic, name, a, b)))
    rows.append(dict(damage="swap in layout", target=f"{a} <-> {b}", expect="mismatch",
                     lay=damage.swap_ports(layout, name, a, b), sch=schematic))
    devs = damage.devices(schematic, name, work / "read.spice")
    if devs:
        group = damage.largest_group(devs)
        prop = size_property(cell, group, index)
        tol = tolerances[group[0].model][prop]
        target = f"{'+'.join(d.name for d in group)} ({len(group)} fingers) {prop}"
        for label, k, expect in (("size past", 1 + PAST * tol, "mismatch"), ("size past", 1 - PAST * tol, "mismatch"),
                                 ("size inside", 1 + INSIDE * tol, "match"), ("size inside", 1 - INSIDE * tol, "match")):
            rows.append(dict(damage=f"{label} x{k:.4g}", target=target, expect=expect, lay=layout,
                             sch=damage.scale_merged(schematic, group, prop, k)))
    return rows


def run_case(cell: library.CellSpec, k: int, row: dict) -> dict:
    d = OUT / cell.full_name / f"case{k}"
    d.mkdir(parents=True)
    (d / "layout.spice").write_text(row["lay"])
    (d / "schematic.spice").write_text(row["sch"])
    r = netgen.lvs(d / "layout.spice", cell.full_name, d / "schematic.spice", cell.full_name, d,
                   port_order=library.pin_order(cell))
    return {**{k2: v for k2, v in row.items() if k2 not in ("lay", "sch")}, "cell": cell.full_name,
            "kind": cell.cell_kind, "lvs": r.result, "reason": r.reason, "ok": r.result == row["expect"],
            "report": str(d)}


def test_lvs_fails_every_damaged_copy_and_passes_the_controls(summary_lines):
    summary = ROOT / "build" / "signoff" / "summary.json"
    assert summary.is_file(), f"{summary} missing: sign-off must run first (`make signoff`)"
    signed = json.loads(summary.read_text())["cells"]
    cells = library.discover()
    unsigned = [c.full_name for c in cells if not signed.get(c.full_name, {}).get("ok")]
    assert not unsigned, f"cells not signed off clean, no baseline to damage: {unsigned}"
    tolerances = netgen.setup_tolerances()
    shutil.rmtree(OUT, ignore_errors=True)
    OUT.mkdir(parents=True)
    jobs = []
    for kind in ("static", "dscrl", "physical"):
        of_kind = sorted((c for c in cells if c.cell_kind == kind), key=lambda c: c.full_name)
        for index, cell in enumerate(of_kind):
            work = OUT / cell.full_name
            work.mkdir()
            jobs += [(cell, k, row) for k, row in enumerate(cases_of(cell, index, tolerances, work))]
    with ThreadPoolExecutor(max_workers=2) as pool:
        rows = list(pool.map(lambda j: run_case(*j), jobs))
    lines = ["# LVS on damaged copies (tests/test_lvs_damage.py)", "",
             "| cell | kind | damage | device or ports | expect | LVS | right | reason |",
             "|---|---|---|---|---|---|---|---|"]
    lines += [f"| {r['cell']} | {r['kind']} | {r['damage']} | {r['target']} | {r['expect']} | {r['lvs']} | "
              f"{'yes' if r['ok'] else 'MISS'} | {r['reason'][:160]} |" for r in rows]
    (OUT / "table.md").write_text("\n".join(lines) + "\n")
    misses = [r for r in rows if not r["ok"]]
    with_devices = {r["cell"] for r in rows if r["damage"].startswith("size")}
    props = {(r["kind"], r["target"].rsplit(" ", 1)[1]) for r in rows if r["damage"].startswith("size")}
    summary_lines.append(
        f"LVS damage table ({OUT / 'table.md'}): {len(rows)} cases on {len(cells)} cells "
        f"({len(with_devices)} with devices), {len(rows) - len(misses)} as expected, {len(misses)} missed")
    assert {c.full_name for c in cells if netgen.subckt_body(c.schematic, c.full_name)[1]} == with_devices
    for kind in ("static", "dscrl"):
        assert {(kind, "w"), (kind, "l")} <= props, (kind, props)
    assert not misses, "\n".join(f"{r['cell']}: {r['damage']} {r['target']}: expected {r['expect']}, "
                                 f"got {r['lvs']}: {r['reason']} ({r['report']})" for r in misses[:10])


def test_the_largest_merged_device_is_chosen_in_either_order(tmp_path):
    """The damaged device is the merge class with the most fingers, wherever it stands: a
    3-finger NMOS (two of them with drain and source exchanged, as netgen permutes them) beside
    a 1-finger PMOS, listed in both orders."""
    n = ["XN1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15",
         "XN2 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15",
         "XN3 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15"]
    p = ["XP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15"]
    for body in (n + p, p + n):
        text = ".subckt c A Y VPWR VGND VPB VNB\n" + "\n".join(body) + "\n.ends\n"
        group = damage.largest_group(damage.devices(text, "c", tmp_path / "c.spice"))
        assert sorted(d.name for d in group) == ["XN1", "XN2", "XN3"]
        scaled = damage.scale_merged(text, group, "w", 1.011)
        assert "w=0.65715" in scaled and "w=0.42462" in scaled and "XP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 " in scaled
