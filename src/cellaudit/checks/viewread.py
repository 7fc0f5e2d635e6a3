"""Readers of the non-geometric views the audit compares: Liberty (any writer's, not just ours),
Verilog module ports and CDL/SPICE subcircuit ports. Fast enough for a whole kit (hd's 12.8 MB
Liberty in about 0.3 s): statements are cut at `{`, `}` and `;` by one regular expression, the
groups no check reads are skipped, and the values of all tables of a library are converted to
numbers at once. Bad input raises CellAuditError naming the file and line."""
from __future__ import annotations

import gzip
import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from ..errors import CellAuditError

# one statement and the delimiter ending it; a delimiter inside a "string" is part of the statement
_TOKEN = re.compile(r'([^{};"]*(?:"[^"]*"[^{};"]*)*)([{};])')
_BLANKS = str.maketrans({c: " " for c in '\\"(),'})
_ROW_BLANKS = str.maketrans({c: " " for c in '\\"()'})     # the same, keeping the commas
# groups no check reads, skipped while parsing (half of a kit's Liberty): internal_power holds
# rise_power/fall_power tables; leakage_power and the setup/hold constraint tables none
_UNUSED_NAMES = frozenset(("internal_power", "leakage_power", "rise_constraint", "fall_constraint"))
DELAY_KINDS = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


@dataclass
class Group:
    kind: str
    arg: str
    attrs: dict = field(default_factory=dict)     # simple and complex attributes (raw text)
    groups: list = field(default_factory=list)

    def sub(self, kind: str):
        return [g for g in self.groups if g.kind == kind]

    def get(self, name: str, default=None):
        v = self.attrs.get(name)
        return default if v is None else v.strip().strip('"')


def _read_text(path: str, what: str) -> str:
    try:
        with open(path, "rb") as fh:
            data = fh.read()
    except OSError as exc:
        raise CellAuditError(f"{path}: {what} cannot be read ({exc.strerror})") from None
    if data[:2] == b"\x1f\x8b":          # gzip (hdll ships its Liberty as .lib.gz)
        try:
            data = gzip.decompress(data)
        except (OSError, EOFError) as exc:
            raise CellAuditError(f"{path}: {what}: gzip data damaged ({exc})") from None
    if b"\0" in data[:4096]:
        raise CellAuditError(f"{path}: not a {what} text file (binary data)")
    return data.decode("latin-1")


def parse_liberty_text(text: str, path: str, drop_unused: bool = True) -> Group:
    """The library group of a Liberty file as a tree of Groups (without power and constraint
    groups unless drop_unused is False). Line numbers in messages are those of the file. The text
    is cut into statements by one regular expression; the loop only files them into groups."""
    text = _strip_comments(text)
    unused = _UNUSED_NAMES if drop_unused else frozenset()
    root = Group("", "")
    stack, cur, attrs = [], root, root.attrs
    skip = 0                             # depth inside a group that is skipped
    end = 0
    for m in _TOKEN.finditer(text):
        if m.start() != end:             # a '"' left open: the rest matched no statement
            raise _err(path, text, end, "unterminated string")
        end = m.end()
        stmt, c = m.groups()
        if skip:
            if c == "{":
                skip += 1
            elif c == "}":
                skip -= 1
            continue
        if c == ";":
            i = stmt.find(":")
            j = stmt.find("(")
            if i >= 0 and (j < 0 or i < j):
                attrs[stmt[:i].strip()] = stmt[i + 1:]
            elif j >= 0:
                name = stmt[:j].strip()
                if name == "voltage_map" and name in attrs:
                    attrs[name] += ";" + stmt[j:]
                else:
                    attrs[name] = stmt[j:]
            elif stmt.strip():
                raise _err(path, text, end - 1, f"statement '{stmt.strip()[:40]}' is neither attribute nor group")
        elif c == "{":
            j = stmt.find("(")
            k = stmt.rfind(")")
            if j < 0 or k < j:
                raise _err(path, text, end - 1, f"group header '{stmt.strip()[:40]}' has no (name)")
            kind = stmt[:j].strip()
            if kind in unused:
                skip = 1
                continue
            g = Group(kind, stmt[j + 1:k].strip().strip('"'))
            cur.groups.append(g)
            stack.append(cur)
            cur, attrs = g, g.attrs
        else:
            if stmt.strip():
                raise _err(path, text, end - 1, f"'{stmt.strip()[:40]}' without ';' before '}}'")
            if not stack:
                raise _err(path, text, end - 1, "'}' without an open group")
            cur = stack.pop()
            attrs = cur.attrs
    if text[end:].count('"') % 2:
        raise _err(path, text, end, "unterminated string")
    if stack or skip:
        raise _err(path, text, len(text), f"{len(stack) + skip} group(s) not closed (file truncated?)")
    libs = root.sub("library")
    if len(libs) != 1:
        raise CellAuditError(f"{path}: Liberty: expected one library group, found {len(libs)}")
    return libs[0]


