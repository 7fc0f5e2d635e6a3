"""In-cell router: connects every multi-terminal net of a placed cell on li1 and met1, with gate
contacts (poly pads) and vias to the power-clock bars, on the template's 12 horizontal tracks and
the cell's vertical columns (contact and gate x positions and the site columns).

The search is a multi-source Dijkstra per net (a Steiner tree grown terminal by terminal) over
nodes (layer, column, track). Every edge carries the shapes it would draw; an edge is usable only
when those shapes keep the rule table's spacings to every shape of other nets already drawn (li.3,
m1.2, poly.2, poly.4, licon.2/9/14, licon.4, ct.2, via.2) and stay half a spacing inside the cell's
left and right edges (so abutted cells never meet). Nets that fail are moved to the front and the
routing restarts (rip-up and reroute of everything), a few rounds at most.

After routing: shapes of one net closer than their spacing are bridged (Magic and the KLayout deck
check spacing without nets), npc boxes closer than npc.2 are merged (the deck's advice), and every
li1/met1 piece is grown to its minimum area. Each signal pin then needs `pin_access.min_warning`
on-grid access points (an mcon on a site column and a track, its met1 landing clear of other
nets' met1), else its li1 is extended by the same search to free site columns.

Geometry is in integer nm. The router returns the drawn shapes and, per net, the wire segments
and vias in grid terms, which the generator draws with laygo2's route/via.
"""
from __future__ import annotations

import bisect
import heapq
import itertools
from dataclasses import dataclass, field


from .prims import (Box, Rules, Shape, gap, grow, mcon, min_area_nm2, poly_contact, poly_pad_box,
                    square, via1)

LI, M1 = "li1", "met1"
KEEP = "keep:"     # net name prefix of the met1 keep-outs over reserved pin access points
CUTS = {"licon1": "licon.2", "mcon": "ct.2", "via": "via.2"}
COST = {"li1": 1.5, "met1": 1.2, "mcon": 350, "pad": 350, "poly": 3.0, "bar": 450, "gate_column": 4.0,
        "pad_zone": 250, "contact_zone": 400,
        "li1_h": 1.0, "li1_v": 1.0, "met1_h": 1.0, "met1_v": 1.0, "pins_inline": 0}
# cost profiles the generator tries in turn on a placement (the first that routes is kept):
# the default, then li1 preferred (few vias), then met1 preferred (li1 left to the pins)
PROFILES = ({}, {"li1": 1.0, "met1": 1.6, "mcon": 450}, {"li1": 2.5, "met1": 1.0, "mcon": 250},
            # channel style: contacts climb in met1, nets run along the mid-row in li1
            {"li1": 1.0, "met1": 1.0, "mcon": 250, "li1_v": 2.5, "met1_h": 2.5})


@dataclass
class Gate:
    """A gate terminal: the poly of one device (or of a P/N pair on one line) that needs a pad."""
    net: str
    x: int
    l: int
    lo: int          # y range the pad may use: above the NMOS endcap / below the PMOS endcap
    hi: int
    ext_from: tuple  # ((y_from, direction)...) poly extension starts: N gate top (+1), P bottom (-1)
    name: str = ""


@dataclass
class Segment:
    layer: str
    a: tuple         # (x, y) nm
    b: tuple


@dataclass
class Via:
    kind: str        # 'mcon' | 'via' | 'pcont'
    x: int
    y: int
    net: str
    wide: str


@dataclass
class Routed:
    shapes: list[Shape] = field(default_factory=list)
    segments: dict = field(default_factory=dict)    # net -> [Segment]
    vias: list[Via] = field(default_factory=list)
    pin_piece: dict = field(default_factory=dict)   # pin net -> (li1 boxes, access points)
    reserved: list = field(default_factory=list)    # met1 landings kept free at pin access points


class RouteError(Exception):
    def __init__(self, msg: str, net: str | None = None):
        super().__init__(msg)
        self.net = net


