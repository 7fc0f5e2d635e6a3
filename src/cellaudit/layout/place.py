"""Device placement: PMOS/NMOS pairs on gate-aligned columns, diffusion sharing by chaining, and
the x position of every gate and contact from the rule table.

- Pairing: a PMOS and an NMOS with the same gate net share a column (one poly line through both
  rows), preferring pairs that also share a diffusion net; what is left pairs into split columns
  (a PMOS and an NMOS with different gate nets, one poly stub from each row, as a transmission
  gate) when they share a diffusion net; the rest stand alone in their row.
- Order: the columns left to right and each device's orientation. Neighbours in a row that meet
  on the same net share one diffusion node (Euler-path chaining); others break the diffusion.
  A beam search over orders and orientations ranks complete placements by width in sites, then
  by width, diffusion breaks and net spans (wire length); the generator tries them in that order
  until one routes.
- Positions: gate pitch 2 x (l/2 + licon.11 + licon.1/2) across a shared node, l/2 + poly.7 +
  poly.4 + l/2 across a width step, contact + diffusion end + difftap.3 + diffusion end + contact
  across a break; contacts edge_clear from the cell edges so abutted cells keep difftap.3.
"""
from __future__ import annotations

import itertools
import math
from dataclasses import dataclass, field

from ..errors import CellAuditError
from .netlist import SUPPLY_NETS, Device
from .prims import IslandSpec, Rules, row_span

ROWS = ("n", "p")


@dataclass(frozen=True)
class Unit:
    n: Device | None
    p: Device | None

    def dev(self, row: str) -> Device | None:
        return self.n if row == "n" else self.p

    @property
    def name(self) -> str:
        return "/".join(d.name for d in (self.p, self.n) if d)


@dataclass
class Placement:
    units: list[Unit]
    lefts: list[dict]                 # per unit: row -> left diffusion net of its device
    gx: list[int]                     # gate x per unit (nm, from the cell's left edge)
    width: int                        # cell width, nm (whole sites)
    sites: int
    raw: int                          # right edge of the last diffusion + edge clearance
    breaks: int
    span: int
    islands: dict = field(default_factory=dict)   # row -> [IslandSpec]
    hinted: bool = False              # the column order of cell.yaml `order`
    extra: dict = field(default_factory=dict)     # column index -> nm of routing space opened before it

    @property
    def key(self):
        return tuple((u.name, tuple(sorted(l.items()))) for u, l in zip(self.units, self.lefts))

    def describe(self) -> str:
        return " ".join(f"{u.name}" for u in self.units)


# -- pairing ----------------------------------------------------------------------------------------
def _shared(a: Device, b: Device) -> int:
    return len({a.d, a.s} & {b.d, b.s} - {"VPWR", "VGND"}) + 0.5 * len({a.d, a.s} & {b.d, b.s} & {"VPWR", "VGND"})


def pair(devices: list[Device], split: bool = True) -> list[Unit]:
    """Columns of the cell: same-gate P/N pairs, then split pairs (shared diffusion net), then
    single devices, in schematic order."""
    ns = [d for d in devices if d.row == "n"]
    ps = [d for d in devices if d.row == "p"]
    cand = sorted(((10 + _shared(p, n), i, j) for i, p in enumerate(ps) for j, n in enumerate(ns)
                   if p.g == n.g), key=lambda c: (-c[0], c[1], c[2]))
    used_p, used_n, units = set(), set(), []
    for _, i, j in cand:
        if i not in used_p and j not in used_n:
            used_p.add(i), used_n.add(j)
            units.append(Unit(ns[j], ps[i]))
    if split:
        cand = sorted(((_shared(p, n), i, j) for i, p in enumerate(ps) for j, n in enumerate(ns)
                       if i not in used_p and j not in used_n),
                      key=lambda c: (-c[0], c[1], c[2]))
        for _, i, j in cand:
            if i not in used_p and j not in used_n:
                used_p.add(i), used_n.add(j)
                units.append(Unit(ns[j], ps[i]))
    units += [Unit(None, p) for i, p in enumerate(ps) if i not in used_p]
    units += [Unit(n, None) for j, n in enumerate(ns) if j not in used_n]
    order = {d.name: k for k, d in enumerate(devices)}
    units.sort(key=lambda u: min(order[d.name] for d in (u.n, u.p) if d))
    return units