def _strip_comments(text: str) -> str:
    """Blank out /* ... */ comments, keeping their newlines (so line numbers hold); found with
    str.find (a regular expression scans a 13 MB Liberty file for them 20 times slower)."""
    i = text.find("/*")
    if i < 0:
        return text
    parts, last = [], 0
    while i >= 0:
        j = text.find("*/", i + 2)
        if j < 0:                # not closed: left to the parser
            break
        parts += [text[last:i], "\n" * text.count("\n", i, j + 2)]
        last = j + 2
        i = text.find("/*", last)
    parts.append(text[last:])
    return "".join(parts)


def _err(path, text, pos, what) -> CellAuditError:
    line = text.count("\n", 0, pos) + 1
    return CellAuditError(f"{path}: Liberty line {line}: {what}")


_INDEX_CACHE: dict = {}


def index(raw: str, path: str, what: str) -> np.ndarray:
    """An index_1/index_2 attribute (a few distinct strings repeated thousands of times)."""
    a = _INDEX_CACHE.get(raw)
    if a is None:
        a = _INDEX_CACHE[raw] = numbers(raw, path, what)
        a.setflags(write=False)
    return a


def numbers(raw: str, path: str = "?", what: str = "values") -> np.ndarray:
    """Numbers of a Liberty complex attribute text like ("1, 2", "3, 4") as a flat float array."""
    s = raw.translate(_BLANKS)
    try:
        arr = np.fromstring(s, sep=" ") if s.strip() else np.zeros(0)
    except ValueError:                   # numpy 2: a word that is no number
        arr = None
    if arr is None or arr.size != len(s.split()):   # older numpy stops at the first such word
        bad = next((t for t in s.split() if not _is_number(t)), "?")
        raise CellAuditError(f"{path}: Liberty {what}: '{bad[:20]}' is not a number")
    return arr


def _is_number(t: str) -> bool:
    try:
        float(t)
        return True
    except ValueError:
        return False


@dataclass
class Table:
    kind: str
    template: str
    variables: tuple          # (variable_1, variable_2) names, '' where absent
    index_1: np.ndarray
    index_2: np.ndarray
    values: np.ndarray        # shape (len(index_1) or 1, len(index_2) or 1); set by _fill_values


@dataclass
class Arc:
    pin: str
    related_pin: str
    timing_type: str
    timing_sense: str
    when: str
    tables: dict              # kind -> Table


@dataclass
class LibCell:
    name: str
    area: float | None
    pins: dict                # name -> {"direction", "clock", "related_power_pin", "related_ground_pin", "capacitance"}
    pg_pins: dict             # name -> {"pg_type", "related_bias_pin"}
    arcs: list


@dataclass
class Liberty:
    path: str
    name: str
    corner: str | None        # ss / tt / ff / sf / fs from the library name, None if not found
    time_unit_ns: float
    cells: dict
    temp: float | None = None     # C: nom_temperature, else the name's <t>C (n40C = -40), else None
    voltage: float | None = None  # V: nom_voltage, else the name's <a>v<bb> (1v60 = 1.6), else None


_CORNER = re.compile(r"(?:^|[_\-.])(ss|tt|ff|sf|fs)(?=[_\-.\d]|$)", re.I)
_TIME_UNITS = {"1ps": 1e-3, "10ps": 1e-2, "100ps": 0.1, "1ns": 1.0, "10ns": 10.0, "1us": 1e3}


def corner_of(name: str) -> str | None:
    m = _CORNER.search(name)
    return m.group(1).lower() if m else None


_PVT_NAME = re.compile(r"_(n?)(\d+)C_(\d+)v(\d+)", re.I)


