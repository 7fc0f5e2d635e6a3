"""The one extraction (signoff/extraction.py, docs/spec.md 6.6): every capacitance counted once,
the per-net check of sign-off and its damaged copies, nothing joined by a label, one Magic run per
cell and build.

- every cell's RC netlist against its plain C netlist: per net within NET_C_TOLERANCE, devices
  equal (the gate sign-off runs);
- against an independent plain Magic extraction written here (the recipe of Magic's own
  manual: ext2spice cthresh 0 rthresh 0, no extresist) for three cells, net by net, split into
  the capacitance to the substrate and the coupling: a netlist that counted the coupling twice
  (Magic's tracker, issue 550) is off by the coupling;
- damaged copies of an RC netlist (tests/faults.py): one net's capacitance doubled, one coupling
  capacitor dropped, one net of one cell just past the limit above and below among passing nets
  (and the same just inside, passing), each through sign-off's own step;
- garbled inputs: an unparsed line, a family of RC nodes joining two nets, a capacitor within one
  net, a name used twice, a missing file: each an error naming the file;
- the split pin through sign-off, and the store: a second sign-off reads every extraction back.
"""
from __future__ import annotations

import re
import shutil
import subprocess
from pathlib import Path

import pytest

import faults
from cellaudit import library
from cellaudit.errors import CellAuditError
from cellaudit.formats import spice
from cellaudit.signoff import extraction, runner
from cellaudit.tech import ROOT

BUILD = ROOT / "build"
TOL = extraction.NET_C_TOLERANCE
CELLS = {c.name: c for c in library.discover()}


def cell(name: str) -> library.CellSpec:
    return CELLS[name]


def stored(name: str) -> extraction.Extraction:
    return extraction.of_cell(cell(name), BUILD)


def read(path: Path, top: str) -> spice.Subckt:
    return spice.read_subckt(Path(path).read_text(), top, str(path))


# ------------------------------------------------------------------ every cell, the gate's view
def test_every_cell_counts_each_capacitance_once():
    checked, nets = 0, 0
    bad = []
    for c in library.discover():
        ex = extraction.of_cell(c, BUILD)
        if ex.rc_netlist is None:
            assert not ex.devices, c.full_name
            continue
        r = extraction.compare(ex.c_netlist, ex.rc_netlist, c.full_name)
        bad += [f"{c.name}: {x}" for x in r["over"] + r["devices"]]
        checked += 1
        nets += len(r["nets"])
    print(f"\nper-net capacitance: {checked} cells, {nets} nets, {len(bad)} over {TOL:.0%}")
    assert checked >= 90 and not bad, bad[:10]


# ------------------------------------------------------------------ an independent extraction
PLAIN_TCL = """gds read $env(GDS)
load $env(TOP)
select top cell
extract do local
extract all
ext2spice format ngspice
ext2spice cthresh 0
ext2spice rthresh 0
ext2spice subcircuit top on
ext2spice -o plain.spice
quit -noprompt
"""


def independent_plain(gds: Path, top: str, work: Path) -> dict[str, tuple[float, float]]:
    """{net: (to the substrate, coupling)} in fF from Magic run here, outside the product."""
    import os
    work.mkdir(parents=True, exist_ok=True)
    (work / "plain.tcl").write_text(PLAIN_TCL)
    rc = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/magic/sky130A.magicrc"
    subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rc), "plain.tcl"], cwd=work,
                   env={**os.environ, "GDS": str(gds), "TOP": top}, stdin=subprocess.DEVNULL,
                   capture_output=True, timeout=120, check=True)
    sub = re.search(r'^substrate "([^"]+)"', (work / f"{top}.ext").read_text(), re.M).group(1)
    out: dict[str, list[float]] = {}
    for line in (work / "plain.spice").read_text().splitlines():
        m = re.match(r"^C\d+ (\S+) (\S+) ([0-9.eE+-]+)f", line)
        if m:
            a, b, v = m.group(1), m.group(2), float(m.group(3))
            for n, other in ((a, b), (b, a)):
                out.setdefault(n.rstrip("#"), [0.0, 0.0])[0 if other == sub else 1] += v
    return {n: tuple(v) for n, v in out.items()}


