"""Split pins: a contact that alone joins two labelled pieces of one pin, removed, must fail the
extraction naming the pin (Magic's `extract unique` keeps the pieces apart, `X` and `X_uq0`;
without it the netlist writer joins them by name and LVS passes). The contacts come from the
layout alone (only_links.py); each damaged copy is extracted with the sign-off's extraction."""
from __future__ import annotations

import resource
import time
from concurrent.futures import ProcessPoolExecutor

import klayout.db as db
import pytest

import only_links
from cellaudit import library
from cellaudit.errors import CellAuditError
from cellaudit.signoff import extraction
from cellaudit.tech import load

GDS_DIR = only_links.GDS_DIR
WORKERS = 2
KNOWN = only_links.OnlyLink("splitclock_sc12t__clkbuf_2", "mcon", (1280, 765, 1450, 935), "X")
# Chosen from the enumerator's own output: of the cells it reports nothing for, the one with the
# most mcons (53). Each of its labels is on one layer only (signals li1, supplies met1, power
# clocks met2), so this checks that the rail mcons and vias give no false record. No library cell
# has a label on two layers joined by parallel contacts (every such label has a record): that
# case is built in test_parallel_contact_is_no_bridge.
NONE_CELL = "splitclock_sc12t__dscrl_mux2_lvt_1"
UNDAMAGED = 4           # cells (most records first) whose undamaged copies are extracted


def _cpu() -> float:
    own, kids = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + kids.ru_utime + kids.ru_stime


@pytest.fixture(scope="module")
def found():
    """{cell full name: (spec, [records])} for every library cell; a missing GDS raises."""
    specs = library.discover()
    assert specs, "library.discover() found no cells"
    return {s.full_name: (s, only_links.only_links(GDS_DIR / f"{s.full_name}.gds")) for s in specs}


def _extract(job):
    """Worker: write the copy (damaged when `link` is given), extract it, return its errors."""
    gds, link, top, pins, work = job
    try:
        work.mkdir(parents=True)
        copy = only_links.rewrite(gds, work / f"{top}.gds", link)
        ex = extraction.extract(copy, top, work / "extract", parasitics="none",
                                port_order=None if link else pins)
        return extraction.split_pin_errors(ex, pins), ex.ports, None
    except CellAuditError as exc:
        return None, None, str(exc)


def test_known_case_and_a_clean_cell():
    links = only_links.only_links(GDS_DIR / f"{KNOWN.cell}.gds")
    assert KNOWN in links, links
    assert only_links.only_links(GDS_DIR / f"{NONE_CELL}.gds") == []


def test_parallel_contact_is_no_bridge(tmp_path):
    # a second mcon beside the known one, inside the same li1 and met1 pieces: neither is alone
    layout = db.Layout()
    layout.read(str(GDS_DIR / f"{KNOWN.cell}.gds"))
    l, b, r, t = KNOWN.bbox
    layout.top_cell().shapes(layout.find_layer(*load().layer("mcon"))).insert(db.Box(l, b + 10, r, t + 10))
    gds = tmp_path / f"{KNOWN.cell}.gds"
    layout.write(str(gds))
    assert [lk for lk in only_links.only_links(gds) if lk.label == "X"] == []


def test_garbled_input_raises(tmp_path):
    # no labels at all: nothing can be checked, which must not read as "no split pin"
    layout = db.Layout()
    layout.read(str(GDS_DIR / f"{KNOWN.cell}.gds"))
    for idx in layout.layer_indexes():
        shapes = layout.top_cell().shapes(idx)
        for s in [s for s in shapes.each() if s.is_text()]:
            shapes.erase(s)
    gds = tmp_path / f"{KNOWN.cell}.gds"
    layout.write(str(gds))
    with pytest.raises(CellAuditError, match="no label"):
        only_links.only_links(gds)
    with pytest.raises(CellAuditError, match="GDS missing"):
        only_links.only_links(tmp_path / "splitclock_sc12t__nothing.gds")
    # a label beside its metal: attached to nothing, so not silently dropped
    layout = db.Layout()
    layout.read(str(GDS_DIR / f"{KNOWN.cell}.gds"))
    li1_label = layout.find_layer(*load().layer("li1", "label"))
    layout.top_cell().shapes(li1_label).insert(db.Text("X", db.Trans(-5000, -5000)))
    layout.write(str(gds))
    with pytest.raises(CellAuditError, match="lies on no li1"):
        only_links.only_links(gds)


def test_each_only_link_removed_fails_naming_the_pin(found, tmp_path, summary_lines):
    jobs = [(GDS_DIR / f"{cell}.gds", lk, cell, library.pin_order(spec), tmp_path / f"{n:03d}_{cell}")
            for n, (cell, spec, lk) in enumerate((c, s, lk) for c, (s, lks) in found.items() for lk in lks)]
    assert jobs, "the enumerator found no contact to remove: nothing was checked"
    cpu0, wall0 = _cpu(), time.monotonic()
    with ProcessPoolExecutor(WORKERS) as pool:
        results = list(pool.map(_extract, jobs))
    cpu, wall = _cpu() - cpu0, time.monotonic() - wall0
    misses, extra = [], []
    for (_, lk, cell, _, _), (errs, ports, failed) in zip(jobs, results):
        where = f"{cell} {lk.layer} {lk.bbox} (pin {lk.label})"
        if failed:
            misses.append(f"{where}: extraction failed: {failed}")
        elif not any(e.startswith(f"split pin {lk.label}:") for e in errs):
            misses.append(f"{where}: not named; errors {errs}, ports {ports}")
        elif len(errs) > 1:
            extra.append(f"{where}: also {[e for e in errs if not e.startswith(f'split pin {lk.label}:')]}")
    line = (f"split pins: {len(jobs)} contacts removed in {len({j[2] for j in jobs})} cells, "
            f"{len(jobs) - len(misses)} named; {cpu:.1f} CPU-s ({wall:.1f} s wall, {WORKERS} workers)")
    print(line)
    if extra:                   # other labels split too: the layout model and Magic disagree
        print("\n".join(extra))
    summary_lines.append(line)
    assert not misses, "\n".join(misses)


def test_undamaged_copies_have_no_split_pin(found, tmp_path):
    top = sorted(found.items(), key=lambda kv: (-len(kv[1][1]), kv[0]))[:UNDAMAGED]
    assert top and all(lks for _, (_, lks) in top), "no cell with records"
    jobs = [(GDS_DIR / f"{cell}.gds", None, cell, library.pin_order(spec), tmp_path / cell)
            for cell, (spec, _) in top]
    with ProcessPoolExecutor(WORKERS) as pool:
        results = list(pool.map(_extract, jobs))
    bad = [f"{job[2]}: {failed or errs} ports {ports}" for job, (errs, ports, failed) in zip(jobs, results)
           if failed or errs or sorted(ports) != sorted(job[3])]
    assert not bad, "\n".join(bad)
