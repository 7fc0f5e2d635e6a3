"""Read a Liberty file: `parse` gives the whole file as a tree of groups (ours and the kit's);
`tables` every timing group's delay and transition tables by (output, related pin, when,
timing_type); `pin_capacitances` the input pins' capacitance of a file we wrote."""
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


ARC_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


def arc_key(timing: "Group") -> tuple[str, str | None, str]:
    """(related_pin, when or None, timing_type) of a timing group; timing_type defaults to
    combinational, as in Liberty."""
    unq = lambda v: v.strip().strip('"') if v is not None else None
    return (unq(timing.attrs.get("related_pin")), unq(timing.attrs.get("when")) or None,
            unq(timing.attrs.get("timing_type")) or "combinational")


def tables(path: Path | str) -> dict:
    """{cell: {(out_pin, related_pin, when, timing_type): {kind: {"index_1": [...], "index_2":
    [...], "values": [[...]]}}}} of every timing group with a delay or transition table (kind in
    ARC_TABLES); `when` is None where the group has none. Two groups of one cell with the same
    key, a timing group without related_pin, or a table whose values do not fill its axes: an
    error naming the file, cell and arc (no group is dropped)."""
    out: dict = {}
    for cell in parse(path).find("cell"):
        name = cell.args[0] if cell.args else "?"
        arcs = out.setdefault(name, {})
        for pin in cell.find("pin"):
            for timing in pin.find("timing"):
                rel, when, typ = arc_key(timing)
                key = (pin.args[0] if pin.args else "?", rel, when, typ)
                where = f"{path}: cell {name}: pin {key[0]}: timing {rel} {typ}" + (f" when {when}" if when else "")
                if rel is None:
                    raise CellAuditError(f"{path}: cell {name}: pin {key[0]}: a timing group without related_pin")
                if key in arcs:
                    raise CellAuditError(f"{where}: two timing groups with this key")
                kinds = {}
                for kind in ARC_TABLES:
                    groups = timing.find(kind)
                    if len(groups) > 1:
                        raise CellAuditError(f"{where}: {len(groups)} {kind} tables")
                    if groups:
                        tab = groups[0].table()
                        # a scalar table (no index_1) holds one value
                        n = max(len(tab["index_1"]), 1) * max(len(tab["index_2"]), 1)
                        if sum(len(r) for r in tab["values"]) != n or any(
                                len(r) != len(tab["index_2"]) for r in tab["values"] if tab["index_2"]):
                            raise CellAuditError(f"{where}: {kind}: values do not fill index_1 x index_2")
                        kinds[kind] = tab
                if kinds:
                    arcs[key] = kinds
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
    if len(stack) != 1:                                  # a file cut short: never a partial tree
        raise CellAuditError(f"{path}: Liberty ends inside a group ({stack[-1].name} "
                             f"{' '.join(stack[-1].args)})")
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