def rc_split(ex: extraction.Extraction, top: str) -> dict[str, tuple[float, float]]:
    """The same split of the product's RC netlist, nodes mapped to nets by its resistors."""
    plain, rc = read(ex.c_netlist, top), read(ex.rc_netlist, top)
    to_net = extraction.net_map(rc, plain, "rc")
    sub = next(n for n in plain.ports if n == "VNB")
    out: dict[str, list[float]] = {}
    for c in rc.of_kind("C"):
        a, b = (to_net[n] for n in c.nodes)
        for n, other in ((a, b), (b, a)):
            out.setdefault(n.rstrip("#"), [0.0, 0.0])[0 if other == sub else 1] += c.value * 1e15
    return {n: tuple(v) for n, v in out.items()}


@pytest.mark.parametrize("name", ["inv_1", "dscrl_buf", "dfxtp_1"])
def test_rc_netlist_equals_an_independent_plain_extraction(name, tmp_path):
    c = cell(name)
    want = independent_plain(BUILD / "gds" / f"{c.full_name}.gds", c.full_name, tmp_path)
    got = rc_split(stored(name), c.full_name)
    assert set(want) == set(got)
    coupled = 0
    for net, (ws, wc) in want.items():
        gs, gc = got[net]
        assert gs == pytest.approx(ws, rel=TOL, abs=1e-6), (net, "substrate", gs, ws)
        assert gc == pytest.approx(wc, rel=TOL, abs=1e-6), (net, "coupling", gc, wc)
        # Magic's extresist netlist had the coupling once more on the substrate: far outside TOL
        if net != "VNB" and wc > 0.1 * ws:
            assert abs((gs + gc) - (ws + 2 * wc)) > 2 * TOL * (ws + wc)
            coupled += 1
    assert coupled >= 3


# ------------------------------------------------------------------ damaged copies, via sign-off
def _damaged_store(tmp_path: Path, name: str, edit) -> tuple[str, dict]:
    """Sign-off of `name` reading its extraction from a copy of the store whose RC netlist is
    edited by `edit` (text -> text)."""
    c = cell(name)
    ex = stored(name)
    src = ex.lvs_netlist.parent
    store = tmp_path / "build"
    dst = store / extraction.STORE / c.full_name / src.name
    shutil.copytree(src, dst)
    rc = dst / ex.rc_netlist.name
    rc.write_text(edit(rc.read_text()))
    e = runner.signoff_cell(str(BUILD / "gds" / f"{c.full_name}.gds"), str(tmp_path / "so"),
                            str(c.folder), klayout_deck=False, store=str(store))
    return c.full_name, e


def parasitics_errors(e: dict) -> list[str]:
    return [x for x in e["errors"] if ": parasitics: " in x]


def test_signoff_reads_the_store_and_passes_an_undamaged_copy(tmp_path):
    full, e = _damaged_store(tmp_path, "nand2_1", lambda t: t)
    # klayout_deck=False: the KLayout deck is the sheet's (run_signoff), so no entry here is "ok";
    # every step that ran passed
    assert e["extracted"] == "read back" and e["errors"] == [] and e["lvs"] == "match", e["errors"]
    assert e["parasitics"]["over"] == [] and e["parasitics"]["nets"] >= 6


def test_one_net_doubled_is_caught(tmp_path):
    full, e = _damaged_store(tmp_path, "nand2_1", lambda t: faults.scale_net_capacitance(t, "Y", 2.0))
    errs = parasitics_errors(e)
    assert not e["ok"] and any("net Y:" in x for x in errs), e["errors"]