def _pvt(lib: Group, names: list[str], path: str) -> tuple[float | None, float | None]:
    """(temperature C, voltage V) of a library: its nom_temperature / nom_voltage, else the
    kit's corner naming in the library or file name (ss_n40C_1v60: -40 C, 1.6 V)."""
    temp, volt = _float(lib, "nom_temperature", path), _float(lib, "nom_voltage", path)
    for n in names:
        m = _PVT_NAME.search(n)
        if m:
            temp = temp if temp is not None else (-1 if m.group(1) else 1) * float(m.group(2))
            volt = volt if volt is not None else float(f"{m.group(3)}.{m.group(4)}")
    return temp, volt


def read_liberty(path: str) -> Liberty:
    text = _read_text(path, "Liberty")
    lib = parse_liberty_text(text, path)
    unit = lib.get("time_unit", "1ns").replace(" ", "").lower()
    if unit not in _TIME_UNITS:
        raise CellAuditError(f"{path}: Liberty time_unit '{unit}' not understood")
    templates = {}
    for kind in ("lu_table_template", "power_lut_template"):
        for t in lib.sub(kind):
            templates[t.arg] = (t.get("variable_1", ""), t.get("variable_2", ""))
    buses = {}
    for t in lib.sub("type"):
        try:
            buses[t.arg] = (int(t.get("bit_from", "0")), int(t.get("bit_to", "0")))
        except ValueError:
            raise CellAuditError(f"{path}: Liberty type {t.arg}: bit_from/bit_to not integers") from None
    cells, pending = {}, []
    for c in lib.sub("cell"):
        cells[c.arg] = _cell(c, path, templates, buses, pending)
    _fill_values(pending, path)
    temp, volt = _pvt(lib, [lib.arg, Path(path).stem], path)
    return Liberty(path=path, name=lib.arg, corner=corner_of(lib.arg) or corner_of(Path(path).stem),
                   time_unit_ns=_TIME_UNITS[unit], cells=cells, temp=temp, voltage=volt)


def _float(g: Group, name: str, path: str):
    v = g.get(name)
    if v is None:
        return None
    try:
        return float(v)
    except ValueError:
        raise CellAuditError(f"{path}: Liberty: {g.kind} {g.arg}: {name} '{v[:20]}' is not a number") from None


def _bus_pins(c: Group, path: str, buses: dict):
    """The bits of each bus group as pins (D[15] .. D[0]), with the bus's attributes, plus the
    pin groups inside it (which carry the timing)."""
    for b in c.sub("bus"):
        btype = b.get("bus_type", "")
        if btype not in buses:
            raise CellAuditError(f"{path}: Liberty cell {c.arg} bus {b.arg}: unknown bus_type '{btype}'")
        lo, hi = sorted(buses[btype])
        inner = {p.arg: p for p in b.sub("pin")}
        for i in range(lo, hi + 1):
            name = f"{b.arg}[{i}]"
            g = inner.get(name) or Group("pin", name, dict(b.attrs), [])
            if name in inner:
                g.attrs = {**b.attrs, **g.attrs}
            yield g


def _cell(c: Group, path: str, templates: dict, buses: dict, pending: list) -> LibCell:
    pins, pg, arcs = {}, {}, []
    for p in c.sub("pg_pin"):
        pg[p.arg] = {"pg_type": p.get("pg_type", ""), "related_bias_pin": p.get("related_bias_pin")}
    for p in [*c.sub("pin"), *_bus_pins(c, path, buses)]:
        pins[p.arg] = {"direction": p.get("direction", "").lower(), "clock": p.get("clock", "false").lower() == "true",
                       "related_power_pin": p.get("related_power_pin"),
                       "related_ground_pin": p.get("related_ground_pin"),
                       "capacitance": _float(p, "capacitance", path)}
        for t in p.sub("timing"):
            tables = {}
            for kind in DELAY_KINDS:
                for tg in t.sub(kind):
                    tables[kind] = _table(tg, c.arg, p.arg, path, templates, pending)
            arcs.append(Arc(p.arg, t.get("related_pin", ""), t.get("timing_type", "combinational"),
                            t.get("timing_sense", ""), t.get("when", ""), tables))
    return LibCell(c.arg, _float(c, "area", path), pins, pg, arcs)


