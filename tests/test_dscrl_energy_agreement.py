"""One DSCRL bench: the energies per cycle of the committed reports/cl_sweep.csv (`make sweep`),
reports/phase2_energy.csv (`make phase2`), reports/datasheet.md (`make datasheet`) and of the
DSCRL Liberty of the session's one characterisation (conftest.py dscrl_typical_lib: every DSCRL
cell simulated afresh at the typical corner by the Liberty flow, dscrl_bench.characterise with
its 'alternate' input policy, no cache) agree to 1 % for every cell, load and T that two or more
of them hold. Damaged: the same bench with another input pattern (the last value with X = 1
instead of the first, as the old Liberty bench had it) is caught by the same comparison against
the committed reports."""
from __future__ import annotations

import csv
import re
from pathlib import Path

import pytest

from cellaudit import library, oppoints
from cellaudit.char import dscrl_bench as bench
from cellaudit.char import dscrl_lib, liberty_run, sweep
from cellaudit.tech import ROOT

BUILD = ROOT / "build"
REPORTS = ROOT / "reports"
TOL = 0.01
DSCRL = [c for c in library.discover() if c.name.startswith("dscrl")]


def _short(c) -> str:
    return c.full_name.split("__", 1)[1]


def from_cl_sweep(path: Path = REPORTS / "cl_sweep.csv") -> dict:
    """{(cell full-short name, T ns, CL pF): (E_PCH fJ, E_PCL fJ)} of the DSCRL rows."""
    _, rows = sweep.read(path)
    return {(r["cell"], float(r["T_ns"]), float(r["CL_pF"])): (float(r["E_PCH_fJ"]), float(r["E_PCL_fJ"]))
            for r in rows if r["kind"] == "dscrl"}


def from_phase2(path: Path = REPORTS / "phase2_energy.csv") -> dict:
    """The same keys from phase 2's 4-phase rows (its cells are named by the cell folder)."""
    names = {c.name: _short(c) for c in DSCRL}
    with open(path) as fh:
        return {(names[r["cell"]], float(r["T_ns"]), float(r["CL_pF"])): (float(r["E_PCH_fJ"]), float(r["E_PCL_fJ"]))
                for r in csv.DictReader(fh) if r["system"] == "4phase"}


def from_datasheet(path: Path = REPORTS / "datasheet.md") -> dict:
    """The 'Cells' table: E_PCH / E_PCL at CL 0.1 pF for each T of its header."""
    text = Path(path).read_text()
    head = next(l for l in text.splitlines() if l.startswith("| cell | function"))
    cols = [c.strip() for c in head.strip("|").split("|")]
    e_cols = [(k, float(m.group(1))) for k, c in enumerate(cols)
              for m in [re.search(r"E_PCH / E_PCL fJ, T = ([\d.]+) ns", c)] if m]
    out = {}
    for line in text.splitlines():
        cells = [c.strip() for c in line.strip("|").split("|")]
        if len(cells) == len(cols) and cells[0].startswith("dscrl_"):
            for k, t in e_cols:
                a, b = cells[k].split(" / ")
                out[(cells[0], t, 0.1)] = (float(a), float(b))
    return out


@pytest.fixture(scope="module")
def from_liberty(dscrl_typical_lib):
    """The same keys from the typical corner's DSCRL Liberty (internal_power of PCH and PCL),
    written by the Liberty flow (conftest.py)."""
    lib = dscrl_typical_lib
    t = oppoints.dscrl_point().t * 1e9
    out = {}
    for c in DSCRL:
        e = {p: dscrl_lib.energy_table(lib, c.full_name, p) for p in ("PCH", "PCL")}
        for j, cl in enumerate(e["PCH"]["index_2"]):
            out[(_short(c), t, cl)] = (e["PCH"]["values"][0][j] * 1e3, e["PCL"]["values"][0][j] * 1e3)
    return out


