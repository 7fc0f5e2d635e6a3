"""pin_access: the access points of every signal pin, generated and validated the way OpenROAD's
detailed router (FlexPA) does it for a standard-cell pin, on the cell alone:

- candidates per maximal rectangle of the pin on li1/met1: along the pin layer's own direction its
  tracks (on-grid), the half-way points between them (half-grid), the rectangle's centre (when
  fewer than three tracks cross it) and the two positions where a via's bottom box touches the
  rectangle's ends (enclosed boundary); across it the same for the tracks of the layer two above
  (li1 -> met1 rows, met1 -> met2 columns). Every combination inside the rectangle is a candidate.
- a candidate is an access point when one of the first two single-cut vias of the tech LEF up
  from the pin layer (hd: L1M1_PR, L1M1_PR_R) fits: its bottom and top boxes inside the cell, its
  bottom box inside the pin when a coordinate is an enclosed-boundary one (via in pin), its bottom
  box clear of the cell's other-net shapes and OBS on the pin layer where it leaves the pin, and
  its top box plus a 3-width stub of the upper layer in one of the four directions clear of the
  other-net shapes and OBS there (spacing from tech/sky130/rules.yaml). A met1 pin may also be
  reached in met1 itself by such a stub leaving the pin. li1 is no routing layer of the router
  (met1-met5), so a li1 pin is reached by its via only.

Points are counted as FlexPA counts them for "enough" (two within half the pin layer's width of
each other count once). An error when a pin has fewer than pin_access.min_error points, a warning
under min_warning (tech/sky130/template.yaml). The count of each pin is in `metrics`. `make audit-hd` compares the
points with OpenROAD's own `pin_access` on every pin (pa_openroad.py).

pin_access.under_met2: a li1 pin all of whose access points lie under another net's met2 (a
DSCRL power-clock bar): no via1 can stack on any of them, so a router must leave the pin in met1
between the cell's own met1 columns. OpenROAD's detailed router never finished on dscrl_maj3_1
with X and X_N drawn under its PCH bar."""
from __future__ import annotations

import numpy as np
import klayout.db as kdb

from .common import Ctx
from .report import Report

NAME = "pin_access"
PIN_LAYERS = {"li1": ("mcon", "met1"), "met1": ("via", "met2")}      # pin layer -> (cut, upper layer)
SPACING = {"li1": "li.3", "met1": "m1.2", "met2": "m2.2"}
STACK = {"li1": ("via.1a", "via.4a", "met2")}      # the via that stacks on a li1 pin's landing pad
STUB_WIDTHS = 3                                    # FlexPA: a planar stub of 3 wire widths
ON_GRID, HALF_GRID, CENTER, ENC_OPT = range(4)


def _vias(lib, lower: str, cut: str, upper: str) -> list:
    """The first two default single-cut vias lower -> upper with distinct pads (LEF order):
    [(bottom box, top box)] in nm around the via origin."""
    out = []
    for v in lib.vias:
        layers = {b["layer"]: b["rect"] for b in v["boxes"] if b["layer"]}
        cuts = [b for b in v["boxes"] if b["layer"] == cut]
        if not v["default"] or len(cuts) != 1 or lower not in layers or upper not in layers:
            continue
        pair = (tuple(layers[lower]), tuple(layers[upper]))
        if pair not in out:
            out.append(pair)
        if len(out) == 2:
            break
    return out