def _table(tg: Group, cell: str, pin: str, path: str, templates: dict, pending: list) -> Table:
    """The table with its indices; its values are read with every other table's by _fill_values
    (`pending` collects it)."""
    where = f"cell {cell} pin {pin} {tg.kind}"
    tmpl = tg.arg
    variables = templates.get(tmpl, ("", ""))
    i1 = index(tg.attrs["index_1"], path, where) if "index_1" in tg.attrs else np.zeros(0)
    i2 = index(tg.attrs["index_2"], path, where) if "index_2" in tg.attrs else np.zeros(0)
    if "values" not in tg.attrs:
        raise CellAuditError(f"{path}: Liberty {where}: no values")
    n1, n2 = max(len(i1), 1), max(len(i2), 1)
    if tmpl == "scalar":
        n1 = n2 = 1
    t = Table(tg.kind, tmpl, variables, i1, i2, None)
    pending.append((t, tg.attrs["values"], where, n1, n2))
    return t


def _fill_values(pending: list, path: str) -> None:
    """The values of every table of a library in one conversion: their texts joined by commas and
    read by one np.fromstring (each comma-separated field one number, so a table holds its commas
    + 1). Anything else (a word that is no number, a count that does not fit the indices, values
    not separated by commas) sends the tables one by one through numbers(), which names the table
    and what is wrong."""
    if not pending:
        return
    raws = [p[1] for p in pending]
    counts = np.array([r.count(",") + 1 for r in raws], dtype=np.int64)
    sizes = np.array([n1 * n2 for _, _, _, n1, n2 in pending], dtype=np.int64)
    try:
        flat = np.fromstring(",".join(raws).translate(_ROW_BLANKS), sep=",")
    except ValueError:                   # a field that is no number
        flat = None
    if flat is not None and flat.size == counts.sum() and np.array_equal(counts, sizes):
        ends = np.cumsum(counts).tolist()
        starts = [0] + ends[:-1]
        for (t, _, _, n1, n2), a, b in zip(pending, starts, ends):
            t.values = flat[a:b].reshape(n1, n2)
        return
    for t, raw, where, n1, n2 in pending:
        vals = numbers(raw, path, where)
        if vals.size != n1 * n2:
            raise CellAuditError(f"{path}: Liberty {where}: {vals.size} values for a {n1} x {n2} table")
        t.values = vals.reshape(n1, n2)


# --- Verilog ------------------------------------------------------------------------------------

VERILOG_DEFINES = ("USE_POWER_PINS", "FUNCTIONAL")   # the kits' model files: power-pin, functional branch
_VDIR = re.compile(r"^\s*(input|output|inout)\b\s*(?:wire|reg|supply0|supply1|tri)?\s*(\[[^\]]*\])?\s*(.*)$")
_MODULE = re.compile(r"\bmodule\s+([A-Za-z_$][\w$]*)\s*(?:#\s*\(.*?\)\s*)?\((.*?)\)\s*;", re.S)
_VCOMMENT = re.compile(r"//[^\n]*|/\*.*?\*/", re.S)


_DIRECTIVE = re.compile(r"^[ \t]*`(ifdef|ifndef|elsif|else|endif|define)\b[ \t]*(\S*)[^\n]*", re.M)


def _preprocess(text: str, path: str, defines: set) -> str:
    """Keep the text of active `ifdef branches (defines: a set, grown by `define); inactive text is
    blanked to its newlines so line numbers hold. Only the directive lines are visited."""
    out, stack = [], []          # stack of (parent active, a branch taken)
    active, last = True, 0

    def line(pos):
        return text.count("\n", 0, pos) + 1

    for m in _DIRECTIVE.finditer(text):
        d, name = m.group(1), m.group(2)
        seg = text[last:m.start()]
        out.append(seg if active else "\n" * seg.count("\n"))
        last = m.end()
        if d in ("ifdef", "ifndef"):
            if not name:
                raise CellAuditError(f"{path}: Verilog line {line(m.start())}: `{d} without a name")
            cond = (name in defines) == (d == "ifdef")
            stack.append((active, cond))
            active = active and cond
        elif d in ("elsif", "else"):
            if not stack:
                raise CellAuditError(f"{path}: Verilog line {line(m.start())}: `{d} without `ifdef")
            parent, taken = stack[-1]
            cond = (not taken) and (d == "else" or name in defines)
            stack[-1] = (parent, taken or cond)
            active = parent and cond
        elif d == "endif":
            if not stack:
                raise CellAuditError(f"{path}: Verilog line {line(m.start())}: `endif without `ifdef")
            active = stack.pop()[0]
        elif d == "define" and active and name:
            defines.add(name)
    seg = text[last:]
    out.append(seg if active else "\n" * seg.count("\n"))
    if stack:
        raise CellAuditError(f"{path}: Verilog: {len(stack)} `ifdef not closed by `endif (file truncated?)")
    return "".join(out)