def test_one_coupling_capacitor_dropped_is_caught(tmp_path):
    ex = stored("nand2_1")
    rc = read(ex.rc_netlist, cell("nand2_1").full_name)
    sub = "VNB"
    # the largest capacitor between two nets, neither the substrate
    biggest = max((c for c in rc.of_kind("C") if sub not in c.nodes), key=lambda c: c.value)
    full, e = _damaged_store(tmp_path, "nand2_1", lambda t: faults.drop_capacitor(t, biggest.name))
    errs = parasitics_errors(e)
    nets = {extraction._base(n) for n in biggest.nodes}
    assert not e["ok"] and all(any(f"net {n}:" in x or f"net {n}#:" in x for x in errs) for n in nets), errs


@pytest.mark.parametrize("side", [+1, -1])
@pytest.mark.parametrize("past", [True, False])
def test_one_net_just_past_the_limit_fails_alone(tmp_path, side, past):
    """Net Y of nand2_1 moved by 1.02 (past) or 0.98 (inside) times the limit, up or down, by
    one capacitor to the substrate at Y's node: Y alone fails past the limit, every net passes
    inside it (the substrate's own total moves by less than the limit either way)."""
    name = "nand2_1"
    ex = stored(name)
    full = cell(name).full_name
    totals = extraction.net_totals(read(ex.c_netlist, full))
    y, vnb = totals["Y"], totals["VNB"]
    delta = side * (1.02 if past else 0.98) * TOL * y
    assert abs(delta) < 0.5 * TOL * vnb          # the substrate stays inside the limit
    _, e = _damaged_store(tmp_path, name, lambda t: faults.add_capacitor(t, "Y", "VNB", delta))
    errs = parasitics_errors(e)
    if past:
        assert e["errors"] == errs and len(errs) == 1 and ": net Y:" in errs[0], e["errors"]
    else:
        assert e["errors"] == [], e["errors"]


def test_devices_differing_from_the_plain_netlist_are_caught(tmp_path):
    _, e = _damaged_store(tmp_path, "nand2_1", lambda t: re.sub(r"(?m)^(X0 .*\bad=)([0-9.]+)",
                                                                 lambda m: m.group(1) + "9.9", t, 1))
    assert any("device" in x and "only in the RC netlist" in x for x in parasitics_errors(e)), e["errors"]


def test_largest_difference_is_the_largest_in_both_orders(tmp_path):
    """Sign-off's worst net: the larger relative difference wins whichever net is listed first,
    and compare flags only the net past the limit."""
    for order in (("A", "B"), ("B", "A")):
        plain = tmp_path / f"c_{''.join(order)}.spice"
        rc = tmp_path / f"rc_{''.join(order)}.spice"
        lines = {"A": ("C0 A VNB 1f", "C0 A VNB 1.005f"), "B": ("C1 B VNB 1f", "C1 B VNB 0.98f")}
        plain.write_text(".subckt t A B VNB\n" + "\n".join(lines[n][0] for n in order) + "\n.ends\n")
        rc.write_text(".subckt t A B VNB\n" + "\n".join(lines[n][1] for n in order) + "\n.ends\n")
        r = extraction.compare(plain, rc, "t")
        worst = runner.largest_difference(r["nets"])
        assert worst[1] == "B" and worst[0] == pytest.approx(0.02)
        assert [x.split(":")[0] for x in r["over"]] == ["net B"]
    assert runner.largest_difference({}) == (0.0, "-")


# ------------------------------------------------------------------ garbled and missing inputs
def _copy(tmp_path: Path, name: str) -> tuple[Path, Path, str]:
    ex = stored(name)
    c = tmp_path / ex.c_netlist.name
    rc = tmp_path / ex.rc_netlist.name
    shutil.copy(ex.c_netlist, c)
    shutil.copy(ex.rc_netlist, rc)
    return c, rc, cell(name).full_name


