"""docs/spec.md: the specification, and the check that the flows hold its values.

Every table of the specification has its row key in the first column and may name, in a
`held by` column, the one place where a flow or the code holds the same value:

  py:<file>:<NAME>[<key>]..  a module-level constant a Python file states (an entry with [key])
  yaml:<file>:<a.b.c>         a key of a YAML file
  tcl:<file>:<name>           `set <name> <value>` in a Tcl file (an SDC, a flow config.tcl), else
                              the first number of the command <name> (`none`: the file has neither)
  mk:<file>:<VAR>             a make variable (`VAR = v`, `export VAR ?= v`; words are a list)
  lib:<attribute>             a library-header attribute, the same in every committed lib/*.lib
  netgen:<device>:<property>  a device tolerance of the kit's netgen setup, as LVS reads it
  -                           nothing holds it (the document states it)

`cellaudit spec` compares every held value with the document's and prints each difference; a
held-by that does not resolve (a missing file, key or constant) is a difference too, never a skip.
A row whose `status` is `not built` is a requirement nothing does yet: UNMET.md lists each one
(source docs/spec.md), written by `cellaudit spec --record-unmet`.

  cellaudit spec [--root DIR]      exit 0 every value held as stated, 1 differences, 2 bad input
  cellaudit spec --record-unmet    rewrite UNMET.md's rows of the requirements not built
"""
from __future__ import annotations

import ast
import functools
import math
import re
from dataclasses import dataclass
from pathlib import Path

import yaml

from .errors import CellAuditError
from .formats.markdown import tables
from .tech import ROOT

PATH = Path("docs") / "spec.md"
HELD_BY = "held by"


@dataclass(frozen=True)
class Row:
    section: str
    key: str
    cells: dict[str, str]
    line: int

    def __getitem__(self, column: str) -> str:
        if column not in self.cells:
            raise CellAuditError(f"{PATH}:{self.line}: section {self.section} row '{self.key}' has "
                                 f"no column '{column}' (columns: {', '.join(self.cells)})")
        return self.cells[column]

    @property
    def value(self) -> str:
        return self["value"]


class Spec:
    """The rows of docs/spec.md by section number and key."""

    def __init__(self, path: Path):
        self.path = path
        self._rows: dict[str, dict[str, Row]] = {}
        for t in tables(path):
            if not t.section:
                raise CellAuditError(f"{path}:{t.line}: a table under the unnumbered heading "
                                     f"'{t.heading}': every table belongs to a numbered section")
            rows = self._rows.setdefault(t.section, {})
            for n, cells in t.rows:
                key = cells[0]
                if not key:
                    raise CellAuditError(f"{path}:{n}: a row without a key (first column)")
                if key in rows:
                    raise CellAuditError(f"{path}:{n}: section {t.section}: key '{key}' twice "
                                         f"(first on line {rows[key].line})")
                rows[key] = Row(t.section, key, dict(zip(t.header, cells)), n)

    def sections(self) -> list[str]:
        return list(self._rows)

    def rows(self, section: str) -> dict[str, Row]:
        if section not in self._rows:
            raise CellAuditError(f"{self.path}: no table in section {section}")
        return self._rows[section]

    def row(self, section: str, key: str) -> Row:
        rows = self.rows(section)
        if key not in rows:
            raise CellAuditError(f"{self.path}: section {section} has no row '{key}'")
        return rows[key]

    def number(self, section: str, key: str, column: str = "value") -> float:
        text = self.row(section, key)[column]
        try:
            return float(text)
        except ValueError:
            raise CellAuditError(f"{self.path}:{self.row(section, key).line}: section {section} "
                                 f"'{key}' {column}: not a number: '{text}'") from None

    def held(self) -> list[Row]:
        return [r for rows in self._rows.values() for r in rows.values()
                if r.cells.get(HELD_BY, "-") not in ("", "-")]


def load(root: Path = ROOT) -> Spec:
    return Spec(root / PATH)


# --- where the flows hold a value ---------------------------------------------------------------

class Unresolved(Exception):
    """A held-by that names no value (missing file, key or constant): a difference, never a skip."""


def _read(root: Path, rel: str) -> str:
    p = root / rel
    if not p.is_file():
        raise Unresolved(f"{rel}: missing")
    return p.read_text()


_SAFE = {"range": range, "round": round, "tuple": tuple, "list": list, "sorted": sorted,
         "min": min, "max": max, "len": len, "float": float, "int": int, "dict": dict}