_RANGE = re.compile(r"\[\s*(\d+)\s*:\s*(\d+)\s*\]")


def _bits(ports: dict, ranges: dict, path: str, module: str) -> dict:
    out = {}
    for p, d in ports.items():
        r = ranges.get(p)
        if r is None:
            out[p] = d
            continue
        m = _RANGE.fullmatch(r.strip())
        if not m:
            raise CellAuditError(f"{path}: Verilog module {module}: port {p} range {r} not understood")
        a, b = int(m.group(1)), int(m.group(2))
        for i in range(min(a, b), max(a, b) + 1):
            out[f"{p}[{i}]"] = d
    return out


def read_verilog(path: str) -> dict:
    """module -> {port: direction} (ports in order; power ports with USE_POWER_PINS defined)."""
    text = _read_text(path, "Verilog")
    text = _VCOMMENT.sub(lambda m: "\n" * m.group(0).count("\n"), text)
    text = _preprocess(text, path, set(VERILOG_DEFINES))
    mods = {}
    for m in _MODULE.finditer(text):
        name, header = m.group(1), m.group(2)
        end = text.find("endmodule", m.end())
        if end < 0:
            line = text.count("\n", 0, m.start()) + 1
            raise CellAuditError(f"{path}: Verilog line {line}: module {name} has no endmodule (file truncated?)")
        ports = {}
        ranges = {}
        # ANSI ports in the header, else the body's declarations; a vector port is its bits
        for part in header.split(","):
            dm = _VDIR.match(part)
            if dm:
                names = dm.group(3).split()
                if names:
                    ports[names[-1]] = dm.group(1)
                    if dm.group(2):
                        ranges[names[-1]] = dm.group(2)
            elif part.strip():
                ports.setdefault(part.split()[-1], "")
        body = text[m.end():end]
        for stmt in body.split(";"):
            dm = _VDIR.match(stmt.replace("\n", " "))
            if dm:
                for nm in dm.group(3).split(","):
                    nm = nm.strip().split("=")[0].strip()
                    if nm in ports:
                        ports[nm] = dm.group(1)
                        if dm.group(2):
                            ranges[nm] = dm.group(2)
        mods[name] = _bits(ports, ranges, path, name)
    if not mods and text.strip():
        raise CellAuditError(f"{path}: Verilog: no module found")
    return mods


# --- CDL / SPICE ---------------------------------------------------------------------------------

_PININFO_DIR = {"I": "input", "O": "output", "B": "inout"}


def read_cdl(path: str) -> dict:
    """subckt -> {port: direction or ''} (direction from *.PININFO when the netlist has it)."""
    text = _read_text(path, "CDL")
    lines = text.replace("\r", "").split("\n")
    subs, cur, last = {}, None, None
    for n, raw in enumerate(lines, 1):
        s = raw.strip()
        if not s:
            continue
        up = s.upper()
        if s.startswith("+") and last is not None:
            if last == "subckt":
                cur_ports.extend(t for t in s[1:].split() if "=" not in t)
            continue
        last = None
        if up.startswith(".SUBCKT"):
            if cur is not None:
                raise CellAuditError(f"{path}: CDL line {n}: .SUBCKT inside subckt {cur} (no .ENDS)")
            w = s.split()
            if len(w) < 2:
                raise CellAuditError(f"{path}: CDL line {n}: .SUBCKT without a name")
            cur, cur_ports = w[1], [t for t in w[2:] if "=" not in t]
            subs[cur] = {"ports": cur_ports, "dirs": {}, "line": n}
            last = "subckt"
        elif up.startswith("*.PININFO") and cur is not None:
            for t in s.split()[1:]:
                if ":" in t:
                    pn, d = t.rsplit(":", 1)
                    subs[cur]["dirs"][pn] = _PININFO_DIR.get(d.upper(), "")
        elif up.startswith(".ENDS"):
            if cur is None:
                raise CellAuditError(f"{path}: CDL line {n}: .ENDS without .SUBCKT")
            cur = None
    if cur is not None:
        raise CellAuditError(f"{path}: CDL: subckt {cur} (line {subs[cur]['line']}) has no .ENDS (file truncated?)")
    return {name: {p: d["dirs"].get(p, "") for p in d["ports"]} for name, d in subs.items()}


def finite(a: np.ndarray) -> bool:
    return bool(np.all(np.isfinite(a)))




