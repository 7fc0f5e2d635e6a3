"""Markdown tables under numbered headings: the one reader of the tables our documents hold
(docs/spec.md, UNMET.md). A table is a header line, a separator line of dashes and its rows; it
belongs to the nearest heading above it, whose leading number (`### 8.1 gcd` -> `8.1`) is the
table's section."""
from __future__ import annotations

import re
from dataclasses import dataclass, field
from pathlib import Path

from ..errors import CellAuditError

_HEADING = re.compile(r"^(#+)\s+(.*?)\s*$")
_NUMBER = re.compile(r"^(\d+(?:\.\d+)*)\.?\s")
_SEPARATOR = re.compile(r"^:?-{3,}:?$")


@dataclass
class Table:
    path: Path
    section: str                # the heading's number ("" when it has none)
    heading: str                # the heading's text
    line: int                   # line of the header
    header: list[str]
    rows: list[tuple[int, list[str]]] = field(default_factory=list)   # (line, cells)


def _cells(line: str) -> list[str]:
    """The cells of one table line; `\\|` is a pipe inside a cell."""
    body = line.strip()
    body = body[1:] if body.startswith("|") else body
    body = body[:-1] if body.endswith("|") and not body.endswith("\\|") else body
    return [c.replace("\\|", "|").strip() for c in re.split(r"(?<!\\)\|", body)]


def tables(path: Path, text: str | None = None) -> list[Table]:
    """Every table of a markdown file. A table without its separator line or a row whose cell
    count differs from its header's is an error naming the file and line."""
    if text is None:
        try:
            text = path.read_text()
        except FileNotFoundError:
            raise CellAuditError(f"{path}: missing") from None
    out: list[Table] = []
    section, heading, table, fence = "", "", None, False
    lines = text.splitlines()
    for n, line in enumerate(lines, 1):
        if line.lstrip().startswith("```"):
            fence = not fence
        if fence:
            table = None
            continue
        if not line.lstrip().startswith("|"):
            table = None
            h = _HEADING.match(line)
            if h:
                heading = h.group(2)
                m = _NUMBER.match(heading + " ")
                section = m.group(1) if m else ""
            continue
        cells = _cells(line)
        if table is None:
            sep = lines[n] if n < len(lines) else ""
            if not all(_SEPARATOR.match(c) for c in _cells(sep)) or len(_cells(sep)) != len(cells):
                raise CellAuditError(f"{path}:{n}: a table header must be followed by a separator "
                                     f"line of {len(cells)} cells (|---|)")
            table = Table(path, section, heading, n, [c.lower() for c in cells])
            out.append(table)
            continue
        if n == table.line + 1:
            continue                        # the separator
        if len(cells) != len(table.header):
            raise CellAuditError(f"{path}:{n}: a row of {len(cells)} cells under a header of "
                                 f"{len(table.header)}: {line.strip()}")
        table.rows.append((n, cells))
    return out
