"""UNMET.md: the one list of figures the project has set itself and not yet met.

Every report that compares a figure with a goal calls `record(source, rows)` with its misses;
the rows of that source are replaced (a re-run that meets a goal removes its row). Rows of a
figure measured by hand (a fresh-clone CI time, say) are written with `python -m cellaudit.unmet
add`. `.ci/run` prints the list every run; `make release` refuses while it holds a row.

  python -m cellaudit.unmet show            print the list
  python -m cellaudit.unmet check           print it; exit 1 while it holds a row
  python -m cellaudit.unmet add --source S --figure F --goal G --measured M --where W
  python -m cellaudit.unmet clear --source S
"""
from __future__ import annotations

import argparse
import os
import sys
import tempfile
from dataclasses import dataclass
from pathlib import Path

from .errors import CellAuditError
from .formats.markdown import tables

PATH = Path(__file__).resolve().parents[2] / "UNMET.md"
COLUMNS = ("figure", "goal", "measured", "where", "source")
HEAD = """# UNMET: figures we set ourselves and have not met

One row per figure short of its goal: what, the goal, the measured value, where it was measured
(the report or run), and the source that wrote the row (the make target or command that measures
it again). Written through `cellaudit.unmet` only; `.ci/run` prints this list every run and
`make release` refuses to tag while it holds a row.

"""


@dataclass(frozen=True)
class Row:
    figure: str
    goal: str
    measured: str
    where: str
    source: str = ""

    def cells(self) -> tuple[str, ...]:
        return tuple(getattr(self, c) for c in COLUMNS)


def _cell(text: str) -> str:
    return " ".join(str(text).replace("|", "/").split())


def read(path: Path | None = None) -> list[Row]:
    """The rows of UNMET.md; a malformed row is an error naming the file and line."""
    path = path or PATH
    if not path.is_file():
        raise CellAuditError(f"{path}: missing (the list of unmet figures must exist, even empty)")
    rows = []
    for t in tables(path):
        if t.header != list(COLUMNS):
            raise CellAuditError(f"{path}:{t.line}: table header must be | {' | '.join(COLUMNS)} |")
        for n, parts in t.rows:
            if not all(parts[:4]):
                raise CellAuditError(f"{path}:{n}: a row needs a figure, a goal, a measured value "
                                     f"and where it was measured: | {' | '.join(parts)} |")
            rows.append(Row(*parts))
    return rows


def write(rows: list[Row], path: Path | None = None) -> None:
    path = path or PATH
    text = HEAD
    if rows:
        text += "| " + " | ".join(COLUMNS) + " |\n|" + "---|" * len(COLUMNS) + "\n"
        for r in rows:
            text += "| " + " | ".join(_cell(c) for c in r.cells()) + " |\n"
    else:
        text += "(no rows: every figure we set is met)\n"
    fd, tmp = tempfile.mkstemp(dir=path.parent, prefix=".UNMET.", suffix=".tmp")
    with os.fdopen(fd, "w") as fh:
        fh.write(text)
    os.replace(tmp, path)


def record(source: str, misses: list[Row], path: Path | None = None) -> None:
    """Replace every row of `source` with `misses` (empty: the source meets all its goals)."""
    path = path or PATH
    if not source:
        raise CellAuditError("unmet.record: a source (the make target or command) is required")
    for m in misses:
        if not (m.figure and m.goal and m.measured and m.where):
            raise CellAuditError(f"unmet.record: {source}: row without figure/goal/measured/where: {m}")
    keep = [r for r in read(path) if r.source != source] if path.is_file() else []
    write(keep + [Row(m.figure, m.goal, m.measured, m.where, source) for m in misses], path)


def show(path: Path | None = None) -> str:
    path = path or PATH
    rows = read(path)
    if not rows:
        return "UNMET.md: no rows (every figure we set is met)"
    lines = [f"UNMET.md: {len(rows)} figure(s) short of their goal"]
    for r in rows:
        lines.append(f"  - {r.figure}: goal {r.goal}, measured {r.measured} ({r.where}; {r.source})")
    return "\n".join(lines)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m cellaudit.unmet",
                                 description="The list of unmet figures (UNMET.md).")
    sub = ap.add_subparsers(dest="cmd", required=True)
    sub.add_parser("show", help="print the list")
    sub.add_parser("check", help="print the list; exit 1 while it holds a row")
    a = sub.add_parser("add", help="add a row (a figure measured by a run outside make)")
    for c in COLUMNS:
        a.add_argument(f"--{c}", required=True, help=f"the row's {c}")
    c = sub.add_parser("clear", help="remove every row of a source")
    c.add_argument("--source", required=True, help="the source whose rows go")
    args = ap.parse_args(argv)
    try:
        if args.cmd == "add":
            rows = [r for r in read() if r.source == args.source]
            record(args.source, rows + [Row(args.figure, args.goal, args.measured, args.where)])
        elif args.cmd == "clear":
            record(args.source, [])
        print(show())
    except CellAuditError as exc:
        print(f"cellaudit unmet: error: {exc}", file=sys.stderr)
        return 2
    return 1 if args.cmd == "check" and read() else 0


if __name__ == "__main__":
    sys.exit(main())