@pytest.mark.parametrize("edit,what", [
    (lambda t: t.replace(".ends", "Cbroken Y\n.ends", 1), "unparsed element line"),
    (lambda t: t.replace(".ends", "Rjoin A Y.t0 1\n.ends", 1), "are not one net"),
    (lambda t: t.replace(".ends", "Cin Y Y.t0 1f\n.ends", 1), "lies within net"),
    (lambda t: t.replace(".ends", "C0 A VNB 1f\n.ends", 1), "used twice"),
    (lambda t: t.replace(".ends", ""), "has no .ends"),
])
def test_garbled_rc_netlist_is_an_error_naming_the_file(tmp_path, edit, what):
    c, rc, top = _copy(tmp_path, "inv_1")
    rc.write_text(edit(rc.read_text()))
    with pytest.raises(CellAuditError, match=what) as exc:
        extraction.compare(c, rc, top)
    assert rc.name in str(exc.value)


def test_missing_c_netlist_fails_the_cell(tmp_path):
    c, rc, top = _copy(tmp_path, "inv_1")
    c.unlink()
    with pytest.raises(OSError):
        extraction.compare(c, rc, top)
    _, e = _damaged_store(tmp_path / "s", "inv_1", lambda t: t)
    assert e["errors"] == []
    store = tmp_path / "s" / "build" / extraction.STORE
    for f in store.rglob("*.c.spice"):
        f.unlink()
    e = runner.signoff_cell(str(BUILD / "gds" / f"{cell('inv_1').full_name}.gds"), str(tmp_path / "so2"),
                            str(cell("inv_1").folder), klayout_deck=False, store=str(tmp_path / "s" / "build"))
    assert not e["ok"] and e["parasitics"] is None, e
    assert any(": parasitics: crashed" in x for x in e["errors"]), e["errors"]


def test_garbled_res_ext_is_an_error(tmp_path):
    f = tmp_path / "x.res.ext"
    f.write_text('rnode "Y.t0" 0 notanumber 1 2 0\n')
    with pytest.raises(CellAuditError, match="unparsed rnode line"):
        extraction.read_shares(f)


def test_rc_netlist_is_written_in_one_order(tmp_path):
    """Magic lists resistors and capacitors in another order from run to run: the RC netlist
    made from two such orders is the same text, and a changed value is not."""
    ex = stored("inv_1")
    top = cell("inv_1").full_name
    d = ex.lvs_netlist.parent
    raw = (d / f"{top}.rc_raw.spice").read_text().splitlines()
    body = [l for l in raw if l[:1] in "RC"]
    other = [l for l in raw if l[:1] not in "RC"]
    ends = other.index(".ends")
    texts = []
    for k, lines in enumerate((body, body[::-1])):
        f = tmp_path / f"raw{k}.spice"
        f.write_text("\n".join(other[:ends] + lines + other[ends:]) + "\n")
        texts.append(extraction.build_rc(d / f"{top}.c.spice", f, d / f"{top}.res.ext", "VNB", top,
                                         tmp_path / f"rc{k}.spice").read_text())
    assert texts[0] == texts[1]
    changed = (d / f"{top}.c.spice").read_text().replace("0.08974f", "0.08975f")
    (tmp_path / "c2.spice").write_text(changed)
    assert extraction.build_rc(tmp_path / "c2.spice", tmp_path / "raw0.spice", d / f"{top}.res.ext", "VNB",
                               top, tmp_path / "rc2.spice").read_text() != texts[0]


# ------------------------------------------------------------------ labels and the store
def test_split_pin_fails_signoff_naming_the_pin(tmp_path):
    """clkbuf_2 without the one mcon between X's li1 and X's met1 (tests/only_links.py finds it):
    sign-off fails at the extraction, naming pin X."""
    import only_links
    c = cell("clkbuf_2")
    gds = tmp_path / "gds" / f"{c.full_name}.gds"
    gds.parent.mkdir()
    link = only_links.OnlyLink(c.full_name, "mcon", (1280, 765, 1450, 935), "X")
    only_links.rewrite(BUILD / "gds" / f"{c.full_name}.gds", gds, link)
    shutil.copy(BUILD / "gds" / "splitclock_sc12t__tap_1.gds", gds.parent)
    e = runner.signoff_cell(str(gds), str(tmp_path / "so"), str(c.folder), klayout_deck=False)
    assert not e["ok"]
    assert any(x.endswith("extract: split pin X: X, X_uq0 not connected in the layout") for x in e["errors"]), e["errors"]