def disagreements(sources: dict[str, dict], tol: float = TOL) -> list[str]:
    """Every (cell, T, CL) held by two or more sources whose E_PCH or E_PCL differ by more than
    tol (relative to the smaller)."""
    keys = {k for s in sources.values() for k in s}
    bad = []
    for k in sorted(keys):
        have = {n: s[k] for n, s in sources.items() if k in s}
        if len(have) < 2:
            continue
        for i, what in ((0, "E_PCH"), (1, "E_PCL")):
            vals = [v[i] for v in have.values()]
            lo, hi = min(vals), max(vals)
            if hi - lo > tol * abs(lo):
                bad.append(f"{k}: {what} " + ", ".join(f"{n} {v[i]:.4g}" for n, v in have.items()))
    return bad


@pytest.fixture(scope="module")
def committed(from_liberty):
    return {"cl_sweep": from_cl_sweep(), "phase2": from_phase2(), "datasheet": from_datasheet(),
            "liberty": from_liberty}


def test_sources_overlap_for_every_cell(committed):
    t = oppoints.dscrl_point().t * 1e9
    for c in DSCRL:
        k = (_short(c), t, 0.1)
        assert all(k in s for s in committed.values()), (k, [n for n, s in committed.items() if k not in s])


def test_reports_and_liberty_agree_to_1_percent(committed):
    bad = disagreements(committed)
    assert not bad, "\n".join(bad)


def _fresh(tmp_path, name: str, stim_of):
    c = library.discover(name)[0]
    spec = bench.cell_spec(c, liberty_run.extract_rc(c, BUILD))
    op = oppoints.dscrl_point()
    (p,) = bench.characterise(spec, tmp_path, op, [0.1], stim=stim_of(spec, op), name=f"{name}_fresh")
    return {(_short(c), op.t * 1e9, 0.1): (p.e_pch * 1e15, p.e_pcl * 1e15)}


def _last_one(spec, op):
    """The damaged pattern (the old Liberty bench's): the last value with X = 1 (binary order)
    instead of the first, against the first value with X = 0."""
    good = bench.stimulus(spec, "alternate", op.system)
    vals = bench._combos(len(spec.inputs))
    one = [v for v in vals if spec.func(*v)][-1]
    zero = [v for v in vals if not spec.func(*v)][0]
    assert one != good.values[0]
    return bench.Stimulus("alternate_last_one", tuple(one if k % 2 == 0 else zero
                                                      for k in range(len(good.values))))


def reports() -> dict:
    """The committed reports' sources (no Liberty): what the damaged bench is compared with, so
    it runs while the session's characterisation is still being made."""
    return {"cl_sweep": from_cl_sweep(), "phase2": from_phase2(), "datasheet": from_datasheet()}


@pytest.mark.parametrize("name", ["dscrl_xor2", "dscrl_maj3_lvt"])
def test_a_changed_input_pattern_is_caught(tmp_path, name):
    """The good pattern is the session's Liberty (test_reports_and_liberty_agree_to_1_percent);
    the damaged one, simulated here, disagrees with every committed report at its key."""
    damaged = _fresh(tmp_path, name, _last_one)
    have = reports()
    (key,) = damaged
    assert all(key in s for s in have.values()), key
    assert not disagreements({k: {key: v[key]} for k, v in have.items()}), key
    bad = disagreements({**have, "damaged": damaged})
    assert bad and all("damaged" in b for b in bad), bad


def test_disagreement_is_reported_per_key():
    a = {("c", 4.0, 0.1): (1.0, 2.0), ("c", 4.0, 0.2): (1.0, 2.0)}
    b = {("c", 4.0, 0.1): (1.0, 2.03), ("d", 4.0, 0.1): (5.0, 5.0)}
    bad = disagreements({"a": a, "b": b})
    assert len(bad) == 1 and "E_PCL" in bad[0] and "('c', 4.0, 0.1)" in bad[0]
    assert not disagreements({"a": a, "b": {("c", 4.0, 0.1): (1.0, 2.019)}})


def test_a_cl_sweep_csv_without_its_columns_is_refused(tmp_path):
    from cellaudit.errors import CellAuditError
    good = (REPORTS / "cl_sweep.csv").read_text()
    assert sweep.read(REPORTS / "cl_sweep.csv")[1]
    bad = tmp_path / "cl_sweep.csv"
    bad.write_text(good.replace(",swing_frac,", ",swing_frac_VDL,", 1))
    with pytest.raises(CellAuditError, match=r"cl_sweep.csv: columns .* \(missing \['swing_frac'\]\)"):
        sweep.read(bad)