class Obstacles:
    """Shapes by layer, binned on a coarse grid so a spacing query looks at its neighbours only."""
    BIN = 1000

    def __init__(self):
        self.boxes: dict = {}
        self.nets: dict = {}
        self.bins: dict = {}

    def add(self, layer: str, box: Box, net):
        lst = self.boxes.setdefault(layer, [])
        i = len(lst)
        lst.append(box)
        self.nets.setdefault(layer, []).append(net)
        B = self.BIN
        for bx in range(box[0] // B, box[2] // B + 1):
            for by in range(box[1] // B, box[3] // B + 1):
                self.bins.setdefault((layer, bx, by), []).append(i)

    def near(self, layer: str, box: Box, margin: int):
        """(box, net) of the shapes of `layer` within `margin` of `box` (a superset)."""
        B = self.BIN
        boxes, nets = self.boxes.get(layer), self.nets.get(layer)
        if not boxes:
            return []
        seen, out = set(), []
        for bx in range((box[0] - margin) // B, (box[2] + margin) // B + 1):
            for by in range((box[1] - margin) // B, (box[3] + margin) // B + 1):
                for i in self.bins.get((layer, bx, by), ()):
                    if i not in seen:
                        seen.add(i)
                        out.append((boxes[i], nets[i]))
        return out


class Router:
    def __init__(self, r: Rules, name: str, width: int, fixed: list[Shape], gates: list[Gate],
                 columns: list[int], bars: dict, rails: dict, pins: list[str], hints: dict | None = None,
                 vcols: set | None = None, cost: dict | None = None, li1_only: bool = False,
                 escape_margin: int = 2):
        self.r, self.name, self.W = r, name, width
        # li1 only (no mcon, no met1): a filler (decap) is placed after routing, into gaps that
        # routed met1 may cross, so it must carry nothing on met1 but its rails
        self.li1_only = li1_only
        self.escape_margin = escape_margin
        self.cost = dict(COST, **(cost or {}))
        self.fixed = list(fixed)
        self.gates = gates
        self.bars = bars            # net -> (track, box)
        self.rails = rails          # net -> track (0 for VGND, top for VPWR)
        self.pins = pins
        self.hints = hints or {}
        self.ys = [r.track_y(t) for t in range(r.n_tracks)]
        self.xs = sorted(set(columns))
        # vertical wires only where nothing of another column is within reach (device columns and
        # the free site columns); every column takes horizontal wires and vias
        self.vcol = [vcols is None or x in vcols for x in self.xs]
        self.claims: dict = {}
        self.trace: list = []       # (round, net order, failure) of every failed round
        self.hw = {LI: r["li.1"] // 2, M1: r["m1.1"] // 2}
        self.sp = {lay: r.spacing(lay) for lay in ("poly", "li1", "met1", "met2", "licon1", "mcon", "via", "npc")}
        self.sp["diff"] = r["difftap.3"]
        self.keep = {lay: (s + 1) // 2 for lay, s in self.sp.items()}
        self.minw = {"li1": r["li.1"], "met1": r["m1.1"], "poly": r["poly.1a"], "met2": r["m2.1"]}
        self.diff_licons = [b for lay, b, _ in fixed if lay == "licon1" and self._on_diff(b)]
        self.gate_xs = {g.x for g in gates}
        # li1 next to a gate column, at the tracks its pad may take, blocks that pad: such nodes
        # cost extra for every other net until the gate has its pad
        reach = 2 * r.cg(r["poly.1a"])
        self.pad_zone: dict = {}
        for gi, g in enumerate(gates):
            for xi, x in enumerate(self.xs):
                if abs(x - g.x) <= reach // 2:
                    for t in range(r.n_tracks):
                        if g.lo <= self.ys[t] <= g.hi:
                            self.pad_zone.setdefault((LI, xi, t), []).append(gi)
        self.padded: set = set()
        # met1 over a diffusion contact column at the tracks its strip covers is the contact's
        # only way up: other nets pay for taking it
        self.contact_zone: dict = {}
        for lay, b, n in fixed:
            if lay != LI or not n or not any(gap(b, lb) < 0 for lb in self.diff_licons):
                continue
            cx = (b[0] + b[2]) // 2
            if cx not in self.xs:
                continue
            xi = self.xs.index(cx)
            for t in range(r.n_tracks):
                if b[1] <= self.ys[t] <= b[3]:
                    self.contact_zone.setdefault((M1, xi, t), set()).add(n)
        self.gate_at: dict = {}
        for gi, g in enumerate(gates):
            self.gate_at.setdefault((g.x, g.net), []).append(gi)

    def _on_diff(self, b: Box) -> bool:
        return any(lay == "diff" and gap(b, d) < 0 for lay, d, _ in self.fixed)

    # -- legality ---------------------------------------------------------------------------------
    def legal(self, obs: Obstacles, shapes: list[Shape], net: str) -> bool:
        r = self.r
        for lay, box, _ in shapes:
            if lay in self.keep and lay != "met2":
                k = self.keep[lay]
                if box[0] < k or box[2] > self.W - k:
                    return False
            if lay in CUTS:
                sp = r[CUTS[lay]]
                for b, _n in obs.near(lay, box, sp):
                    if b != box and gap(box, b) < sp:
                        return False
                if lay == "licon1":          # a poly contact: licon.14 / licon.9 to diffusion
                    for b, _n in obs.near("diff", box, r["licon.9"]):
                        need = r["licon.9"] if b[1] >= r.nwell_edge else r["licon.14"]
                        if gap(box, b) < need:
                            return False
                continue
            if lay == "npc":
                for lb in self.diff_licons:
                    if gap(box, lb) < r["licon.4"]:
                        return False
                continue
            if lay in ("li1", "met1", "poly", "met2"):
                sp, w = self.sp[lay], self.minw[lay]
                near = obs.near(lay, box, sp)
                same = []
                for b, n in near:
                    g = gap(box, b)
                    if n != net:
                        if g < sp:
                            return False
                    elif g <= sp:
                        same.append((b, g))
                for b, g in same:
                    if g <= 0:
                        if lay != "met2" and _neck(box, b, w):
                            return False
                    elif g < sp and _facing(box, b):
                        if not _covered(_between(box, b), [q for q, _ in same] + [box]) and \
                                _bridge(box, b, w) is None:
                            return False
                    elif g < sp and not _linked(box, b, [q for q, _ in same]):
                        return False      # corner to corner, not one polygon: a spacing error
                if lay == "poly":
                    for b, _n in obs.near("diff", box, r["poly.4"]):
                        if gap(box, b) < r["poly.4"]:
                            return False
        return True

    # -- graph ------------------------------------------------------------------------------------
    def nodes_near(self, lay: str, b: Box, margin: int):
        """(xi, t) of the nodes of `lay` whose box may come within `margin` of box b."""
        h = self.hw[lay] + margin
        lo = bisect.bisect_left(self.xs, b[0] - h)
        hi = bisect.bisect_right(self.xs, b[2] + h)
        ts = [t for t, y in enumerate(self.ys) if b[1] - h <= y <= b[3] + h]
        return [(xi, t) for xi in range(lo, hi) for t in ts]

    def node_box(self, lay: str, xi: int, t: int) -> Box:
        return square(self.xs[xi], self.ys[t], 2 * self.hw[lay])

    def wire(self, lay: str, a: tuple, b: tuple) -> Box:
        (xa, ya), (xb, yb) = a, b
        h = self.hw[lay]
        return (min(xa, xb) - h, min(ya, yb) - h, max(xa, xb) + h, max(ya, yb) + h)

    def pad_shapes(self, g: Gate, t: int, li: str) -> list[Shape]:
        y = self.ys[t]
        out = poly_contact(self.r, g.x, y, g.net, li)
        pad = poly_pad_box(self.r, g.x, y)
        h = g.l // 2
        for y0, d in g.ext_from:
            if d > 0 and pad[1] > y0:
                out.append(("poly", (g.x - h, y0, g.x - h + g.l, y), g.net))
            if d < 0 and pad[3] < y0:
                out.append(("poly", (g.x - h, y, g.x - h + g.l, y0), g.net))
        return out

    def _pad_edge(self, obs, net, gi, t, cache):
        key = ("pad", gi, t)
        if key not in cache:
            g = self.gates[gi]
            cache[key] = None
            for li in ("x", "y"):
                sh = self.pad_shapes(g, t, li)
                if self.legal(obs, sh, net):
                    ext = sum(b[3] - b[1] for _, b, _ in sh[4:])
                    cache[key] = (self.cost["pad"] + self.cost["poly"] * ext, sh, ("pad", g, t, li))
                    break
        return cache[key]

    def _bar_edge(self, obs, net, xi, cache):
        key = ("bar", xi)
        if key not in cache:
            bt, bar = self.bars[net]
            x = self.xs[xi]
            cache[key] = None
            if bar[0] + 200 <= x <= bar[2] - 200:
                sh = via1(self.r, x, self.ys[bt], net, "y")
                if self.legal(obs, sh, net):
                    cache[key] = (self.cost["bar"], sh, ("via", x, self.ys[bt]))
        return cache[key]

    def edges(self, obs, net, node, cache):
        """Neighbours of node: (node, cost, shapes drawn, description)."""
        kind = node[0]
        if kind == "g":                      # a gate's virtual node: its pads
            g = self.gates[node[1]]
            xi = self.xs.index(g.x)
            for t in range(self.r.n_tracks):
                if g.lo <= self.ys[t] <= g.hi:
                    e = self._pad_edge(obs, net, node[1], t, cache)
                    if e:
                        yield (LI, xi, t), e[0], e[1], e[2]
            return
        if kind == "b":                      # a power-clock bar: its vias from met1
            bt, _ = self.bars[node[1]]
            for xi in range(len(self.xs)):
                e = self._bar_edge(obs, net, xi, cache)
                if e:
                    yield (M1, xi, bt), e[0], e[1], e[2]
            return
        lay, xi, t = node
        x, y = self.xs[xi], self.ys[t]
        for dxi, dt in ((1, 0), (-1, 0), (0, 1), (0, -1)):
            nxi, nt = xi + dxi, t + dt
            if not (0 <= nxi < len(self.xs) and 0 <= nt < self.r.n_tracks):
                continue
            if dt and not self.vcol[xi]:
                continue
            key = (lay, min(xi, nxi), min(t, nt), dxi != 0)
            if key not in cache:
                b = self.wire(lay, (x, y), (self.xs[nxi], self.ys[nt]))
                cache[key] = [(lay, b, net)] if self.legal(obs, [(lay, b, net)], net) else None
            if cache[key] is not None:
                dist = abs(self.xs[nxi] - x) + abs(self.ys[nt] - y)
                if dt and x in self.gate_xs:   # a wire along a gate column blocks its pads
                    dist *= self.cost["gate_column"]
                dist *= self.cost[f"{lay}_{'v' if dt else 'h'}"]
                yield (lay, nxi, nt), self.cost[lay] * dist, cache[key], ("wire", lay, (x, y), (self.xs[nxi], self.ys[nt]))
        other = M1 if lay == LI else LI
        key = ("mcon", xi, t)
        if self.li1_only:
            cache[key] = None
        if key not in cache:
            ok = None
            for wide in ("y", "x"):
                sh = mcon(self.r, x, y, net, wide) + [(LI, self.node_box(LI, xi, t), net)]
                if self.legal(obs, sh, net):
                    ok = (sh, wide)
                    break
            cache[key] = ok
        if cache[key] is not None:
            sh, wide = cache[key]
            yield (other, xi, t), self.cost["mcon"], sh, ("mcon", x, y, wide)
        if lay == LI:
            for gi in self.gate_at.get((x, net), ()):
                g = self.gates[gi]
                if g.lo <= y <= g.hi:
                    e = self._pad_edge(obs, net, gi, t, cache)
                    if e:
                        yield ("g", gi), e[0], e[1], e[2]
        elif net in self.bars and t == self.bars[net][0]:
            e = self._bar_edge(obs, net, xi, cache)
            if e:
                yield ("b", net), e[0], e[1], e[2]

    # -- terminals --------------------------------------------------------------------------------
    def groups(self, obs: Obstacles, net: str) -> list[set]:
        """Terminal groups of `net`: connected pieces of its drawn li1/met1 (contacts; the rail with
        every strap on it), each gate (or same-net P/N line), each power-clock bar."""
        pieces = [(lay, b) for lay, b, n in self.fixed if n == net and lay in (LI, M1)]
        uf = list(range(len(pieces)))

        def find(i):
            while uf[i] != i:
                uf[i] = uf[uf[i]]
                i = uf[i]
            return i
        for i, j in itertools.combinations(range(len(pieces)), 2):
            (la, ba), (lb, bb) = pieces[i], pieces[j]
            if la == lb and touching(ba, bb):
                uf[find(i)] = find(j)
        full = [i for i, (_, b) in enumerate(pieces) if b[0] <= 0 and b[2] >= self.W]
        for i in full[1:]:               # the rail's met1 and li1 strap (joined by the mcon stitches)
            uf[find(i)] = find(full[0])
        comps: dict = {}
        for i in range(len(pieces)):
            comps.setdefault(find(i), []).append(pieces[i])
        out = []
        for comp in comps.values():
            nodes = set()
            for lay, b in comp:
                for xi, t in self.nodes_near(lay, b, 0):
                    if touching(self.node_box(lay, xi, t), b):
                        nodes.add((lay, xi, t))
            if nodes:
                out.append(nodes)
        for gi, g in enumerate(self.gates):
            if g.net == net and gi not in self.padded:
                out.append({("g", gi)})
        if net in self.bars:
            out.append({("b", net)})
        # a pin's group first: its tree grows from the pin's own shapes
        return out

    # -- one net ------------------------------------------------------------------------------------
    def route_net(self, obs: Obstacles, net: str, res: Routed, need_li1: bool = False) -> None:
        """Connect every terminal group of `net`; with need_li1 (a pin) also reach li1."""
        groups = self.groups(obs, net)
        if not groups:
            return
        cache: dict = {}
        tree = set(groups[0])
        todo = [g for g in groups[1:]]
        while True:
            has_li1 = any(n[0] == LI for n in tree)
            if not todo and (has_li1 or not need_li1):
                return
            targets = {n: k for k, grp in enumerate(todo) for n in grp}
            for _ in range(8):
                found = self._search(obs, net, tree, targets, cache, any_li1=not todo)
                if found is None:
                    raise RouteError(f"net {net} cannot be routed (unreached: "
                                     f"{', '.join(self._describe(g) for g in todo) or 'li1'})", net)
                bad = self._cut_clash(found[1])
                if bad is None:
                    break
                cache[bad] = None        # two vias of this path too close: never that via again
            else:
                raise RouteError(f"net {net} cannot be routed (vias of its path clash)", net)
            end, steps, nodes = found
            for sh, desc in steps:
                self._commit(obs, net, sh, desc, res)
            self._invalidate(cache, [b for sh, _ in steps if sh for _l, b, _n in sh])
            tree |= set(nodes)
            if end in targets:
                k = targets[end]
                tree |= todo[k]
                todo.pop(k)

    def _invalidate(self, cache: dict, boxes: list) -> None:
        """Forget the cached legality of every edge near newly drawn shapes."""
        if not boxes:
            return
        m = 900   # beyond every spacing and landing size the edges carry
        hull = (min(b[0] for b in boxes) - m, min(b[1] for b in boxes) - m,
                max(b[2] for b in boxes) + m, max(b[3] for b in boxes) + m)
        for key in list(cache):
            box = self._key_box(key)
            if box[2] < hull[0] or box[0] > hull[2] or box[3] < hull[1] or box[1] > hull[3]:
                continue
            if any(gap(box, b) < m for b in boxes):
                del cache[key]

    def _key_box(self, key) -> Box:
        if key[0] == "pad":
            g = self.gates[key[1]]
            return (g.x, self.ys[key[2]], g.x, self.ys[key[2]])
        if key[0] == "bar":
            x, y = self.xs[key[1]], self.ys[self.bars[next(iter(self.bars))][0]]
            return (x, 0, x, self.r.row)
        if key[0] == "mcon":
            return (self.xs[key[1]], self.ys[key[2]], self.xs[key[1]], self.ys[key[2]])
        lay, xi, t, horiz = key
        x1 = self.xs[min(xi + 1, len(self.xs) - 1)] if horiz else self.xs[xi]
        y1 = self.ys[t] if horiz else self.ys[min(t + 1, self.r.n_tracks - 1)]
        return (self.xs[xi], self.ys[t], x1, y1)

    def _cut_clash(self, steps):
        """The cache key of the first via of a path that comes closer than the cut spacing to an
        earlier via of the same path (each was checked only against what was drawn before)."""
        seen = []
        for sh, desc in steps:
            if not sh or desc is None:
                continue
            cuts = [(lay, b) for lay, b, _ in sh if lay in CUTS]
            for lay, b in cuts:
                for l2, b2 in seen:
                    if l2 == lay and b2 != b and gap(b, b2) < self.r[CUTS[lay]]:
                        if desc[0] == "mcon":
                            return ("mcon", self.xs.index(desc[1]), self.ys.index(desc[2]))
                        if desc[0] == "via":
                            return ("bar", self.xs.index(desc[1]))
                        if desc[0] == "pad":
                            return ("pad", self.gates.index(desc[1]), desc[2])
            seen += cuts
        return None

    def _describe(self, group: set) -> str:
        n = min(group)
        if n[0] == "g":
            return f"gate {self.gates[n[1]].name}"
        if n[0] == "b":
            return f"bar {n[1]}"
        return f"{n[0]} at x={self.xs[n[1]] / 1000:.3f}"

    def _search(self, obs, net, tree, targets, cache, any_li1=False):
        """A* from the tree to any target node (or, with any_li1, to any li1 node): the bound is
        the li1 cost of the Manhattan distance to the targets' bounding box."""
        pts = []
        for n in targets:
            if n[0] in (LI, M1):
                pts.append((self.xs[n[1]], self.ys[n[2]]))
            elif n[0] == "g":
                g = self.gates[n[1]]
                pts += [(g.x, max(g.lo, 0)), (g.x, min(g.hi, self.r.row))]
            else:
                bar = self.bars[n[1]][1]
                pts += [(bar[0], bar[1]), (bar[2], bar[3])]
        if any_li1 or not pts:
            box = None
        else:
            box = (min(p[0] for p in pts), min(p[1] for p in pts), max(p[0] for p in pts), max(p[1] for p in pts))

        def h(n):
            if box is None or n[0] not in (LI, M1):
                return 0
            x, y = self.xs[n[1]], self.ys[n[2]]
            return min(self.cost[LI], self.cost[M1]) * (max(box[0] - x, 0, x - box[2]) + max(box[1] - y, 0, y - box[3]))

        dist, prev, heap, cnt = {}, {}, [], itertools.count()
        for n in sorted(tree):
            dist[n] = 0
            heapq.heappush(heap, (h(n), next(cnt), n))
        done = set()
        while heap:
            f, _, n = heapq.heappop(heap)
            if n in done:
                continue
            done.add(n)
            d = dist[n]
            if n not in tree and (n in targets or (any_li1 and n[0] == LI)):
                steps, nodes, cur = [], [n], n
                while cur in prev:
                    p, sh, desc = prev[cur]
                    steps.append((sh, desc))
                    nodes.append(p)
                    cur = p
                return n, steps[::-1], nodes
            for m, c, sh, desc in self.edges(obs, net, n, cache):
                if m in done:
                    continue
                cl = self.claims.get(m)
                nd = d + c + (sum(w for n2, w in cl.items() if n2 != net) if cl else 0)
                for gi in self.pad_zone.get(m, ()):
                    if gi not in self.padded and self.gates[gi].net != net:
                        nd += self.cost["pad_zone"]
                cz = self.contact_zone.get(m)
                if cz and net not in cz:
                    nd += self.cost["contact_zone"]
                if nd < dist.get(m, 1e18):
                    dist[m] = nd
                    prev[m] = (n, sh, desc)
                    heapq.heappush(heap, (nd + h(m), next(cnt), m))
        return None

    def _commit(self, obs, net, shapes, desc, res: Routed):
        if shapes is None:
            return
        for lay, b, n in shapes:
            obs.add(lay, b, n if lay != "npc" else None)
            res.shapes.append((lay, b, n))
        segs = res.segments.setdefault(net, [])
        if desc[0] == "wire":
            segs.append(Segment(desc[1], desc[2], desc[3]))
        elif desc[0] == "mcon":
            res.vias.append(Via("mcon", desc[1], desc[2], net, desc[3]))
        elif desc[0] == "via":
            res.vias.append(Via("via", desc[1], desc[2], net, "y"))
        elif desc[0] == "pad":
            g, t, li = desc[1], desc[2], desc[3]
            self.padded.add(self.gates.index(g))
            res.vias.append(Via("pcont", g.x, self.ys[t], net, li))
            for lay, b, _ in shapes[4:]:
                segs.append(Segment("poly", ((b[0] + b[2]) // 2, b[1]), ((b[0] + b[2]) // 2, b[3])))

    # -- all nets -----------------------------------------------------------------------------------
    def nets(self) -> list[str]:
        names = {n for _, _, n in self.fixed if n} | {g.net for g in self.gates} | set(self.pins)
        return sorted(names - {"VPB", "VNB"})

    def run(self, limit: int | None = None) -> Routed:
        """Route every net (and give every pin its access points) with rip-up and reroute: a net
        that cannot be routed is routed alone on the fixed shapes, the nets its path runs into
        are ripped up and queued again, and the nodes of that path grow costly for every other
        net (history costs, as negotiated-congestion routers keep them)."""
        order = self.nets()
        order.sort(key=lambda n: (n in self.rails, self._span(n)))
        # the gate contacts are placed first (assign_pads): every net then routes between li1
        # landings and diffusion contacts, and no wire takes a pad's place
        self.pads = self.assign_pads()
        self.fixed = list(self.fixed) + [s for _, _, _, sh in self.pads for s in sh]
        self.padded = set(range(len(self.gates)))
        self.claims = {}
        parts: dict = {}          # ("net" | "pin", net) -> Routed
        if self.cost.get("pins_inline"):   # each pin's access points right after its net
            queue = [it for n in order for it in [("net", n)] + ([("pin", n)] if n in self.pins else [])]
        else:                              # all nets first, then the pins' access points
            queue = [("net", n) for n in order] + [("pin", n) for n in order if n in self.pins]
        fails: dict = {}
        limit = limit or 8 * len(order)
        last = "routing failed"
        for _ in range(limit):
            if not queue:
                break
            item = queue.pop(0)
            kind, net = item
            if kind == "pin" and ("net", net) not in parts:
                if ("net", net) not in queue:
                    queue.append(("net", net))
                queue.append(item)          # its net is queued again: access after it
                continue
            parts.pop(item, None)
            res = Routed()
            obs = self._obs_with(parts)
            try:
                if kind == "net":
                    self.route_net(obs, net, res, need_li1=net in self.pins)
                else:
                    self.pin_access(obs, res, net, [parts[("net", net)]])
                parts[item] = res
                continue
            except RouteError as exc:
                last = str(exc)
                self.trace.append((len(self.trace), item, last,
                                   self.fixed + [q for p in parts.values() for q in p.shapes] + res.shapes))
            fails[item] = fails.get(item, 0) + 1
            ideal = self._alone(net)
            if ideal is None:
                raise RouteError(last, net)
            self._history(net, ideal, 300 * fails[item])
            blockers = [k for k, part in parts.items() if k[1] != net and self._blocks(part, ideal, net)]
            if not blockers:
                raise RouteError(last, net)
            for k in blockers:
                for sub in (("net", k[1]), ("pin", k[1])):
                    if sub in parts:
                        parts.pop(sub)
                        queue.append(sub)
            if kind == "pin":
                parts.pop(("net", net), None)
                queue.insert(0, item)
                queue.insert(0, ("net", net))
            else:
                queue.insert(0, item)
            queue = list(dict.fromkeys(queue))
        if queue:
            raise RouteError(f"{last} (rip-up and reroute did not settle)", None)
        res = Routed()
        self._draw_pads(res)
        for key in sorted(parts):
            part = parts[key]
            res.shapes += part.shapes
            res.vias += part.vias
            res.reserved += part.reserved
            for n, segs in part.segments.items():
                res.segments.setdefault(n, []).extend(segs)
        self.finish(self._obs_with(parts), res)
        return res

    def _obs_with(self, parts: dict) -> Obstacles:
        obs = self._fresh()
        for (_, net), part in parts.items():
            for lay, b, n in part.shapes:
                obs.add(lay, b, n if lay != "npc" else None)
            for b in part.reserved:
                obs.add(M1, b, KEEP + net)
        return obs

    def _alone(self, net) -> "Routed | None":
        """`net` routed on the fixed shapes alone (its ideal path)."""
        res = Routed()
        try:
            obs = self._fresh()
            self.route_net(obs, net, res, need_li1=net in self.pins)
            if net in self.pins:
                self.pin_access(obs, res, net)
        except RouteError:
            return None
        return res

    def _blocks(self, part: Routed, ideal: Routed, net: str) -> bool:
        """True when the shapes of another net's route stand in the way of `net`'s ideal path."""
        obs = Obstacles()
        for lay, b, n in part.shapes:
            obs.add(lay, b, n if lay != "npc" else None)
        for b in part.reserved:
            obs.add(M1, b, KEEP)
        mine = ideal.shapes + [(M1, b, net) for b in ideal.reserved]
        return not self.legal(obs, [s for s in mine if s[0] != "npc"], net)

    def _history(self, net: str, ideal: Routed, weight: int) -> None:
        """Nodes near `net`'s ideal path cost `weight` more for every other net."""
        hit = set()
        for lay, b, _ in ideal.shapes + [(M1, q, net) for q in ideal.reserved]:
            if lay not in (LI, M1):
                continue
            for xi, t in self.nodes_near(lay, b, self.sp[lay]):
                if gap(self.node_box(lay, xi, t), b) < self.sp[lay]:
                    hit.add((lay, xi, t))
        for node in hit:
            cl = self.claims.setdefault(node, {})
            cl[net] = cl.get(net, 0) + weight

    def assign_pads(self, budget: int = 20000) -> list:
        """A gate contact for every gate: (gate index, track, li1 direction, shapes), all legal
        against the drawn devices and each other; same-net gates next to each other take the
        same track where they can (one li1 wire joins them), found by a depth-first search
        over the gates left to right."""
        obs = self._fresh()
        opts = []
        for gi, g in enumerate(self.gates):
            o = []
            for t in range(self.r.n_tracks):
                if not g.lo <= self.ys[t] <= g.hi:
                    continue
                for li in ("x", "y"):
                    sh = self.pad_shapes(g, t, li)
                    if self.legal(obs, sh, g.net):
                        o.append((t, li, sh))
                        break
            if not o:
                raise RouteError(f"gate {g.name}: no room for its gate contact", g.net)
            opts.append(o)
        order = sorted(range(len(self.gates)), key=lambda i: (self.gates[i].x, i))
        memo: dict = {}

        def compat(a, ia, b, ib):
            key = (a, ia, b, ib)
            if key not in memo:
                tiny = Obstacles()
                for lay, bx, n in opts[a][ia][2]:
                    tiny.add(lay, bx, n if lay != "npc" else None)
                memo[key] = self.legal(tiny, opts[b][ib][2], self.gates[b].net)
            return memo[key]
        near = 1500
        chosen: dict = {}
        count = [0]

        def prefs(b):
            g = self.gates[b]
            prev = [a for a in chosen if self.gates[a].net == g.net and abs(self.gates[a].x - g.x) <= near]
            want = {opts[a][chosen[a]][0] for a in prev}
            mid = (g.lo + g.hi) / 2 if g.ext_from == () else (g.lo if g.ext_from[0][1] > 0 else g.hi)
            return sorted(range(len(opts[b])),
                          key=lambda i: (opts[b][i][0] not in want, abs(self.ys[opts[b][i][0]] - mid)))

        def dfs(k):
            count[0] += 1
            if count[0] > budget:
                return False
            if k == len(order):
                return True
            b = order[k]
            for ib in prefs(b):
                if all(compat(a, chosen[a], b, ib) for a in chosen
                       if abs(self.gates[a].x - self.gates[b].x) <= near):
                    chosen[b] = ib
                    if dfs(k + 1):
                        return True
                    del chosen[b]
            return False
        if not dfs(0):
            g = self.gates[order[len(chosen)]] if len(chosen) < len(order) else self.gates[order[-1]]
            raise RouteError(f"gate {g.name}: no gate contact fits beside its neighbours'", g.net)
        return [(b, opts[b][chosen[b]][0], opts[b][chosen[b]][1], opts[b][chosen[b]][2]) for b in order]

    def _draw_pads(self, res: Routed) -> None:
        for gi, t, li, sh in self.pads:
            g = self.gates[gi]
            res.vias.append(Via("pcont", g.x, self.ys[t], g.net, li))
            res.shapes += [s for s in sh[4:]]       # poly from the gate to the pad: a fill

    def _fresh(self) -> Obstacles:
        obs = Obstacles()
        for lay, b, n in self.fixed:
            obs.add(lay, b, n if lay != "npc" else None)
        return obs

    def _terminals(self, net) -> int:
        return sum(1 for lay, _, n in self.fixed if n == net and lay == "licon1") + \
            sum(1 for g in self.gates if g.net == net)

    def _span(self, net):
        xs = [ (b[0] + b[2]) // 2 for _, b, n in self.fixed if n == net]
        xs += [g.x for g in self.gates if g.net == net]
        return (max(xs) - min(xs)) if xs else 0

    # -- clean-up and pins --------------------------------------------------------------------------
    def finish(self, obs: Obstacles, res: Routed) -> None:
        self.bridge(obs, res)
        self.merge_npc(obs, res)
        self.min_area(obs, res)
        need = int(self.r.t.template["pin_access"]["min_warning"])
        escape = self.escape_tracks()
        for p in self.pins:
            pts, comp = self.access_points(obs, res, p)
            if len(pts) < need or not any(self.ys.index(q[1]) in escape for q in pts):
                raise RouteError(f"pin {p}: {len(pts)} access points after clean-up, "
                                 f"{sum(self.ys.index(q[1]) in escape for q in pts)} on an escape track", p)
            res.pin_piece[p] = (comp, pts)

    def all_shapes(self, res: Routed) -> list[Shape]:
        return self.fixed + res.shapes

    def bridge(self, obs, res):
        """Fill same-net gaps below the layer spacing (only where the two shapes face each other)."""
        for _ in range(4):
            added = False
            for lay in ("li1", "met1", "poly"):
                sh = [(b, n) for l2, b, n in self.all_shapes(res) if l2 == lay and n]
                for (a, na), (b, nb) in itertools.combinations(sh, 2):
                    if na != nb:
                        continue
                    g = gap(a, b)
                    if not (0 < g < self.sp[lay]):
                        continue
                    if not _facing(a, b) or _covered(_between(a, b), [q for q, m in sh if m == na]):
                        continue
                    br = _bridge(a, b, self.minw[lay])
                    if br is None:
                        raise RouteError(f"net {na}: {lay} shapes {g} nm apart face each other over "
                                         f"less than the minimum width", na)
                    if not self.legal(obs, [(lay, br, na)], na):
                        raise RouteError(f"net {na}: {lay} gap of {g} nm cannot be filled", na)
                    if (lay, br, na) in res.shapes:
                        continue
                    obs.add(lay, br, na)
                    res.shapes.append((lay, br, na))
                    added = True
            if not added:
                return

    def merge_npc(self, obs, res):
        boxes = [b for l2, b, _ in self.all_shapes(res) if l2 == "npc"]
        changed = True
        while changed:
            changed = False
            for i, j in itertools.combinations(range(len(boxes)), 2):
                if gap(boxes[i], boxes[j]) < self.sp["npc"]:
                    a, b = boxes[i], boxes[j]
                    boxes[i] = (min(a[0], b[0]), min(a[1], b[1]), max(a[2], b[2]), max(a[3], b[3]))
                    boxes.pop(j)
                    changed = True
                    break
        for b in boxes:
            for lb in self.diff_licons:
                if gap(b, lb) < self.r["licon.4"]:
                    raise RouteError("merged npc too close to a diffusion contact (licon.4)")
        res.shapes = [s for s in res.shapes if s[0] != "npc"] + [("npc", b, None) for b in boxes]
        self.fixed = [s for s in self.fixed if s[0] != "npc"]

    def min_area(self, obs, res):
        for lay in ("li1", "met1"):
            need = min_area_nm2(self.r, lay)
            for net, comp in _components(self.all_shapes(res), lay):
                if _union_area(comp) >= need:
                    continue
                b = max(comp, key=lambda q: (q[2] - q[0]) * (q[3] - q[1]))
                grown = None
                for k in range(1, 40):
                    d = k * self.r.grid
                    w, h = b[2] - b[0], b[3] - b[1]
                    cands = [(b[0], b[1] - d, b[2], b[3] + d)] if h >= w else [(b[0] - d, b[1], b[2] + d, b[3])]
                    cands += [(b[0], b[1], b[2], b[3] + 2 * d), (b[0], b[1] - 2 * d, b[2], b[3]),
                              (b[0] - 2 * d, b[1], b[2], b[3]), (b[0], b[1], b[2] + 2 * d, b[3])]
                    for c in cands:
                        if _union_area(comp + [c]) >= need and self.legal(obs, [(lay, c, net)], net):
                            grown = c
                            break
                    if grown:
                        break
                if grown is None:
                    raise RouteError(f"net {net}: {lay} piece below minimum area")
                obs.add(lay, grown, net)
                res.shapes.append((lay, grown, net))

    def pieces(self, obs, res, net) -> list[tuple[list, list]]:
        """(access points, [(layer, box)]) of every piece of `net` (li1 and met1 joined through
        its mcons: a pin view may take both layers), most points first. A point is a site column
        x a track where an mcon fits inside the piece's li1 and its met1 landing keeps m1.2 from
        other nets' met1."""
        out = []
        for comp in _pin_components(self.all_shapes(res), net):
            li = [b for lay, b in comp if lay == LI]
            pts = []
            for k in range(self.W // self.r.site + 1):
                x = k * self.r.site
                for t in range(1, self.r.n_tracks - 1):
                    y = self.ys[t]
                    cut = square(x, y, self.r["ct.1"])
                    if any(_inside(cut, b) for b in li) and self._landing_free(obs, net, x, y):
                        pts.append((x, y))
            if li:
                out.append((pts, comp))
        out.sort(key=lambda pc: -len(pc[0]))
        return out

    def access_points(self, obs, res, net) -> tuple[list, list]:
        """The li1 piece of `net` with the most access points: (points, boxes)."""
        ps = self.pieces(obs, res, net)
        return ps[0] if ps else ([], [])

    def _landing_box(self, obs, net, x, y):
        """The met1 landing of an mcon at (x, y) that keeps m1.2 from other nets, or None."""
        # the pin's own met1 is part of its pin view; every other net's met1 blocks it
        sp = self.sp[M1]
        mine = KEEP + net
        for wide in ("y", "x"):
            land = mcon(self.r, x, y, net, wide)[1][1]
            if all(n in (net, mine) or gap(land, b) >= sp for b, n in obs.near(M1, land, sp)):
                return land
        return None

    def _landing_free(self, obs, net, x, y) -> bool:
        return self._landing_box(obs, net, x, y) is not None

    def escape_tracks(self) -> set[int]:
        """Tracks a pin of a power-clock cell can leave from: between the bars and escape_margin
        tracks clear of each. At 2, a via1 and a met2 stub up to met3 keep m2.2 from both bars;
        at 1 the pin is between the bars and leaves on met1 to such a point (over a DSCRL cell
        every met2 track crosses the bars; below the PCL bar or above the PCH bar a pin escapes
        only sideways on met1, out of the cell). Every track when the cell has no bars."""
        if not self.bars:
            return set(range(self.r.n_tracks))
        lo, hi = sorted(bt for bt, _ in self.bars.values())
        m = self.escape_margin
        return set(range(lo + m, hi - m + 1))

    def pin_access(self, obs, res, net, own: list | None = None):
        """Give pin `net` min_warning access points on one li1 piece, one of them at least on an
        escape track (escape_tracks), growing li1 from its pieces, best piece first; keep other
        nets' met1 off them."""
        need = int(self.r.t.template["pin_access"]["min_warning"])
        bar_tracks = {bt for bt, _ in self.bars.values()}
        escape = self.escape_tracks()
        base = Routed(shapes=[q for p in (own or []) for q in p.shapes])
        for _ in range(4 * need + 4):
            view = Routed(shapes=base.shapes + res.shapes)
            pieces = self.pieces(obs, view, net)
            for pts, comp in pieces:
                clear = [p for p in pts if self.ys.index(p[1]) in escape]
                if len(pts) >= need and clear:
                    keep = clear[:need] + [q for q in pts if q not in clear][:max(0, need - len(clear))]
                    for x, y in keep:
                        land = self._landing_box(obs, net, x, y)
                        obs.add(M1, land, KEEP + net)    # no met1 of any net comes near it
                        res.reserved.append(land)
                    return
            grown = False
            for pts, comp in pieces:
                has_escape = any(self.ys.index(p[1]) in escape for p in pts)
                tracks = None if has_escape else escape
                if self._grow_access(obs, res, net, pts, comp, bar_tracks, view, tracks):
                    grown = True
                    break
            if not grown:
                break
        raise RouteError(f"pin {net} cannot be reached: fewer than {need} access points "
                         f"(one on tracks {min(escape)}-{max(escape)})", net)

    def _grow_access(self, obs, res, net, pts, comp, bar_tracks, view=None, tracks=None) -> bool:
        """One more access point on this piece (on one of `tracks`, when given): an li1 node on a
        free site column, drawn where it touches the piece, else reached by an li1 wire from it."""
        have = set(pts)
        cands = []
        for xi, x in enumerate(self.xs):
            if x % self.r.site:
                continue
            for t in range(1, self.r.n_tracks - 1):
                if t in bar_tracks or (x, self.ys[t]) in have or (tracks is not None and t not in tracks):
                    continue
                nb = self.node_box(LI, xi, t)
                if self._landing_free(obs, net, x, self.ys[t]) and self.legal(obs, [(LI, nb, net)], net):
                    cands.append((xi, t, nb))
        comp = [b for lay, b in comp if lay == LI]
        direct = [c for c in cands if any(touching(c[2], b) for b in comp)]
        if direct:
            # the node other nets want least (history costs), then the first
            xi, t, nb = min(direct, key=lambda c: sum(w for n2, w in self.claims.get((LI, c[0], c[1]), {}).items()
                                                      if n2 != net))
            obs.add(LI, nb, net)
            res.shapes.append((LI, nb, net))
            return True
        tree = {(LI, xi, t) for xi in range(len(self.xs)) for t in range(self.r.n_tracks)
                if any(touching(self.node_box(LI, xi, t), b) for b in comp)}
        targets = {(LI, xi, t): 0 for xi, t, _ in cands if (LI, xi, t) not in tree}
        path = self._search_li(obs, net, tree, targets) if targets else None
        if path is None:
            return False
        for sh, desc in path:
            self._commit(obs, net, sh, desc, res)
        return True

    def _search_li(self, obs, net, tree, targets):
        cache: dict = {}
        dist, prev, heap, cnt = {}, {}, [], itertools.count()
        for n in sorted(tree):
            dist[n] = 0
            heapq.heappush(heap, (0, next(cnt), n))
        while heap:
            d, _, n = heapq.heappop(heap)
            if d > dist.get(n, 1e18):
                continue
            if n in targets:
                steps, cur = [], n
                while cur in prev:
                    p, sh, desc = prev[cur]
                    steps.append((sh, desc))
                    cur = p
                return steps[::-1]
            for m, c, sh, desc in self.edges(obs, net, n, cache):
                if m[0] != LI or desc is None or desc[0] != "wire":
                    continue
                nd = d + c
                if nd < dist.get(m, 1e18):
                    dist[m] = nd
                    prev[m] = (n, sh, desc)
                    heapq.heappush(heap, (nd, next(cnt), m))
        return None


def touching(a: Box, b: Box) -> bool:
    """Overlapping, or abutting along an edge of positive length (connected in Magic)."""
    g = gap(a, b)
    if g < 0:
        return True
    if g > 0:
        return False
    return min(a[2], b[2]) > max(a[0], b[0]) or min(a[3], b[3]) > max(a[1], b[1])


def _inside(a: Box, b: Box) -> bool:
    return b[0] <= a[0] and b[1] <= a[1] and a[2] <= b[2] and a[3] <= b[3]


def _neck(a: Box, b: Box, w: int) -> bool:
    """Two touching boxes of one net join over less than the minimum width w (a neck)."""
    ox = min(a[2], b[2]) - max(a[0], b[0])
    oy = min(a[3], b[3]) - max(a[1], b[1])
    if ox < 0 or oy < 0 or (ox == 0 and oy == 0):
        return False
    if ox == 0:
        return oy < w
    if oy == 0:
        return ox < w
    nx = (a[0] <= b[0] and b[2] <= a[2]) or (b[0] <= a[0] and a[2] <= b[2])
    ny = (a[1] <= b[1] and b[3] <= a[3]) or (b[1] <= a[1] and a[3] <= b[3])
    # offset overlap: the two concave corners of the union are sqrt(ox^2 + oy^2) apart
    return not nx and not ny and ox * ox + oy * oy < w * w


def _linked(a: Box, b: Box, boxes: list[Box]) -> bool:
    """a and b are joined by a chain of touching boxes among `boxes`."""
    seen, todo = {a}, [a]
    while todo:
        cur = todo.pop()
        if touching(cur, b):
            return True
        for q in boxes:
            if q not in seen and touching(cur, q):
                seen.add(q)
                todo.append(q)
    return False


def _facing(a: Box, b: Box) -> bool:
    """The two boxes overlap in x or in y (so a gap between them is a facing-edge gap)."""
    return min(a[2], b[2]) > max(a[0], b[0]) or min(a[3], b[3]) > max(a[1], b[1])


def _between(a: Box, b: Box) -> Box:
    """The gap region between two disjoint boxes (the corner box when they are diagonal)."""
    xs = sorted([a[0], a[2], b[0], b[2]])
    ys = sorted([a[1], a[3], b[1], b[3]])
    x0, x1 = (xs[1], xs[2]) if min(a[2], b[2]) <= max(a[0], b[0]) else (max(a[0], b[0]), min(a[2], b[2]))
    y0, y1 = (ys[1], ys[2]) if min(a[3], b[3]) <= max(a[1], b[1]) else (max(a[1], b[1]), min(a[3], b[3]))
    return (x0, y0, x1, y1)


def _covered(region: Box, boxes: list[Box]) -> bool:
    """True when the union of `boxes` covers `region`."""
    x0, y0, x1, y1 = region
    if x1 <= x0 or y1 <= y0:
        return False
    clip = [(max(b[0], x0), max(b[1], y0), min(b[2], x1), min(b[3], y1)) for b in boxes]
    clip = [c for c in clip if c[2] > c[0] and c[3] > c[1]]
    return bool(clip) and _union_area(clip) == (x1 - x0) * (y1 - y0)


def _bridge(a: Box, b: Box, width: int) -> Box | None:
    """The box filling the gap between two boxes that face each other along x or y, at least
    `width` across (a narrower neck would break the width rule): where they face over less, the
    bridge is widened inside the span of the two boxes."""
    def span(lo, hi, alo, ahi):
        if hi - lo >= width:
            return lo, hi
        c = (lo + hi) // 2
        lo2, hi2 = c - width // 2, c - width // 2 + width
        if lo2 < alo:
            lo2, hi2 = alo, alo + width
        if hi2 > ahi:
            lo2, hi2 = ahi - width, ahi
        return (lo2, hi2) if lo2 >= alo else None
    y0, y1 = max(a[1], b[1]), min(a[3], b[3])
    x0, x1 = max(a[0], b[0]), min(a[2], b[2])
    if y1 > y0:      # side by side in x
        sy = span(y0, y1, min(a[1], b[1]), max(a[3], b[3]))
        return None if sy is None else (min(a[2], b[2]), sy[0], max(a[0], b[0]), sy[1])
    if x1 > x0:      # one above the other
        sx = span(x0, x1, min(a[0], b[0]), max(a[2], b[2]))
        return None if sx is None else (sx[0], min(a[3], b[3]), sx[1], max(a[1], b[1]))
    return None


def _pin_components(shapes: list[Shape], net: str) -> list[list[tuple]]:
    """Pieces of `net` over li1 and met1: boxes joined where they touch on one layer or where an
    mcon of the net lies in both an li1 and a met1 box."""
    items = [(lay, b) for lay, b, n in shapes if n == net and lay in (LI, M1)]
    cuts = [b for lay, b, n in shapes if n == net and lay == "mcon"]
    uf = list(range(len(items)))

    def find(i):
        while uf[i] != i:
            uf[i] = uf[uf[i]]
            i = uf[i]
        return i
    for i, j in itertools.combinations(range(len(items)), 2):
        (la, a), (lb, b) = items[i], items[j]
        if la == lb:
            joined = touching(a, b)
        else:
            joined = any(_inside(c, a) and _inside(c, b) for c in cuts)
        if joined:
            uf[find(i)] = find(j)
    comps: dict = {}
    for i, it in enumerate(items):
        comps.setdefault(find(i), []).append(it)
    return list(comps.values())


def _components(shapes: list[Shape], layer: str):
    """Connected pieces (touching or overlapping boxes) of each net on `layer`."""
    by: dict = {}
    for lay, b, n in shapes:
        if lay == layer and n:
            by.setdefault(n, []).append(b)
    out = []
    for n, boxes in by.items():
        uf = list(range(len(boxes)))

        def find(i):
            while uf[i] != i:
                uf[i] = uf[uf[i]]
                i = uf[i]
            return i
        for i, j in itertools.combinations(range(len(boxes)), 2):
            a, b = boxes[i], boxes[j]
            if touching(a, b):
                uf[find(i)] = find(j)
        comps: dict = {}
        for i, b in enumerate(boxes):
            comps.setdefault(find(i), []).append(b)
        out += [(n, c) for c in comps.values()]
    return out


def _union_area(boxes: list[Box]) -> int:
    xs = sorted({b[0] for b in boxes} | {b[2] for b in boxes})
    area = 0
    for x0, x1 in zip(xs, xs[1:]):
        spans = sorted((b[1], b[3]) for b in boxes if b[0] <= x0 and b[2] >= x1)
        cur, tot = None, 0
        for a, b in spans:
            if cur is None or a > cur[1]:
                if cur:
                    tot += cur[1] - cur[0]
                cur = [a, b]
            else:
                cur[1] = max(cur[1], b)
        if cur:
            tot += cur[1] - cur[0]
        area += tot * (x1 - x0)
    return area