def test_one_magic_run_per_cell_and_build(tmp_path):
    """A build's second look at a cell reads the store; a changed GDS is a new key and one run."""
    c = cell("inv_1")
    build = tmp_path / "build"
    (build / "gds").mkdir(parents=True)
    shutil.copy(BUILD / "gds" / f"{c.full_name}.gds", build / "gds")
    first = extraction.of_cell(c, build)
    again = extraction.of_cell(c, build)
    assert first.ran and not again.ran and again.rc_netlist == first.rc_netlist
    assert again.rc_netlist.read_text() == first.rc_netlist.read_text()
    assert len(list((build / extraction.STORE / c.full_name).iterdir())) == 1


def test_a_floating_shape_is_one_net_with_unique_names(tmp_path):
    """inv_1 with a floating met2 strip over it (no label, no contact): the former RC netlist
    (Magic's, its parasitics renamed line by line) gave two capacitors one name and ngspice
    refused the deck; the RC netlist here holds the strip as one more net, every name once, each
    capacitance once, and the function test passes."""
    import klayout.db as db
    from cellaudit.char import static_func
    c = cell("inv_1")
    ly = db.Layout()
    ly.read(str(BUILD / "gds" / f"{c.full_name}.gds"))
    ly.cell(c.full_name).shapes(ly.layer(69, 20)).insert(db.Box(100, 1000, 300, 3000))
    gds = tmp_path / f"{c.full_name}.gds"
    ly.write(str(gds))
    ex = extraction.extract(gds, c.full_name, tmp_path / "x", "rc", library.pin_order(c))
    r = extraction.compare(ex.c_netlist, ex.rc_netlist, c.full_name)
    floating = [n for n in r["nets"] if n.startswith("m2_")]
    assert len(floating) == 1 and r["over"] == [] and r["devices"] == []
    assert all(res.ok for res in static_func.run_cell(c, ex.rc_netlist, tmp_path / "f"))


def test_characterisation_refuses_a_split_pin(tmp_path):
    """make liberty's extraction step (liberty_run.extract_all) on a build whose clkbuf_2 lacks
    its only mcon between X's li1 and met1: an error naming the cell and its ports, never tables
    of a netlist whose ports are not the declared ones."""
    import only_links
    from cellaudit.char import engine, liberty_run
    c = cell("clkbuf_2")
    build = tmp_path / "build"
    (build / "gds").mkdir(parents=True)
    link = only_links.OnlyLink(c.full_name, "mcon", (1280, 765, 1450, 935), "X")
    only_links.rewrite(BUILD / "gds" / f"{c.full_name}.gds", build / "gds" / f"{c.full_name}.gds", link)
    with pytest.raises(CellAuditError, match=rf"{c.full_name}: magic: extracted ports .*X_uq0"):
        liberty_run.extract_all([c], build, engine.Stats(), workers=1, progress=False)


def test_one_gds_extracts_byte_for_byte_wherever_it_runs(tmp_path, monkeypatch):
    """The same GDS in folders of other path lengths and under another environment gives the
    same three netlists byte for byte (Magic run as tools/magic.py says): the Liberty CI
    regenerates is made from the committed Liberty's netlists. dlclkp_1: its extresist shares
    moved in their last digit from run to run before, and one internal energy of its Liberty by
    0.28 %."""
    c = cell("dlclkp_1")
    gds = BUILD / "gds" / f"{c.full_name}.gds"
    texts = []
    for k, d in enumerate((tmp_path / "a", tmp_path / "a_much_longer_folder" / "b")):
        if k:
            monkeypatch.setenv("CELLAUDIT_PADDING", "x" * 700)
        ex = extraction.extract(gds, c.full_name, d, "rc", library.pin_order(c))
        texts.append([p.read_text() for p in (ex.lvs_netlist, ex.c_netlist, ex.rc_netlist)])
    assert texts[0] == texts[1]
