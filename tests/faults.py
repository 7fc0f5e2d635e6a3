"""Deliberate test bugs: damaged copies of a routed block's DEF, of a merged GDS, of an
extracted netlist and of a Liberty, for the tests that must catch them (test_blocks,
test_real_blocks, test_dscrl_rc, test_extraction, test_resim). Nothing here is used by the
product; each function returns or writes a new copy and leaves its input alone.

- short, open_net, short_to_rail: a power clock shorted to another, opened, shorted to a rail
  (the routed DEF of a DSCRL block);
- cut_wire: one routed signal wire of a merged GDS cut open;
- cut_node_b, swap_nets: node B of a DSCRL cell cut, or two nets exchanged inside the cell (an
  extracted netlist);
- scale_net_capacitance, drop_capacitor, add_capacitor: a cell's RC netlist with one net's
  capacitors scaled, one capacitor left out, or one capacitor more (the per-net check of the
  one extraction, docs/spec.md 6.6);
- scale_arc_table, swap_rise_fall, retype_arc, rewhen_arc, drop_related_pin, drop_cell,
  scale_pin_energy, shift_slew_axis: a Liberty copy with one arc's table scaled, its cell_rise
  and cell_fall exchanged, its timing_type or `when` replaced, its related_pin left out, one
  cell left out, a DSCRL power clock's energy scaled at one load, or one slew of an arc's axis
  moved (the arc resim gate, docs/spec.md 6.8, and the Liberty reader);
- tie_input_low, garble_device: a cell's RC netlist with the transistors on one input moved to
  VGND, or one transistor line cut short (the same gate's fail-closed cases).
"""
from __future__ import annotations

import re
from pathlib import Path

from cellaudit import tech
from cellaudit.block import defread
from cellaudit.block.lef import Macro


# ------------------------------------------------------------------ routed DEF of a DSCRL block
def _bar_point(d: defread.Def, macros: dict[str, Macro], inst: str, pin: str) -> tuple[int, int]:
    comp = d.components[inst]
    m = macros[comp.macro]
    layer, rect = next(s for s in m.pins[pin].shapes if s[0] == "met2")
    px, py = (rect[0] + rect[2]) / 2, (rect[1] + rect[3]) / 2
    return defread.place_point(comp, round(m.width * d.dbu), round(m.height * d.dbu),
                               round(px * d.dbu), round(py * d.dbu))


def _in_nets(def_text: str, pat: re.Pattern, repl) -> tuple[str, int]:
    """Apply `pat` once inside the regular NETS section only."""
    m = re.search(r"^NETS\s+\d+\s*;.*?^END NETS", def_text, re.S | re.M)
    if not m:
        raise ValueError("damage: DEF has no NETS section")
    body, n = pat.subn(repl, m.group(0), count=1)
    return def_text[:m.start()] + body + def_text[m.end():], n


def _extend(def_text: str, net: str, wire: str) -> str:
    """`wire` (DEF routing statements) added to the end of `net`'s ROUTED section."""
    pat = re.compile(rf"(^\s*-\s+{re.escape(net)}\s[^;]*?\+\s+ROUTED[^;]*?)(\s*;)", re.S | re.M)
    new, n = _in_nets(def_text, pat, lambda m: m.group(1) + wire + m.group(2))
    if n != 1:
        raise ValueError(f"damage: net {net} has no ROUTED section to extend")
    return new


def short(def_text: str, d: defread.Def, macros: dict[str, Macro], net_a: str = "PCH1",
          net_b: str = "PCH2") -> str:
    """Add to net_a's routing an L-shaped met2 wire from one of its DSCRL bars to a bar of net_b."""
    pin_a = next((i, p) for i, p in d.nets[net_a] if i in d.components)
    pin_b = next((i, p) for i, p in d.nets[net_b] if i in d.components)
    (ax, ay), (bx, by) = _bar_point(d, macros, *pin_a), _bar_point(d, macros, *pin_b)
    return _extend(def_text, net_a,
                   f"\n      NEW met2 ( {ax} {ay} ) ( {bx} * )\n      NEW met2 ( {bx} {ay} ) ( * {by} )")


def open_net(def_text: str, net: str = "PCL1") -> str:
    """Remove every routed wire of `net` (its connections stay listed)."""
    pat = re.compile(rf"(^\s*-\s+{re.escape(net)}\s[^;]*?)\s*\+\s+ROUTED[^;]*;", re.S | re.M)
    new, n = _in_nets(def_text, pat, lambda m: m.group(1) + " ;")
    if n != 1:
        raise ValueError(f"damage: net {net} has no ROUTED section to remove")
    return new