# -- positions ----------------------------------------------------------------------------------------
@dataclass(frozen=True)
class Tail:
    net: str       # right diffusion net of the last device of the row
    w: int
    l: int
    gx: int
    adj: bool = True   # that device is in the column just before (a diffusion may continue)


class Geometry:
    """The rule distances of placement, in nm."""

    def __init__(self, r: Rules):
        self.r = r

    def pitch(self, tail: Tail, d: Device, left: str) -> int:
        r = self.r
        if tail.net == left and tail.adj:
            if tail.w == d.w:
                return r.cg(tail.l) + r.cg(d.l)
            return max(r.cg(tail.l) + r.cg(d.l), r.step_pitch(tail.l, d.l))
        return r.break_pitch(tail.l, d.l)

    def first(self, d: Device) -> int:
        return self.r.edge_clear + self.r.cg(d.l)

    def unit_pitch(self, a: Unit, b: Unit) -> int:
        la = max(d.l for d in (a.n, a.p) if d)
        lb = max(d.l for d in (b.n, b.p) if d)
        return self.r.cg(la) + self.r.cg(lb)


def _orients(u: Unit) -> list[dict]:
    opts = []
    for row in ROWS:
        d = u.dev(row)
        opts.append([None] if d is None else ([d.d] if d.d == d.s else [d.d, d.s]))
    return [{"n": a, "p": b} for a, b in itertools.product(*opts)]


def _step(geo: Geometry, tails: dict, prev: Unit | None, x_prev: int | None, u: Unit,
          left: dict) -> tuple[int, dict, int]:
    """Gate x of unit u after the current tails; new tails; breaks added."""
    x = 0 if x_prev is None else x_prev + geo.unit_pitch(prev, u)
    breaks = 0
    new = dict(tails)
    for row in ROWS:
        d = u.dev(row)
        if d is None:
            continue
        t = tails.get(row)
        if t is None:
            x = max(x, geo.first(d))
        else:
            x = max(x, t.gx + geo.pitch(t, d, left[row]))
            breaks += t.net != left[row] or not t.adj
    for row in ROWS:
        d = u.dev(row)
        if d is not None:
            new[row] = Tail(d.other(left[row]), d.w, d.l, x)
        elif row in new and new[row].adj:
            # a diffusion never runs on under a column without a device of its row
            t = new[row]
            new[row] = Tail(t.net, t.w, t.l, t.gx, False)
    return x, new, breaks


def positions(r: Rules, units: list[Unit], lefts: list[dict], extra: dict | None = None) -> Placement:
    """Gate x of every column (nm), narrowest; `extra` {column index: nm} opens routing space
    before a column (only where the diffusions break there)."""
    geo = Geometry(r)
    tails: dict = {}
    gx, x, prev, breaks = [], None, None, 0
    for i, (u, left) in enumerate(zip(units, lefts)):
        x, tails, b = _step(geo, tails, prev, x, u, left)
        if extra and i in extra:
            x += extra[i]
            tails = {row: Tail(t.net, t.w, t.l, x if t.gx == x - extra[i] else t.gx, t.adj)
                     for row, t in tails.items()}
        gx.append(x)
        prev, breaks = u, breaks + b
    raw = max(t.gx + r.cg(t.l) + r.edge_clear for t in tails.values())
    sites = max(1, math.ceil(raw / r.site))
    p = Placement(list(units), list(lefts), gx, sites * r.site, sites, raw, breaks, 0, extra=dict(extra or {}))
    shift = (p.width - raw) // 2 // r.grid * r.grid   # centre the devices in the sites
    p.gx = [g + shift for g in gx]
    p.span = _span(p)
    return p


