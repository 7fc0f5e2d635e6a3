"""Bad input and failures of `cellaudit audit`: every case of
tests/cases/audit/bad_inputs.py exits with its code (2 bad input or usage, 3 internal error) and
one line naming the file and what is wrong, without a traceback; a complete report of an earlier
run in the same directory does not survive; the table in docs/audit.md is the one these cases
print."""
from __future__ import annotations

from pathlib import Path

import pytest

from tests.cases.audit.bad_inputs import CASES, TLEF, normalise, run_case
from tests.cases.audit.synth import write_library
from cellaudit.checks import cli_audit

DOCS = Path(__file__).resolve().parents[1] / "docs" / "audit.md"


def _earlier_report(d: Path, out: Path):
    lef, gds = write_library(d / "ok")
    assert cli_audit._standalone(["audit", "--lef", str(TLEF), "--lef", str(lef), "--gds", str(gds),
                                  "--out", str(out)]) == 0
    assert (out / "summary.json").is_file()


@pytest.mark.parametrize("case", CASES, ids=[c.name for c in CASES])
def test_bad_input(tmp_path, case):
    out = tmp_path / "out"
    if case.name in ("write_fails", "check_crashes", "lef_cut_at_macro", "lib_truncated"):
        _earlier_report(tmp_path, out)
    code, err, used_out = run_case(case, tmp_path)
    lines = err.strip().splitlines()
    assert code == case.code, err
    assert len(lines) == 1, err
    assert "Traceback" not in err
    for w in case.words:
        assert w in lines[0], (w, lines[0])
    if used_out == out and out.is_dir():
        # nothing of this run, and nothing of the earlier one, that looks like a report
        assert not (out / "summary.json").exists()
        assert not list(out.glob("*.json")), sorted(p.name for p in out.iterdir())
        assert not list(out.glob(".*.tmp"))
    for p in tmp_path.rglob("*"):
        if p.is_dir():
            p.chmod(0o755)
    # docs/audit.md holds this case's row with the exit code and the message the run printed
    msg = normalise(err, tmp_path).replace("|", "\\|")
    row = f"| `{case.name}` | {case.what} | {code} | `{msg}` |"
    assert row in DOCS.read_text(), f"docs/audit.md lacks or differs in the row of {case.name}:\n{row}"


def test_docs_table_has_every_case():
    rows = [ln for ln in DOCS.read_text().splitlines() if ln.startswith("| `")]
    assert len(CASES) >= 15
    assert [r.split("`")[1] for r in rows] == [c.name for c in CASES]


def test_debug_shows_the_traceback(tmp_path):
    case = next(c for c in CASES if c.name == "check_crashes")
    code, err, _ = run_case(case, tmp_path, debug=True)
    assert code == 3
    assert "Traceback" in err and "ZeroDivisionError" in err
    assert err.strip().splitlines()[-1].startswith("cellaudit audit: internal error: check grid")