def short_to_rail(def_text: str, d: defread.Def, macros: dict[str, Macro], net: str = "PCL1") -> str:
    """Add to `net` a met2 wire from one of its DSCRL bars down to the cell's bottom rail, with a
    met1-met2 via (the tech LEF's M1M2_PR) on the rail."""
    inst, pin = next((i, p) for i, p in d.nets[net] if i in d.components)
    x, y = _bar_point(d, macros, inst, pin)
    rail_y = d.components[inst].y
    return _extend(def_text, net, f"\n      NEW met2 ( {x} {y} ) ( * {rail_y} ) M1M2_PR")


# ------------------------------------------------------------------ merged GDS
SUPPLIES = ("VPWR", "VGND", "VDD", "VSS")


def cut_wire(gds: Path | str, out: Path | str, top: str, layer: str = "met1",
             gap_um: float = 0.6, min_length_um: float = 3.0) -> str:
    """Write `out`: `gds` with a `gap_um` gap cut into the middle of the longest straight routed
    wire (a path of `layer` in the top cell carrying a signal net's name) of `top`. Returns the
    net's name."""
    import klayout.db as db

    ly = db.Layout()
    ly.read(str(gds))
    cell = ly.cell(top)
    if cell is None:
        raise ValueError(f"{gds}: no top cell {top}")
    li = ly.find_layer(*tech.load().layer(layer))
    if li is None:
        raise ValueError(f"{gds}: no {layer} shapes")
    best, best_len = None, 0.0
    for sh in cell.shapes(li).each():
        if not sh.is_path():
            continue
        net = str(sh.property(1) or "")
        pts = list(sh.dpath.each_point())
        if not net or net in SUPPLIES or len(pts) != 2:
            continue
        length = pts[0].distance(pts[1])
        if length >= max(min_length_um, best_len):
            best, best_len = sh, length
    if best is None:
        raise ValueError(f"{gds}: no straight {layer} signal wire of {min_length_um} um or more to cut")
    net = str(best.property(1))
    path = best.dpath
    a, b = list(path.each_point())
    mid = db.DPoint((a.x + b.x) / 2, (a.y + b.y) / 2)
    unit = db.DVector((b.x - a.x) / best_len, (b.y - a.y) / best_len)
    half = gap_um / 2                           # the pieces end flush at the gap (no extension)
    pieces = [db.DPath([a, mid - unit * half], path.width, path.bgn_ext, 0),
              db.DPath([mid + unit * half, b], path.width, 0, path.end_ext)]
    cell.shapes(li).erase(best)
    for p in pieces:
        cell.shapes(li).insert(p)
    ly.write(str(out))
    return net


# ------------------------------------------------------------------ extracted DSCRL netlist
def _join(text: str) -> str:
    """SPICE continuation lines joined to their element line."""
    return re.sub(r"\n\+", " ", text)


def _base(node: str) -> str:
    """An extracted node's net name without Magic's resistor-split suffix (nb.t3 -> nb)."""
    return node.split(".", 1)[0] if re.match(r".+\.(t|n)\d+$", node) else node


def node_b(text: str) -> str:
    """The extracted name of node B (nb): the gate net of N3, the NMOS between PCL and X_N."""
    for line in _join(text).splitlines():
        tok = line.split()
        if tok and tok[0][0] in "Xx" and len(tok) > 5 and "nfet" in tok[5]:
            d, g, s = (_base(x) for x in tok[1:4])
            if {d, s} == {"PCL", "X_N"}:
                return g
    raise ValueError("-: no N3 (nfet between PCL and X_N) in the netlist")


def cut_node_b(text: str) -> str:
    """Cut node B in an extracted netlist as the schematic case does: the drains of P2 and of
    the true-rail pull-down tree (devices with nb on drain/source that do not have node A as
    gate, plus the PMOS) move to a new net; P1, N3, N6, N8 (gates) and N7 (drain) keep nb."""
    nb = node_b(text)
    na = None
    for line in _join(text).splitlines():
        tok = line.split()
        if tok and tok[0][0] in "Xx" and len(tok) > 5 and "nfet" in tok[5]:
            d, g, s = (_base(x) for x in tok[1:4])
            if {d, s} == {"PCL", "X"}:
                na = g
    out, moved = [], 0
    for line in _join(text).splitlines():
        tok = line.split()
        if tok and tok[0][0] in "Xx" and len(tok) > 5 and ("fet" in tok[5]):
            d, g, s = (_base(x) for x in tok[1:4])
            pmos = "pfet" in tok[5]
            if nb in (d, s) and (pmos or g != na):
                for k in (1, 3):
                    if _base(tok[k]) == nb:
                        tok[k] = "nb_cut"
                        moved += 1
                line = " ".join(tok)
        out.append(line)
    if not moved:
        raise ValueError("-: cut_node_b: nothing to move")
    return "\n".join(out) + "\n"