def _tracks(offset: int, pitch: int, lo: int, hi: int) -> tuple[list, list]:
    """Track coordinates in [lo, hi] and the half-way points between tracks in [lo, hi]."""
    if pitch <= 0:
        return [], []
    k = -((offset - lo) // pitch) - 1
    on, half = [], []
    while True:
        v = offset + k * pitch
        if v > hi:
            break
        if v >= lo:
            on.append(v)
        h = v + pitch // 2
        if lo <= h <= hi:
            half.append(h)
        k += 1
    return on, half


def _max_rects(rects: list) -> list:
    """All maximal rectangles of a rectilinear pin (the union of its LEF rectangles), as FlexPA
    takes them (boost::polygon get_max_rectangles), found on the occupancy grid of its edges
    (each column of the grid a bit mask over its rows)."""
    if len(rects) == 1:
        return list(rects)
    xs = sorted({v for r in rects for v in (r.left, r.right)})
    ys = sorted({v for r in rects for v in (r.bottom, r.top)})
    xi = {v: i for i, v in enumerate(xs)}
    yi = {v: i for i, v in enumerate(ys)}
    nx, ny = len(xs) - 1, len(ys) - 1
    col = [0] * nx
    for r in rects:
        bits = ((1 << (yi[r.top] - yi[r.bottom])) - 1) << yi[r.bottom]
        for i in range(xi[r.left], xi[r.right]):
            col[i] |= bits
    out = []
    for i in range(nx):
        acc = -1
        for j in range(i + 1, nx + 1):
            acc &= col[j - 1]
            if not acc:
                break
            a = 0
            while a < ny:
                if not (acc >> a) & 1:
                    a += 1
                    continue
                b = a
                while b < ny and (acc >> b) & 1:
                    b += 1
                run = ((1 << (b - a)) - 1) << a
                if (i == 0 or col[i - 1] & run != run) and (j == nx or col[j] & run != run):
                    out.append(kdb.Box(xs[i], ys[a], xs[j], ys[b]))
                a = b
    return out


def _arr(boxes) -> np.ndarray:
    return np.array([(b.left, b.bottom, b.right, b.top) for b in boxes], dtype=np.int64).reshape(-1, 4)


def _clear(a: np.ndarray, pid: np.ndarray, boxes: np.ndarray, owner: np.ndarray, s: int) -> np.ndarray:
    """Per box of a [P,4], of pin pid[P]: no box of `boxes` [K,4] of another owner (owner[K]: pin
    index, -1 for OBS) overlaps it or comes closer than s."""
    if not boxes.size:
        return np.ones(len(a), dtype=bool)
    dx = np.maximum(0, np.maximum(boxes[None, :, 0] - a[:, None, 2], a[:, None, 0] - boxes[None, :, 2]))
    dy = np.maximum(0, np.maximum(boxes[None, :, 1] - a[:, None, 3], a[:, None, 1] - boxes[None, :, 3]))
    return ((dx * dx + dy * dy >= s * s) | (owner[None, :] == pid[:, None])).all(axis=1)


def _within(a: np.ndarray, pid: np.ndarray, rects: np.ndarray, owner: np.ndarray) -> np.ndarray:
    """Per box of a [P,4]: inside one of the rectangles rects [M,4] of its own pin (owner[M])."""
    if not rects.size:
        return np.zeros(len(a), dtype=bool)
    return ((a[:, None, 0] >= rects[None, :, 0]) & (a[:, None, 1] >= rects[None, :, 1])
            & (a[:, None, 2] <= rects[None, :, 2]) & (a[:, None, 3] <= rects[None, :, 3])
            & (owner[None, :] == pid[:, None])).any(axis=1)


def _stubs(pts: np.ndarray, w: int) -> np.ndarray:
    """Stubs of one wire width w and length STUB_WIDTHS*w (+ w/2 end extension) in the four
    directions (E, W, N, S) from each point: [4, P, 4]."""
    length, h = STUB_WIDTHS * w + w // 2, w // 2
    off = np.array([[0, -h, length, h], [-length, -h, 0, h], [-h, 0, h, length], [-h, -length, h, 0]])
    return pts[None, :, [0, 1, 0, 1]] + off[:, None, :]


class Model:
    """What the access-point model needs of the library and the rule table (built once)."""

    def __init__(self, ctx: Ctx):
        lib, prof = ctx.lib, ctx.prof
        th, tv = prof["tracks"]["horizontal"], prof["tracks"]["vertical"]
        self.tracks = {"H": (ctx.nm(th["offset"]), ctx.nm(th["pitch"])), "V": (ctx.nm(tv["offset"]), ctx.nm(tv["pitch"]))}
        self.dir = {n: ("H" if (lib.layers.get(n) or {}).get("direction") == "HORIZONTAL" else "V")
                    for n in ("li1", "met1", "met2")}
        self.width = {n: (lib.layers.get(n) or {}).get("width") or 0 for n in ("li1", "met1", "met2")}
        self.space = {n: ctx.rule_nm(r) for n, r in SPACING.items()}
        self.vias = {lay: _vias(lib, lay, cut, up) for lay, (cut, up) in PIN_LAYERS.items()}
        self.grid = ctx.grid_nm

    def cell_points(self, c, pins: list) -> dict:
        """Access points {pin name: set of (x, y)} of the given pins of cell c (cell coordinates,
        nm). The candidates of all the pins of a layer are validated together, each against the
        cell's shapes that are not its own pin's."""
        found = {p.name: set() for p in pins}
        index = {name: i for i, name in enumerate(c.pins)}
        cell_box = (0, 0, c.width, c.height)
        for lay, (cut, up) in PIN_LAYERS.items():
            if not self.vias[lay]:
                continue
            pts, encl, pid, mrs, mr_owner = [], [], [], [], []
            for p in pins:
                rects = [b for l2, b in p.shapes if l2 == lay]
                if not rects:
                    continue
                maxr = _max_rects(rects)
                cand, enc = self._candidates(lay, up, maxr)
                if not cand:
                    continue
                i = index[p.name]
                pts += cand
                encl += enc
                pid += [i] * len(cand)
                mrs += maxr
                mr_owner += [i] * len(maxr)
            if not pts:
                continue
            pts = np.array(pts, dtype=np.int64)
            encl = np.array(encl, dtype=bool)
            pid = np.array(pid, dtype=np.int64)
            mr, mr_owner = _arr(mrs), np.array(mr_owner, dtype=np.int64)
            shapes, owner = self._shapes(c, lay, index)
            shapes_up, owner_up = self._shapes(c, up, index)
            n = len(pts)
            ok = np.zeros(n, dtype=bool)
            for bot, top in self.vias[lay]:
                b = pts[:, [0, 1, 0, 1]] + np.array(bot)
                t = pts[:, [0, 1, 0, 1]] + np.array(top)
                fit = ~ok & _inside_box(b, cell_box) & _inside_box(t, cell_box)
                in_pin = _within(b, pid, mr, mr_owner)
                fit &= ~encl | in_pin
                k = np.flatnonzero(fit & ~in_pin)      # the pad leaves the pin: clear of the rest
                fit[k] = _clear(b[k], pid[k], shapes, owner, self.space[lay])
                # the landing pad, and a stub from it in one of four directions, clear of the rest
                k = np.flatnonzero(fit)
                k = k[_clear(t[k], pid[k], shapes_up, owner_up, self.space[up])]
                if k.size:
                    stubs = _stubs(pts[k], self.width[up]).reshape(-1, 4)
                    clear = _clear(stubs, np.tile(pid[k], 4), shapes_up, owner_up, self.space[up])
                    ok[k[clear.reshape(4, -1).any(axis=0)]] = True
            if lay == "met1":       # planar access in met1 itself: a stub leaving the pin
                k = np.flatnonzero(~ok)
                stubs = _stubs(pts[k], self.width[lay])
                clear = _clear(stubs.reshape(-1, 4), np.tile(pid[k], 4), shapes, owner,
                               self.space[lay]).reshape(4, -1)
                for j, stub in enumerate(stubs):
                    ok[k] |= clear[j] & ~_within(_tips(stub, pts[k]), pid[k], mr, mr_owner)
            names = list(c.pins)
            for (x, y), i in zip(pts[ok].tolist(), pid[ok].tolist()):
                found[names[i]].add((x, y))
        return found

    def _shapes(self, c, layer: str, index: dict):
        """The cell's shapes on `layer`: pins' and OBS [K, 4], and their owners (pin index, -1 for
        OBS)."""
        boxes = [b for q in c.pins.values() for l2, b in q.shapes if l2 == layer]
        owner = [index[q.name] for q in c.pins.values() for l2, _ in q.shapes if l2 == layer]
        obs = [b for l2, b in c.obs if l2 == layer]
        return _arr(boxes + obs), np.array(owner + [-1] * len(obs), dtype=np.int64)

    def _candidates(self, lay: str, up: str, maxr: list) -> tuple[list, list]:
        """Candidates of a pin's maximal rectangles on `lay`: points (x, y) and whether each is an
        enclosed-boundary one."""
        pts, encl, seen = [], [], set()
        vias = self.vias[lay]
        for r in maxr:
            if min(r.width(), r.height()) < self.width[lay]:
                continue
            lower_axis = 0 if self.dir[lay] == "V" else 1        # a vertical layer's tracks are x positions
            coords = []
            for axis, layer in ((lower_axis, lay), (1 - lower_axis, up)):
                lo, hi = (r.left, r.right) if axis == 0 else (r.bottom, r.top)
                off, pitch = self.tracks[self.dir[layer]]
                on, half = _tracks(off, pitch, lo, hi)
                cs = {v: ON_GRID for v in on}
                for v in half:
                    cs.setdefault(v, HALF_GRID)
                if len(on) < 3:          # FlexPA: the centre, down to the manufacturing grid
                    cs.setdefault((lo + hi) // 2 // self.grid * self.grid, CENTER)
                for bot, _ in vias:
                    lo_b, hi_b = (bot[0], bot[2]) if axis == 0 else (bot[1], bot[3])
                    if hi_b - lo_b <= hi - lo:
                        for v in (lo - lo_b, hi - hi_b):
                            cs[v] = min(cs.get(v, ENC_OPT), ENC_OPT)
                coords.append(cs)
            xs, ys = (coords[0], coords[1]) if lower_axis == 0 else (coords[1], coords[0])
            # inside the rectangle, with the enclosed-boundary flag of the coordinate across the
            # pin layer's tracks
            xs = [(x, lower_axis == 1 and t == ENC_OPT) for x, t in xs.items() if r.left <= x <= r.right]
            ys = [(y, lower_axis == 0 and t == ENC_OPT) for y, t in ys.items() if r.bottom <= y <= r.top]
            if len(maxr) == 1:      # one rectangle: no point twice
                pts += [(x, y) for x, _ in xs for y, _ in ys]
                encl += [ex or ey for _, ex in xs for _, ey in ys]
                continue
            for x, ex in xs:
                for y, ey in ys:
                    if (x, y) not in seen:
                        seen.add((x, y))
                        pts.append((x, y))
                        encl.append(ex or ey)
        return pts, encl


def _tips(stub: np.ndarray, pts: np.ndarray) -> np.ndarray:
    """The far end of each stub as a 1 nm box (a planar stub must leave the pin)."""
    x0, y0, x1, y1 = stub.T
    px, py = pts[:, 0], pts[:, 1]
    ex = np.where(x1 > px, x1 - 1, np.where(x0 < px, x0 + 1, px))
    ey = np.where(y1 > py, y1 - 1, np.where(y0 < py, y0 + 1, py))
    ex = np.where((x1 - x0) > (y1 - y0), ex, px)
    ey = np.where((x1 - x0) > (y1 - y0), py, ey)
    return np.stack([ex, ey, ex, ey], 1)


def _inside_box(a: np.ndarray, box) -> np.ndarray:
    return (a[:, 0] >= box[0]) & (a[:, 1] >= box[1]) & (a[:, 2] <= box[2]) & (a[:, 3] <= box[3])


def run(ctx: Ctx) -> Report:
    lib, tpl = ctx.lib, ctx.tech.template
    min_err = int(tpl["pin_access"]["min_error"])
    min_warn = int(tpl["pin_access"]["min_warning"])
    model = Model(ctx)
    rules = {"min_error": min_err, "min_warning": min_warn, "tracks": ctx.prof["tracks"],
             "spacing": {lay: ctx.tech.rule(r) for lay, r in SPACING.items()},
             "vias": {lay: [[list(b), list(t)] for b, t in v] for lay, v in model.vias.items()},
             "stub_widths": STUB_WIDTHS}
    rep = Report(NAME, ctx.inputs, rules, lib.cells)
    vh = ctx.rule_nm(STACK["li1"][0]) // 2 + ctx.rule_nm(STACK["li1"][1])
    for name, c in lib.cells.items():
        metrics = {}
        found = model.cell_points(c, _evaluated(c))
        for p in c.pins.values():
            if p.is_power or p.use == "ANALOG":
                continue
            layers = [lay for lay in PIN_LAYERS if any(l2 == lay for l2, _ in p.shapes)]
            if not layers:
                metrics[p.name] = None  # on met2 or above: not evaluated
                continue
            points = found[p.name]
            n = sparse_count(points, model.width[layers[0]] // 2)
            metrics[p.name] = n
            if n and "li1" in layers:
                top = STACK["li1"][2]
                foreign = [(q.name, b) for q in c.pins.values() if q.name != p.name
                           for l2, b in q.shapes if l2 == top]
                foreign += [("OBS", b) for l2, b in c.obs if l2 == top]
                covered = set()
                for x, y in sorted(points):
                    land = kdb.Box(x - vh, y - vh, x + vh, y + vh)
                    hit = [q for q, b in foreign if land.overlaps(b)]
                    if hit:
                        covered.add(hit[0])
                    else:
                        break
                else:
                    rep.add(name, "pin_access.under_met2", "error",
                            f"pin {p.name}: all {n} access points lie under {top} of "
                            f"{'/'.join(sorted(covered))}: no via to {top} stacks on any of them",
                            "li1", p.region("li1").bbox())
            where = p.region(layers[0]).bbox()
            if n < min_err:
                rep.add(name, "pin_access.min", "error",
                        f"pin {p.name}: {n} access points (minimum {min_err})", layers[0], where)
            elif n < min_warn:
                rep.add(name, "pin_access.min", "warning",
                        f"pin {p.name}: {n} access point(s) (fewer than {min_warn})", layers[0], where)
        rep.cells[name]["metrics"] = metrics
    return rep


def sparse_count(points, collide: int) -> int:
    """Access points counted as FlexPA counts them (EnoughSparsePoints): a point with a later one
    (in sorted order) within `collide` (half the pin layer's width) in x and y is not counted."""
    if len(points) < 2:
        return len(points)
    p = np.array(sorted(points), dtype=np.int64)
    i = np.arange(len(p))
    near = ((np.abs(p[:, None, 0] - p[None, :, 0]) <= collide) & (np.abs(p[:, None, 1] - p[None, :, 1]) <= collide)
            & (i[:, None] < i[None, :]))
    return int(len(p) - near.any(axis=1).sum())


def all_points(ctx: Ctx) -> dict:
    """{cell: {pin: set of (x, y) in nm}} for every evaluated pin (the cross-check's input)."""
    model = Model(ctx)
    return {name: model.cell_points(c, _evaluated(c)) for name, c in ctx.lib.cells.items()}


def _evaluated(c) -> list:
    """The pins of cell c whose access points are evaluated: signal pins on li1 or met1."""
    return [p for p in c.pins.values()
            if not p.is_power and p.use != "ANALOG" and any(l2 in PIN_LAYERS for l2, _ in p.shapes)]