def open_gaps(p: Placement) -> list[int]:
    """Column indices before which both rows break (routing space can open there), the gap the
    most signal nets cross first."""
    out = []
    for i in range(1, len(p.units)):
        shared = False
        for row in ROWS:
            a, b = p.units[i - 1].dev(row), p.units[i].dev(row)
            if a is not None and b is not None and a.other(p.lefts[i - 1][row]) == p.lefts[i][row]:
                shared = True
        if not shared:
            out.append(i)
    nets = []
    for u in p.units:
        nets.append({n for d in (u.n, u.p) if d for n in (d.g, d.d, d.s)} - set(SUPPLY_NETS))

    def crossing(i):
        left = set().union(*nets[:i])
        right = set().union(*nets[i:])
        return len(left & right)
    return sorted(out, key=lambda i: (-crossing(i), abs(2 * i - len(p.units))))


def _span(p: Placement) -> int:
    xs: dict = {}
    for u, left, g in zip(p.units, p.lefts, p.gx):
        for row in ROWS:
            d = u.dev(row)
            if d is None:
                continue
            for net in (d.g, d.d, d.s):
                if net not in SUPPLY_NETS:
                    xs.setdefault(net, []).append(g)
    return sum(max(v) - min(v) for v in xs.values())


# -- islands ------------------------------------------------------------------------------------------
def islands(r: Rules, p: Placement, contacted_nets: set[str]) -> dict:
    """Diffusion islands per row with contact columns. A shared node is contacted when its net is
    in `contacted_nets` (it reaches anything but the two devices that share it)."""
    out = {}
    for row in ROWS:
        isl: list[IslandSpec] = []
        cur = None
        for u, left, g in zip(p.units, p.lefts, p.gx):
            d = u.dev(row)
            if d is None:
                cur = None          # no diffusion under a column without a device of this row
                continue
            a = left[row]
            b = d.other(a)
            if cur is not None and cur.nets[-1] == a:
                prev_g = cur.gxs[-1]
                cx = (prev_g + g) // 2 // r.grid * r.grid
                cur.cxs[-1] = cx if a in contacted_nets else None
                cur.gxs.append(g), cur.widths.append(d.w), cur.ls.append(d.l)
                cur.gates.append(d.g), cur.nets.append(b), cur.cxs.append(g + r.cg(d.l))
                cur.devs.append(d)
            else:
                cur = IslandSpec(row, [g], [d.w], [d.l], [g - r.cg(d.l), g + r.cg(d.l)], [a, b], [d.g])
                cur.devs = [d]
                isl.append(cur)
        out[row] = isl
    return out


def contacted_nets(devices: list[Device], ports: list[str]) -> set[str]:
    """Nets whose shared diffusion nodes need a contact: all but internal nodes that join exactly
    two diffusion terminals and nothing else."""
    count: dict = {}
    gates = {d.g for d in devices}
    for d in devices:
        for n in (d.d, d.s):
            count[n] = count.get(n, 0) + 1
    return {n for n, c in count.items() if c != 2 or n in gates or n in ports}


# -- search -------------------------------------------------------------------------------------------
def check_rows(r: Rules, devices: list[Device], cell: str) -> None:
    """Every device fits its row: width above difftap.2, N diffusion difftap.9 below the n-well,
    P diffusion difftap.8 inside it, L at least poly.1a."""
    for d in devices:
        y0, y1 = row_span(r, d.row, d.w)
        if d.w < r["difftap.2"]:
            raise CellAuditError(f"{cell}: device {d.name}: w={d.w / 1000} below difftap.2")
        if d.l < r["poly.1a"]:
            raise CellAuditError(f"{cell}: device {d.name}: l={d.l / 1000} below poly.1a")
        if d.row == "n" and y1 > r.nwell_edge - r["difftap.9"]:
            raise CellAuditError(f"{cell}: device {d.name}: w={d.w / 1000} does not fit the NMOS "
                                 f"row (diffusion to {y1 / 1000} um, n-well at {r.nwell_edge / 1000})")
        if d.row == "p" and y0 < r.nwell_edge + r["difftap.8"]:
            raise CellAuditError(f"{cell}: device {d.name}: w={d.w / 1000} does not fit the PMOS "
                                 f"row (diffusion from {y0 / 1000} um, n-well at {r.nwell_edge / 1000})")