def _constants(tree: ast.Module) -> dict:
    """The module-level names of a Python file whose values it states: literals and expressions
    of literals and earlier such names (a comprehension over range, a sum). A name computed from
    anything else (a call into another module) is left out."""
    names: dict = {}
    for node in tree.body:
        if isinstance(node, ast.Assign) and len(node.targets) == 1:
            target, expr = node.targets[0], node.value
        elif isinstance(node, ast.AnnAssign) and node.value is not None:
            target, expr = node.target, node.value
        else:
            continue
        try:
            value = eval(compile(ast.Expression(expr), "<spec>", "eval"),
                         {"__builtins__": _SAFE}, dict(names))
        except Exception:       # not stated by the file itself: not a held value
            continue
        if isinstance(target, ast.Name):
            names[target.id] = value
        elif isinstance(target, ast.Tuple) and isinstance(value, tuple) and \
                len(target.elts) == len(value) and all(isinstance(e, ast.Name) for e in target.elts):
            names.update({e.id: v for e, v in zip(target.elts, value)})
    return names


@functools.lru_cache(maxsize=64)
def _constants_of(text: str) -> dict:
    return _constants(ast.parse(text))


@functools.lru_cache(maxsize=64)
def _yaml_of(text: str):
    return yaml.safe_load(text)


def _py(root: Path, where: str):
    rel, _, name = where.partition(":")
    m = re.fullmatch(r"(\w+)((?:\[[^\]]+\])*)", name)
    if not rel.endswith(".py") or not m:
        raise CellAuditError(f"held by 'py:{where}': expected py:<file.py>:<NAME>[<key>]...")
    names = _constants_of(_read(root, rel))
    if m.group(1) not in names:
        raise Unresolved(f"{rel}: no module-level {m.group(1)} that the file states")
    value = names[m.group(1)]
    for key in re.findall(r"\[([^\]]+)\]", m.group(2)):
        key = int(key) if key.lstrip("-").isdigit() else key.strip("'\"")
        try:
            value = value[key]
        except (KeyError, IndexError, TypeError):
            raise Unresolved(f"{rel}: {m.group(1)} has no entry {m.group(2)}") from None
    return value


def _yaml(root: Path, where: str):
    rel, _, dotted = where.partition(":")
    try:
        node = _yaml_of(_read(root, rel))
    except yaml.YAMLError as exc:
        raise Unresolved(f"{rel}: not valid YAML ({exc.__class__.__name__})") from None
    parts = dotted.split(".")
    while parts:        # a key may hold dots itself (a rule ID: rules.li.3): the longest that exists
        for n in range(len(parts), 0, -1):
            key = ".".join(parts[:n])
            if isinstance(node, dict) and key in node:
                node, parts = node[key], parts[n:]
                break
            if n == 1 and isinstance(node, list) and key.isdigit() and int(key) < len(node):
                node, parts = node[int(key)], parts[1:]
                break
        else:
            raise Unresolved(f"{rel}: no key {dotted}")
    return node


def _tcl(root: Path, where: str):
    rel, _, name = where.partition(":")
    lines = [ln.split("#")[0].split() for ln in _read(root, rel).splitlines()]
    sets = [w[2] for w in lines if len(w) >= 3 and w[:2] == ["set", name]]
    cmds = [w for w in lines if w and w[0] == name]
    if len(sets) + len(cmds) > 1:
        raise Unresolved(f"{rel}: {name} set {len(sets) + len(cmds)} times")
    if sets:
        return sets[0]
    if cmds:
        nums = [w for w in cmds[0][1:] if re.fullmatch(r"[-+]?\d+(\.\d*)?([eE][-+]?\d+)?", w)]
        if not nums:
            raise Unresolved(f"{rel}: {name} without a number")
        return nums[0]
    return None


def _mk(root: Path, where: str):
    rel, _, var = where.partition(":")
    found = [m.group(1) for m in re.finditer(
        rf"^(?:export\s+)?{re.escape(var)}\s*[?:]?=[ \t]*(.*?)[ \t]*$", _read(root, rel), re.M)]
    if len(found) > 1:
        raise Unresolved(f"{rel}: {var} assigned {len(found)} times")
    if not found:
        return None
    words = found[0].split()
    return words if len(words) > 1 else found[0]


def _lib(root: Path, attribute: str):
    from .views import liberty_read
    libs = sorted((root / "lib").glob("*.lib"))
    if not libs:
        raise Unresolved("lib/*.lib: no Liberty file")
    seen = {}
    for lib in libs:
        head = liberty_read.parse(lib)
        if attribute in head.attrs:
            seen[lib.name] = head.attrs[attribute]
        elif attribute in head.complex:
            seen[lib.name] = ", ".join(head.complex[attribute])
        else:
            raise Unresolved(f"lib/{lib.name}: no {attribute} in the library header")
    if len(set(seen.values())) > 1:
        raise Unresolved(f"lib/*.lib: {attribute} differs: " +
                         ", ".join(f"{k} {v}" for k, v in seen.items()))
    return next(iter(seen.values()))


