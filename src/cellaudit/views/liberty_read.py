"""Read back the few things our tests need from a Liberty file we wrote: per cell, per output pin,
per related pin, the NLDM tables with their axes."""
from __future__ import annotations

import re
from pathlib import Path

from ..errors import CellAuditError

_NUMS = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")


def _block(text: str, start: int) -> tuple[str, int]:
    """The text of the {...} group whose '{' is at or after start; returns (body, end index)."""
    i = text.index("{", start)
    depth = 0
    for j in range(i, len(text)):
        if text[j] == "{":
            depth += 1
        elif text[j] == "}":
            depth -= 1
            if depth == 0:
                return text[i + 1:j], j + 1
    raise ValueError("unbalanced braces")


def _groups(text: str, kind: str):
    for m in re.finditer(rf"\b{kind}\s*\(\s*\"?([^\")]*)\"?\s*\)\s*{{", text):
        body, _ = _block(text, m.end() - 1)
        yield m.group(1), body


def tables(path: Path | str) -> dict:
    """{cell: {(out_pin, related_pin): {kind: {"index_1": [...], "index_2": [...], "values": [[...]]}}}}"""
    try:
        text = Path(path).read_text()
    except OSError as exc:
        raise CellAuditError(f"{path}: cannot read Liberty ({exc.strerror})") from None
    out: dict = {}
    try:
        for cell, cbody in _groups(text, "cell"):
            for pin, pbody in _groups(cbody, "pin"):
                for _, tbody in _groups(pbody, "timing"):
                    rel = re.search(r'related_pin\s*:\s*"([^"]+)"', tbody).group(1)
                    arcs = out.setdefault(cell, {}).setdefault((pin, rel), {})
                    for kind in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
                        for _, kb in _groups(tbody, kind):
                            i1 = [float(v) for v in _NUMS.findall(re.search(r"index_1\s*\(([^)]*)\)", kb).group(1))]
                            i2 = [float(v) for v in _NUMS.findall(re.search(r"index_2\s*\(([^)]*)\)", kb).group(1))]
                            vals = [float(v) for v in _NUMS.findall(re.search(r"values\s*\((.*)\)", kb, re.S).group(1))]
                            arcs[kind] = {"index_1": i1, "index_2": i2,
                                          "values": [vals[k * len(i2):(k + 1) * len(i2)] for k in range(len(i1))]}
    except (AttributeError, ValueError) as exc:
        raise CellAuditError(f"{path}: Liberty not in the form we write ({exc})") from None
    return out


def pin_capacitances(path: Path | str) -> dict[str, dict[str, float]]:
    """{cell: {input pin: capacitance (pF)}} of a Liberty file we wrote."""
    try:
        text = Path(path).read_text()
    except OSError as exc:
        raise CellAuditError(f"{path}: cannot read Liberty ({exc.strerror})") from None
    out: dict = {}
    for cell, cbody in _groups(text, "cell"):
        for pin, pbody in _groups(cbody, "pin"):
            if re.search(r"direction\s*:\s*input\b", pbody):
                m = re.search(r"(?<![_\w])capacitance\s*:\s*(" + _NUMS.pattern + ")", pbody)
                if m:
                    out.setdefault(cell, {})[pin] = float(m.group(1))
    return out