def _flip_best(geo: Geometry, units: list[Unit]) -> list[dict]:
    """The best orientations of a fixed column order (Viterbi over the orientation choices)."""
    states = [({}, None, None, 0, [])]      # tails, prev unit, x, breaks, lefts
    for u in units:
        nxt = {}
        for tails, prev, x, br, lefts in states:
            for o in _orients(u):
                nx, nt, b = _step(geo, tails, prev, x, u, o)
                key = tuple((row, t.net, t.adj) for row, t in sorted(nt.items()))
                cand = (nt, u, nx, br + b, lefts + [o])
                if key not in nxt or (nx, br + b) < (nxt[key][2], nxt[key][3]):
                    nxt[key] = cand
        states = list(nxt.values())
    best = min(states, key=lambda s: (s[2], s[3]))
    return best[4]


def hinted(r: Rules, units: list[Unit], hint: dict) -> list[Unit] | None:
    """Column order from cell.yaml `order` (devices left to right per row), or None."""
    if not hint:
        return None
    pos: dict = {}
    for row_key, row in (("nmos", "n"), ("pmos", "p")):
        for k, name in enumerate(hint.get(row_key) or []):
            pos[(row, name)] = k
    def key(u: Unit):
        ks = [pos[(row, u.dev(row).name)] for row in ROWS if u.dev(row) and (row, u.dev(row).name) in pos]
        return (min(ks) if ks else 1e9)
    return sorted(units, key=key)


