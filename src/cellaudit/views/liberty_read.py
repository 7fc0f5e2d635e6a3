"""Read back the few things our tests need from a Liberty file we wrote: per cell, per output pin,
per related pin, the NLDM tables with their axes."""
from __future__ import annotations

import hashlib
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


# ---------------------------------------------------------------- any Liberty file (the kit's too)

class Group:
    """One Liberty group: name (e.g. 'cell'), args, simple attributes, sub-groups."""

    def __init__(self, name: str, args: list[str]):
        self.name, self.args = name, args
        self.attrs: dict[str, str] = {}
        self.complex: dict[str, list[str]] = {}      # index_1 ("..."), values (...), ...
        self.groups: list["Group"] = []

    def find(self, name: str, arg: str | None = None) -> list["Group"]:
        return [g for g in self.groups if g.name == name and (arg is None or (g.args and g.args[0] == arg))]

    def table(self) -> dict:
        """{'index_1': [...], 'index_2': [...], 'values': [[...]]} of a table group."""
        def nums(key):
            return [float(v) for s in self.complex.get(key, []) for v in _NUMS.findall(s)]
        i1, i2, vals = nums("index_1"), nums("index_2"), nums("values")
        if not i2:
            return {"index_1": i1, "index_2": [], "values": [vals]}
        return {"index_1": i1, "index_2": i2,
                "values": [vals[k * len(i2):(k + 1) * len(i2)] for k in range(len(vals) // len(i2))]}


_TOK = re.compile(r'\s*(?:/\*.*?\*/|"((?:[^"\\]|\\.)*)"|([{}();:,])|\\\n|([^\s{}();:,"]+))', re.S)


# The trees of the last files parsed, by content: a library read for every cell and pin (the
# DSCRL energy tables) is parsed once. Callers read a tree, never change it.
_PARSED: dict[bytes, "Group"] = {}
_PARSED_MAX = 8


def parse(path: Path | str) -> Group:
    """The whole file as a Group tree (comments dropped, line continuations joined)."""
    try:
        text = Path(path).read_text()
    except OSError as exc:
        raise CellAuditError(f"{path}: cannot read Liberty ({exc.strerror})") from None
    key = hashlib.sha256(text.encode()).digest()
    if key not in _PARSED:
        if len(_PARSED) >= _PARSED_MAX:
            _PARSED.pop(next(iter(_PARSED)))
        _PARSED[key] = _parse_text(text, path)
    return _PARSED[key]


def _parse_text(text: str, path: Path | str) -> Group:
    toks = []
    for m in _TOK.finditer(text):
        s, p, w = m.groups()
        if s is not None:
            toks.append(("s", s))
        elif p is not None:
            toks.append(("p", p))
        elif w is not None:
            toks.append(("w", w))
    root = Group("root", [])
    stack, i = [root], 0
    try:
        while i < len(toks):
            kind, val = toks[i]
            if kind == "p" and val == "}":
                stack.pop()
                i += 1
                continue
            name = val
            if toks[i + 1] == ("p", ":"):                    # simple attribute
                j = i + 2
                vals = []
                while toks[j] != ("p", ";") and toks[j][1] != "}" and j < len(toks):
                    vals.append(toks[j][1])
                    j += 1
                    if toks[j - 1][0] == "s" or (toks[j][0] == "w" and toks[j - 1][0] == "w"):
                        break
                stack[-1].attrs[name] = " ".join(vals)
                i = j + 1 if toks[j] == ("p", ";") else j
                continue
            if toks[i + 1] == ("p", "("):
                j, args = i + 2, []
                while toks[j] != ("p", ")"):
                    if toks[j] != ("p", ","):
                        args.append(toks[j][1])
                    j += 1
                j += 1
                if j < len(toks) and toks[j] == ("p", "{"):
                    g = Group(name, args)
                    stack[-1].groups.append(g)
                    stack.append(g)
                    i = j + 1
                else:
                    stack[-1].complex[name] = args
                    i = j + 1 if j < len(toks) and toks[j] == ("p", ";") else j
                continue
            i += 1
    except IndexError:
        raise CellAuditError(f"{path}: Liberty ends inside a group") from None
    libs = root.find("library")
    if not libs:
        raise CellAuditError(f"{path}: no library group")
    return libs[0]


def interpolate(tab: dict, x: float, y: float) -> float:
    """Bilinear value of a table at (index_1 = x, index_2 = y), linear beyond the axes as STA
    extrapolates."""
    def seg(axis, v):
        k = 0
        while k < len(axis) - 2 and v > axis[k + 1]:
            k += 1
        return k, (v - axis[k]) / (axis[k + 1] - axis[k])
    i, fx = seg(tab["index_1"], x)
    j, fy = seg(tab["index_2"], y)
    v = tab["values"]
    a = v[i][j] + (v[i][j + 1] - v[i][j]) * fy
    b = v[i + 1][j] + (v[i + 1][j + 1] - v[i + 1][j]) * fy
    return a + (b - a) * fx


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