def swap_nets(text: str, subckt: str, p: str, q: str) -> str:
    """Exchange nets p and q inside the cell (as swapping the two pin labels in the layout):
    every body node p[.suffix] becomes q[.suffix] and back; the .subckt line keeps its order,
    so the source driving pin p now reaches what was net q."""
    def sw(tok):
        base, dot, rest = tok.partition(".")
        if base == p:
            return q + dot + rest
        if base == q:
            return p + dot + rest
        return tok
    out, inside, n = [], False, 0
    for line in _join(text).splitlines():
        tok = line.split()
        if tok and tok[0].lower() == ".subckt" and len(tok) > 1 and tok[1].lower() == subckt.lower():
            inside = True
        elif tok and tok[0].lower() == ".ends":
            inside = False
        elif inside and tok and tok[0][0] in "XxRrCc":
            k = 4 if tok[0][0] in "Xx" else 2      # X: d g s b ; R/C: two nodes
            new = [sw(x) for x in tok[1:k + 1]]
            n += sum(a != c for a, c in zip(new, tok[1:k + 1]))
            line = " ".join([tok[0]] + new + tok[k + 1:])
        out.append(line)
    if not n:
        raise ValueError(f"-: swap_nets: no node {p} or {q} inside {subckt}")
    return "\n".join(out) + "\n"


# ------------------------------------------------------------------ the RC netlist of a cell
_C_LINE = re.compile(r"^(C\S+)\s+(\S+)\s+(\S+)\s+([0-9.eE+-]+)f\s*$")


def scale_net_capacitance(text: str, net: str, factor: float) -> str:
    """Every capacitor with a node of `net` (the net or one of its subnodes) times `factor`."""
    out = []
    for line in text.splitlines():
        m = _C_LINE.match(line)
        if m and net in (_base(m.group(2)), _base(m.group(3))):
            line = f"{m.group(1)} {m.group(2)} {m.group(3)} {float(m.group(4)) * factor:.9g}f"
        out.append(line)
    return "\n".join(out) + "\n"


def drop_capacitor(text: str, name: str) -> str:
    """The netlist without the capacitor `name`."""
    lines = text.splitlines()
    kept = [l for l in lines if not (l.split() and l.split()[0] == name)]
    assert len(kept) == len(lines) - 1, f"no capacitor {name}"
    return "\n".join(kept) + "\n"


def add_capacitor(text: str, a: str, b: str, farads: float) -> str:
    """The netlist with one more capacitor between nodes `a` and `b`, before its .ends."""
    lines = text.splitlines()
    end = max(i for i, l in enumerate(lines) if l.strip().lower() == ".ends")
    lines.insert(end, f"Cplanted {a} {b} {farads * 1e15:.9g}f")
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------ a Liberty we wrote
# Text edits of our own writer's layout (views/liberty.py): two-space cell groups, four-space pin
# groups, six-space timing and internal_power groups.

def _cell_span(text: str, full: str) -> tuple[int, int]:
    a = text.index(f"\n  cell ({full}) {{\n") + 1
    b = text.find("\n  cell (", a)
    return a, (b + 1 if b > 0 else text.rindex("\n}"))


def _groups_of(text: str, start: int, end: int, head: str) -> list[tuple[int, int]]:
    """(start, end) of every group opened by the line `head` between start and end."""
    out, i = [], text.find(head, start)
    indent = head[:len(head) - len(head.lstrip())]
    while 0 <= i < end:
        j = text.index(f"\n{indent}}}\n", i) + len(indent) + 3
        out.append((i, j))
        i = text.find(head, j)
    return out


def _timing_span(text: str, full: str, out: str, related: str, when: str | None,
                 timing_type: str) -> tuple[int, int]:
    a, b = _cell_span(text, full)
    (pa, pb), = _groups_of(text, a, b, f"    pin ({out}) {{\n")
    for ta, tb in _groups_of(text, pa, pb, "      timing () {\n"):
        g = text[ta:tb]
        typ = re.search(r"timing_type : (\w+);", g)
        w = re.search(r'\n        when : "([^"]*)";', g)
        if (f'related_pin : "{related}";' in g and (typ.group(1) if typ else "combinational") == timing_type
                and (w.group(1) if w else None) == when):
            return ta, tb
    raise ValueError(f"damage: {full} has no timing group {out} {related} {when} {timing_type}")


def _values_span(text: str, a: int, b: int, kind: str) -> tuple[int, int]:
    k = text.index(f" {kind} (", a)
    assert k < b, f"damage: no {kind} table"
    v = text.index("values (", k) + len("values (")
    return v, text.index(");", v)