def search(r: Rules, units: list[Unit], beam: int = 400, keep: int = 60,
           hint: dict | None = None) -> list[Placement]:
    """Placements best first: by width in sites; among equal widths the hinted order (if any)
    first, then the beam search results by (wiring, breaks, width); wiring is the sum over
    column gaps of the signal nets open across them times the gap."""
    geo = Geometry(r)
    out: list[Placement] = []
    seen = set()

    def add(us, lefts):
        p = positions(r, us, lefts)
        if p.key not in seen:
            seen.add(p.key)
            out.append(p)

    h = hinted(r, units, hint or {})
    if h is not None:
        add(h, _flip_best(geo, h))
        out[0].hinted = True
    n = len(units)
    # nets of each column (signal nets only): the open nets between two columns measure the wiring
    nets = sorted({net for u in units for d in (u.n, u.p) if d for net in (d.g, d.d, d.s)} - set(SUPPLY_NETS))
    idx = {net: k for k, net in enumerate(nets)}
    unit_nets = [sorted({idx[net] for d in (u.n, u.p) if d for net in (d.g, d.d, d.s) if net in idx})
                 for u in units]
    total = [sum(k in un for un in unit_nets) for k in range(len(nets))]
    # state: (x, breaks, mask, tails, prev index, seq of (unit index, lefts), cut, placed counts)
    states = [(0, 0, 0, {}, None, (), 0, (0,) * len(nets))]
    for _ in range(n):
        best: dict = {}
        for x, br, mask, tails, prev, seq, cut, cnt in states:
            open_now = sum(1 for k, c in enumerate(cnt) if 0 < c < total[k])
            for i in range(n):
                if mask >> i & 1:
                    continue
                u = units[i]
                nc = list(cnt)
                for k in unit_nets[i]:
                    nc[k] += 1
                nc = tuple(nc)
                for o in _orients(u):
                    nx, nt, b = _step(geo, tails, units[prev] if prev is not None else None,
                                      x if prev is not None else None, u, o)
                    ncut = cut + open_now * (nx - x if prev is not None else 0)
                    nm_ = mask | 1 << i
                    key = (nm_, i, tuple((row, t.net, t.w, t.adj) for row, t in sorted(nt.items())))
                    cand = (nx, br + b, nm_, nt, i, seq + ((i, o),), ncut, nc)
                    old = best.get(key)
                    if old is None or (nx, br + b, ncut) < (old[0], old[1], old[6]):
                        best[key] = cand
        vals = list(best.values())
        # keep the narrowest states and the least wired ones
        by_x = sorted(vals, key=lambda s: (s[0], s[1], s[6]))[:beam // 2]
        by_cut = sorted(vals, key=lambda s: (s[0] + s[6] / 4, s[1]))[:beam // 2]
        states = list({id(s): s for s in by_x + by_cut}.values())
    finals = []
    for x, br, mask, tails, prev, seq, cut, cnt in states:
        p = positions(r, [units[i] for i, _ in seq], [o for _, o in seq])
        p.span = cut
        finals.append(p)
    finals.sort(key=lambda p: (p.sites, p.span, p.breaks, p.raw))
    for p in finals:
        if len(out) >= keep:
            break
        if p.key not in seen:
            seen.add(p.key)
            out.append(p)
    # narrowest first: a hint only breaks ties among placements of equal width in sites (as a
    # first try it held a DSCRL buffer at 10 sites while a 9-site order routes)
    out.sort(key=lambda p: p.sites)
    return out


# -- lower bound ----------------------------------------------------------------------------------------
def min_breaks(devices: list[Device]) -> int:
    """Diffusion breaks no order avoids in one row: the devices are the edges of a graph on their
    diffusion nets; a chain without breaks is a trail, and a connected graph with k odd nodes
    needs max(1, k/2) trails (Euler), so the row needs (sum of trails) - 1 breaks."""
    if not devices:
        return 0
    parent: dict = {}

    def find(a):
        parent.setdefault(a, a)
        while parent[a] != a:
            parent[a] = parent[parent[a]]
            a = parent[a]
        return a

    degree: dict = {}
    for d in devices:
        for n in (d.d, d.s):
            degree[n] = degree.get(n, 0) + 1
        parent[find(d.d)] = find(d.s)
    odd: dict = {}
    for n, k in degree.items():
        odd[find(n)] = odd.get(find(n), 0) + k % 2
    return sum(max(1, k // 2) for k in odd.values()) - 1


def width_bound(r: Rules, units: list[Unit], ports: list[str]) -> tuple[int, dict]:
    """A lower bound on the width (nm) of any placement of these columns in the one-row template:
    every gate a contact-to-gate distance from the contacts each side (the shared-contact pitch,
    no width steps), less, for each node that needs no contact (contacted_nets), the difference
    to two gates poly.2 apart; contacts edge_clear from both edges; and per row the breaks no
    order avoids (min_breaks), each widening its pitch by two diffusion ends and difftap.3.
    Returns (nm, {row: breaks})."""
    devices = [d for u in units for d in (u.n, u.p) if d]
    base = 2 * r.edge_clear + sum(2 * r.cg(max(d.l for d in (u.n, u.p) if d)) for u in units)
    contacted = contacted_nets(devices, ports)
    for net in {n for d in devices for n in (d.d, d.s)} - contacted:
        l = min(d.l for d in devices if net in (d.d, d.s))
        base -= max(0, 2 * r.cg(l) - (l + r["poly.2"]))
    breaks = {row: min_breaks([u.dev(row) for u in units if u.dev(row) is not None]) for row in ROWS}
    extra = 2 * r.diff_end + r["difftap.3"]
    return base + extra * max(breaks.values()), breaks