def _netgen(root: Path, where: str):
    from .tools.netgen import setup_tolerances
    device, _, prop = where.partition(":")
    tol = setup_tolerances().get(device, {})
    if prop not in tol:
        raise Unresolved(f"the kit's netgen setup: no {prop} tolerance of {device}")
    return tol[prop]


RESOLVERS = {"py": _py, "yaml": _yaml, "tcl": _tcl, "mk": _mk, "lib": _lib, "netgen": _netgen}


def resolve(held_by: str, root: Path = ROOT):
    kind, _, where = held_by.partition(":")
    if kind not in RESOLVERS or not where:
        raise CellAuditError(f"held by '{held_by}': expected one of "
                             f"{', '.join(k + ':' for k in RESOLVERS)} or -")
    return RESOLVERS[kind](root, where)


# --- comparison ---------------------------------------------------------------------------------

def _items(value) -> list[str]:
    if value is None:
        return ["none"]
    if isinstance(value, bool):
        return [str(value).lower()]
    if isinstance(value, (set, frozenset)):
        value = sorted(value, key=str)
    if isinstance(value, (list, tuple)):
        return [x for v in value for x in _items(v)]
    return [s.strip() for s in str(value).split(",")] if isinstance(value, str) else [str(value)]


def _number(text: str) -> float | None:
    try:
        return float(text)
    except ValueError:
        return None


def same(stated: str, held) -> bool:
    """A held value equals the document's: numbers to 1e-9 relative, words without case, lists
    item by item, `none` for a value not set."""
    a, b = _items(stated), _items(held)
    if len(a) != len(b):
        return False
    for x, y in zip(a, b):
        nx, ny = _number(x), _number(y)
        if nx is not None and ny is not None:
            if not math.isclose(nx, ny, rel_tol=1e-9, abs_tol=1e-15):
                return False
        elif x.lower() != y.lower():
            return False
    return True


def _column(name: str) -> str:
    return re.sub(r"\s*\(.*\)$", "", name)


def differences(spec: Spec, root: Path = ROOT) -> list[str]:
    """One line per held value that differs from the document's or does not resolve. A row held
    by a mapping (a corner of operating_points.yaml) is compared column by column: each column
    named as a key of the mapping (a unit in parentheses aside)."""
    out = []
    for r in spec.held():
        held_by = r[HELD_BY]
        where = f"{spec.path.name}:{r.line}: {r.section} {r.key}"
        try:
            held = resolve(held_by, root)
        except Unresolved as exc:
            out.append(f"{where}: {held_by}: {exc}")
            continue
        if isinstance(held, dict):
            pairs = [(c, v, held.get(_column(c))) for c, v in r.cells.items()
                     if _column(c) in held and c != HELD_BY]
            if not pairs:
                out.append(f"{where}: {held_by} holds a mapping none of whose keys "
                           f"({', '.join(held)}) is a column of the row")
        else:
            pairs = [("value", r.value, held)]
        for column, stated, value in pairs:
            if not same(stated, value):
                out.append(f"{where} {column}: the document states {stated}, {held_by} holds "
                           f"{', '.join(_items(value))}")
    return out


UNMET_SOURCE = "docs/spec.md"


def unbuilt(spec: Spec) -> list[Row]:
    return [r for sec in spec.sections() for r in spec.rows(sec).values()
            if r.cells.get("status", "built") == "not built"]


def unmet_rows(spec: Spec) -> list:
    """One UNMET.md row per requirement not built: the row, what it asks (its `checks` column, else
    its value) and where the document states it."""
    from . import unmet
    return [unmet.Row(f"{PATH.as_posix()} {r.section} {r.key}", r.cells.get("checks") or r.value,
                      "not built", f"{PATH.as_posix()} section {r.section}") for r in unbuilt(spec)]


def run(root: Path = ROOT, record_unmet: bool = False) -> int:
    spec = load(root)
    if record_unmet:
        from . import unmet
        unmet.record(UNMET_SOURCE, unmet_rows(spec), root / unmet.PATH.name)
        print(f"cellaudit spec: {len(unbuilt(spec))} requirements not built, listed in UNMET.md")
    diffs = differences(spec, root)
    for d in diffs:
        print(d)
    print(f"cellaudit spec: {len(spec.held())} held values, {len(diffs)} differ from {PATH}")
    return 1 if diffs else 0


def register(sub) -> None:
    p = sub.add_parser("spec", help="check that the flows hold the values of docs/spec.md",
                       description=__doc__.split("\n\n")[0])
    p.add_argument("--root", default=str(ROOT), help="the tree to check (default: this one)")
    p.add_argument("--record-unmet", action="store_true",
                   help="rewrite UNMET.md's rows of the document's requirements not built")
    p.set_defaults(func=lambda args: run(Path(args.root), args.record_unmet))