def _scaled(values: str, factor: float) -> str:
    return re.sub(r"[-+]?\d+\.?\d*(?:[eE][-+]?\d+)?", lambda m: f"{float(m.group(0)) * factor:.6g}", values)


def scale_arc_table(text: str, full: str, arc: tuple, kind: str, factor: float) -> str:
    """One table (kind) of one timing group (arc: out, related, when, timing_type) times factor."""
    a, b = _timing_span(text, full, *arc)
    va, vb = _values_span(text, a, b, kind)
    return text[:va] + _scaled(text[va:vb], factor) + text[vb:]


def swap_rise_fall(text: str, full: str, arc: tuple) -> str:
    """cell_rise and cell_fall of one timing group exchanged."""
    a, b = _timing_span(text, full, *arc)
    (ra, rb), (fa, fb) = _values_span(text, a, b, "cell_rise"), _values_span(text, a, b, "cell_fall")
    (x0, x1), (y0, y1) = sorted([(ra, rb), (fa, fb)])
    return text[:x0] + text[y0:y1] + text[x1:y0] + text[x0:x1] + text[y1:]


def retype_arc(text: str, full: str, arc: tuple, timing_type: str) -> str:
    """One timing group's timing_type replaced."""
    a, b = _timing_span(text, full, *arc)
    g = re.sub(r"timing_type : \w+;", f"timing_type : {timing_type};", text[a:b], count=1)
    return text[:a] + g + text[b:]


def rewhen_arc(text: str, full: str, arc: tuple, when: str) -> str:
    """One timing group's `when` (and sdf_cond) replaced: two groups of one key."""
    a, b = _timing_span(text, full, *arc)
    g = re.sub(r'(when|sdf_cond) : "[^"]*";', lambda m: f'{m.group(1)} : "{when}";', text[a:b])
    return text[:a] + g + text[b:]


def drop_related_pin(text: str, full: str, arc: tuple) -> str:
    """One timing group without its related_pin."""
    a, b = _timing_span(text, full, *arc)
    g = re.sub(r'\n *related_pin : "[^"]*";', "", text[a:b], count=1)
    return text[:a] + g + text[b:]


def drop_cell(text: str, full: str) -> str:
    """The library without the cell group of `full`."""
    a, b = _cell_span(text, full)
    return text[:a] + text[b:]


def scale_pin_energy(text: str, full: str, pin: str, index: int, factor: float) -> str:
    """The internal_power (rise_power and fall_power) of input pin `pin` at load index `index` times
    factor (a DSCRL cell's PCH or PCL: one row of loads)."""
    a, b = _cell_span(text, full)
    (pa, pb), = _groups_of(text, a, b, f"    pin ({pin}) {{\n")
    for kind in ("rise_power", "fall_power"):
        va, vb = _values_span(text, pa, pb, kind)
        row = text[va:vb]
        nums = re.findall(r"[-+]?\d+\.?\d*(?:[eE][-+]?\d+)?", row)
        assert len(nums) > index and row.count('"') == 2, f"damage: {pin} {kind} is not one row"
        nums[index] = f"{float(nums[index]) * factor:.6g}"
        text = text[:va] + '"' + ", ".join(nums) + '"' + text[vb:]
    return text


def shift_slew_axis(text: str, full: str, arc: tuple, index: int, factor: float) -> str:
    """index_1[index] of every table of one timing group times factor (the point moved)."""
    a, b = _timing_span(text, full, *arc)
    g = text[a:b]

    def move(m):
        nums = [n.strip() for n in m.group(1).split(",")]
        nums[index] = f"{float(nums[index]) * factor:.6g}"
        return f'index_1 ("{", ".join(nums)}")'
    return text[:a] + re.sub(r'index_1 \("([^"]*)"\)', move, g) + text[b:]


# ------------------------------------------------------------------ a cell's RC netlist (inputs)
def tie_input_low(text: str, pin: str) -> str:
    """Every transistor terminal on net `pin` (or one of its subnodes) moved to VGND: the port
    stays, the cell no longer hears it, the output never moves (a measure with no crossing)."""
    out = []
    for line in text.splitlines():
        w = line.split()
        if w and w[0][:1] in "Xx":
            line = " ".join([w[0]] + ["VGND" if _base(x) == pin else x for x in w[1:]])
        out.append(line)
    assert out != text.splitlines(), f"damage: no transistor on {pin}"
    return "\n".join(out) + "\n"


def garble_device(text: str) -> str:
    """The first transistor line cut to its name and one node: a deck ngspice refuses."""
    lines = text.splitlines()
    k = next(i for i, l in enumerate(lines) if l[:1] in "XxMm" and not l.startswith(".subckt"))
    lines[k] = " ".join(lines[k].split()[:2])
    return "\n".join(lines) + "\n"
