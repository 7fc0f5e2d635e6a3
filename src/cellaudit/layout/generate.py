"""The one layout generator: every cell (static, DSCRL, physical) from its schematic and cell.yaml.

1. read the schematic's devices (layout/netlist.py), check them against the row plan;
2. take the cell's committed placement (cells/<name>/placement.yaml, layout/placement_file.py),
   or, for the search (`cellaudit place`), pair, chain and order the devices (layout/place.py),
   narrowest placements first;
3. build a laygo2 Design on our laygo2 technology (layout/laygo_tech.py): the frame on the site
   grid, the transistor islands placed left to right, each right of the one before it in its row;
   the P/N gates of one net joined by a poly route;
4. route every net in the cell (layout/route.py) and draw the result with laygo2 route/via on the
   poly/li1/met1 grids; the rule fills the router adds (same-net gap bridges, merged npc, minimum
   area growths) are plain rectangles;
5. export the Design to a Canvas: GDS through gdstk, LEF and the pin views from the same shapes.
The search keeps the first placement that routes; a cell that cannot be placed, routed or reached
(or whose committed placement no longer routes) raises a one-line CellAuditError naming the cell
and the device, net or pin.
"""
from __future__ import annotations

import copy
import time
from dataclasses import dataclass, field
from pathlib import Path

from ..errors import CellAuditError
from ..tech import Tech
from . import netlist, place, prims
from .canvas import Canvas
from .frame import frame as draw_frame, pclk_track
from .laygo_tech import LaygoTech, shapes_of
from .prims import Rules
from .route import PROFILES, Gate, RouteError, Router

RAILS = {"n": "VGND", "p": "VPWR"}
# physical types a flow places after routing (filler_placement): li1 only inside, see Router
FILLERS = ("decap",)
PCLK = ("PCH", "PCL")


@dataclass
class CellInput:
    """What the generator needs of a cell folder (library.CellSpec builds it from cell.yaml)."""
    name: str                       # folder name
    full_name: str                  # <lib>__<cell>
    kind: str                       # static | dscrl | physical
    schematic: Path
    pins: dict                      # signal pin -> {"dir": INPUT/OUTPUT/INOUT, "hint": ..., "use": SIGNAL/CLOCK}
    order: dict = field(default_factory=dict)      # {"nmos": [...], "pmos": [...]}
    physical: dict = field(default_factory=dict)   # {"type": ..., "sites": n}
    # {"beam": n, "keep": n, "tries": n, "spare_sites": n, "escape_margin": 1|2}
    search: dict = field(default_factory=dict)
    # placement.yaml read (layout/placement_file.read), or None: search
    placement: dict | None = None
    placement_file: str = ""


@dataclass
class Result:
    canvas: Canvas
    placement: place.Placement | None
    tried: int                      # index (from 1) of the placement tried last
    seconds: float
    profile: int = 0                # index into route.PROFILES
    sites: int = 0                  # the cell's width in sites
    escape_margin: int = 2
    attempts: int = 0               # placement x router-profile attempts, the last one routed


def generate(tech: Tech, cell: CellInput) -> Result:
    t0 = time.monotonic()
    r = Rules(tech)
    sch = netlist.read(cell.schematic, cell.full_name)
    _check_ports(cell, sch)
    devices = list(sch.devices.values())
    ptype = (cell.physical or {}).get("type")
    if ptype == "diode":
        return Result(_draw_diode(tech, r, cell, sch), None, 0, time.monotonic() - t0)
    if sch.diodes:
        raise CellAuditError(f"{cell.full_name}: diode {next(iter(sch.diodes))} in a cell that is not "
                             "physical.type diode")
    if not devices:
        if cell.kind != "physical" or ptype not in ("tap", "fill"):
            raise CellAuditError(f"{cell.full_name}: schematic has no devices (only tap/fill "
                                 "physical cells may be empty)")
        return Result(_draw_empty(tech, r, cell, sch), None, 0, time.monotonic() - t0)
    place.check_rows(r, devices, cell.full_name)
    for row_key, names in (cell.order or {}).items():
        for n in names or []:
            if n not in sch.devices:
                raise CellAuditError(f"{cell.full_name}: cell.yaml order.{row_key} names device {n}, "
                                     f"not in {cell.schematic.name}")
    if cell.placement is not None:
        return _draw_committed(tech, r, cell, sch, t0)
    units = place.pair(devices)
    search = cell.search or {}
    cands = place.search(r, units, beam=int(search.get("beam", 300)), keep=int(search.get("keep", 40)),
                         hint=cell.order)
    min_sites = int((cell.physical or {}).get("sites", 0))
    # a count, not a clock: the same inputs give the same cell (or the same error) on any machine
    # and under any load, which the build cache relies on
    if "seconds" in search:
        raise CellAuditError(f"{cell.full_name}: cell.yaml search.seconds is gone: give search.tries "
                             "(placement x router-profile attempts)")
    budget = int(search.get("tries", 48))
    errors = []
    # the placements best first; then the best few again with one and two spare sites
    tries = [(p, min_sites) for p in cands]
    spare = int(search.get("spare_sites", 2))
    tries += [(p, max(min_sites, p.sites + extra)) for extra in range(1, spare + 1) for p in cands[:3]]
    # then routing space: one site opened where the diffusions break and most nets cross
    for p in cands[:3]:
        gaps = place.open_gaps(p)
        for k in (1, 2, 3):
            if len(gaps) >= k:
                q = place.positions(r, p.units, p.lefts, {i: r.site for i in gaps[:k]})
                tries.append((q, min_sites))
    # every try by the width it gives, narrowest first (a placement with a spare site or an opened
    # gap ranks with the placements of its final width); the first that routes is the narrowest
    # found within the budget
    tries.sort(key=lambda t: max(t[0].sites, t[1]))
    # the cell.yaml order (a known-good hint) is tried in each margin even past the budget, so a
    # narrower search never loses a cell
    last = [k for k, (p, sites) in enumerate(tries) if p.hinted and sites == min_sites][:1]
    # pins of a power-clock cell: first with a met2 escape between the bars (margin 2), then, for
    # a cell none of whose placements allows that, anywhere between the bars (margin 1)
    margins = (2, 1) if cell.kind == "dscrl" else (2,)
    if "escape_margin" in search:      # cell.yaml: skip the margins known to fail for this cell
        margins = (int(search["escape_margin"]),)
    for margin in margins:
        n_err = len(errors)
        for k, (p, sites) in enumerate(tries):
            for prof in PROFILES:
                if len(errors) - n_err >= budget and k not in last:
                    break
                try:
                    cv = build(tech, r, cell, sch, copy.deepcopy(p), sites, prof, margin)
                    return Result(cv, p, k + 1, time.monotonic() - t0, PROFILES.index(prof),
                                  max(p.sites, sites), margin, len(errors) + 1)
                except RouteError as exc:
                    errors.append(str(exc))
    worst = max(set(errors), key=errors.count) if errors else "no placement"
    raise CellAuditError(f"{cell.full_name}: no placement routes ({len(errors)} tried; most often: {worst})")


def _draw_committed(tech: Tech, r: Rules, cell: CellInput, sch, t0: float) -> Result:
    """One placement and one router profile, as placement.yaml states them."""
    from . import placement_file
    doc, where = cell.placement, cell.placement_file or cell.full_name
    p = placement_file.placement(r, doc, sch.devices, where)
    if doc["sites"] < int((cell.physical or {}).get("sites", 0)):
        raise CellAuditError(f"{where}: sites {doc['sites']} is below cell.yaml physical.sites "
                             f"{cell.physical['sites']}: run `make placements CELLS={cell.name}`")
    try:
        cv = build(tech, r, cell, sch, copy.deepcopy(p), doc["sites"], PROFILES[doc["router_profile"]],
                   doc["escape_margin"])
    except RouteError as exc:
        raise CellAuditError(f"{where}: the committed placement no longer routes ({exc}): run "
                             f"`make placements CELLS={cell.name}`") from None
    return Result(cv, p, 1, time.monotonic() - t0, doc["router_profile"], doc["sites"],
                  doc["escape_margin"], 1)


def _check_ports(cell: CellInput, sch: netlist.Schematic) -> None:
    ports = sch.ports
    want = list(cell.pins)
    if cell.kind == "dscrl":
        want += list(PCLK)
    supplies = ["VPWR", "VGND"] + ([] if (cell.physical or {}).get("type") == "tap" else ["VPB", "VNB"])
    missing = [p for p in want + supplies if p not in ports]
    extra = [p for p in ports if p not in want + supplies]
    if missing or extra:
        raise CellAuditError(f"{cell.full_name}: cell.yaml pins + supplies differ from the schematic "
                             f"ports (missing {missing}, not in cell.yaml {extra})")
    used = {n for d in sch.devices.values() for n in (d.d, d.g, d.s)}
    used |= {d.cathode for d in sch.diodes.values()}
    for p in cell.pins:
        if p not in used:
            raise CellAuditError(f"{cell.full_name}: pin {p} reaches no device terminal")


def _draw_empty(tech: Tech, r: Rules, cell: CellInput, sch) -> Canvas:
    """tap and fill cells: the frame (and a tap's two tap diffusions)."""
    ptype = cell.physical["type"]
    sites = int(cell.physical.get("sites") or 1)
    lt = LaygoTech(tech)
    dsn = lt.design(cell.full_name)
    is_tap = ptype == "tap"
    fr = lt.templates["frame"].generate(name="FRAME", params={
        "sites": sites, "implants": "tap" if is_tap else None, "body_pins": not is_tap})
    dsn.place(fr, lt.grids["site"], [0, 0])
    f = draw_frame(r, sites, "tap" if is_tap else None, False, not is_tap)
    extra = []
    if is_tap:
        sp, half = r["nsd.2"], prims.snap_up(r["nsd.2"] // 2, r.grid)
        x = f.width // 2 // r.grid * r.grid
        for net, (y0, y1) in (("VGND", (half, r.nwell_edge - sp)), ("VPWR", (r.nwell_edge + sp, r.row - half))):
            y = (y0 + y1) // 2 // r.grid * r.grid
            extra += prims.tap(r, x, y, net)
    return _canvas(tech, r, cell, dsn, f, extra, {}, {})


def _draw_diode(tech: Tech, r: Rules, cell: CellInput, sch) -> Canvas:
    """An antenna cell: one n+/p-well diode (the schematic's one diode, a square of its area) on
    the NMOS row, its li1 strap the signal pin, reaching up to the mid-row tracks."""
    if sch.devices or len(sch.diodes) != 1 or len(cell.pins) != 1:
        raise CellAuditError(f"{cell.full_name}: a diode cell holds one diode, one signal pin and no "
                             f"transistor ({len(sch.diodes)} diodes, {len(sch.devices)} transistors)")
    d = next(iter(sch.diodes.values()))
    pin = next(iter(cell.pins))
    if d.cathode != pin:
        raise CellAuditError(f"{cell.full_name}: diode {d.name} cathode {d.cathode} is not the pin {pin}")
    side = prims.nm(d.area ** 0.5)
    if side % r.grid or abs(side * side / 1e6 - d.area) > 1e-6 or abs(4 * side / 1e3 - d.perim) > 1e-6:
        raise CellAuditError(f"{cell.full_name}: diode {d.name}: area {d.area} / perim {d.perim} is not a "
                             f"square on the {r.grid} nm grid")
    sites = int(cell.physical.get("sites") or 1)
    width = sites * r.site
    if side + 2 * r.edge_clear - 2 * r.diff_end > width:
        raise CellAuditError(f"{cell.full_name}: diode {d.name} ({side} nm) does not fit {sites} sites")
    if r.nmos_bottom + side + r["difftap.9"] > r.nwell_edge:
        raise CellAuditError(f"{cell.full_name}: diode {d.name} ({side} nm) reaches within difftap.9 "
                             "of the n-well")
    lt = LaygoTech(tech)
    dsn = lt.design(cell.full_name)
    fr = lt.templates["frame"].generate(name="FRAME", params={"sites": sites, "implants": "logic",
                                                             "body_pins": True})
    dsn.place(fr, lt.grids["site"], [0, 0])
    f = draw_frame(r, sites, "logic", False, True)
    # the pin's top stays li.3 below the VPWR rail strap's li1, on the last track that allows it
    li_h = prims.nm(tech.template["rails"]["li1_width"]) // 2
    top = max(r.track_y(t) for t in range(r.n_tracks)
              if r.track_y(t) + r["li.1"] // 2 + r["li.3"] <= r.row - li_h) + r["li.1"] // 2
    shapes, box = prims.diode(r, width // 2 // r.grid * r.grid, r.nmos_bottom, side, top, pin)
    tracks = [(width // 2 // r.grid * r.grid, r.track_y(t)) for t in range(r.n_tracks)
              if box[1] <= r.track_y(t) - r["li.1"] // 2 and r.track_y(t) + r["li.1"] // 2 <= box[3]]
    return _canvas(tech, r, cell, dsn, f, shapes, {pin: ({("li1", box)}, tracks)}, {})


# -- one placement -----------------------------------------------------------------------------------
def build(tech: Tech, r: Rules, cell: CellInput, sch, p: place.Placement, min_sites: int = 0,
          cost: dict | None = None, escape_margin: int = 2) -> Canvas:
    devices = list(sch.devices.values())
    sites = max(p.sites, min_sites)
    if sites > p.sites:   # a physical cell of a stated width: centre the devices in it
        shift = (sites - p.sites) * r.site // 2 // r.grid * r.grid
        p.gx = [g + shift for g in p.gx]
        p.width, p.sites = sites * r.site, sites
    contacted = place.contacted_nets(devices, sch.ports)
    p.islands = place.islands(r, p, contacted)
    lt = LaygoTech(tech)
    dsn = lt.design(cell.full_name)
    pclk = cell.kind == "dscrl"
    fr = lt.templates["frame"].generate(name="FRAME", params={"sites": sites, "implants": "logic",
                                                             "pclk": pclk, "body_pins": True})
    dsn.place(fr, lt.grids["site"], [0, 0])
    f = draw_frame(r, sites, "logic", pclk, True)
    mfg = lt.grids["mfg"]
    # islands: left to right in each row, each placed right of the one before it
    for row in place.ROWS:
        prev = None
        for k, isl in enumerate(p.islands[row]):
            x0 = isl.cxs[0] - r.diff_end
            rel = prims.IslandSpec(row, [g - x0 for g in isl.gxs], isl.widths, isl.ls,
                                   [None if c is None else c - x0 for c in isl.cxs], isl.nets, isl.gates)
            inst = lt.templates["island"].generate(name=f"M{row.upper()}{k}",
                                                   params={"spec": rel, "rail": RAILS[row]})
            if prev is None:
                mn = [x0 // r.grid, 0]
            else:
                gap_ = x0 - prev_x1
                mn = mfg.mn.bottom_right(prev) + [gap_ // r.grid, 0]
                mn[1] = 0
            dsn.place(inst, mfg, mn)
            prev, prev_x1 = inst, isl.cxs[-1] + r.diff_end
    gates = _gates(r, lt, dsn, p)
    _implants(r, dsn, p, sites, cell.full_name)
    fixed = shapes_of(dsn)
    cols = {g for g in p.gx} | {c for row in place.ROWS for isl in p.islands[row] for c in isl.cxs if c is not None}
    # site columns (pin access points): vertical wires only where no device column is within a
    # contact pitch of them, horizontal wires and vias on all
    dev_cols = set(cols)
    site_cols = {k * r.site for k in range(sites + 1)}
    vcols = dev_cols | {x for x in site_cols if all(abs(x - c) >= 2 * r.cg(r["poly.1a"]) for c in dev_cols)}
    cols |= site_cols
    bars = {}
    if pclk:
        for net in PCLK:
            bars[net] = (pclk_track(r, net), f.pins[net].shapes[0][1])
    rails = {"VGND": 0, "VPWR": r.n_tracks - 1}
    router = Router(r, cell.full_name, sites * r.site, fixed, gates, sorted(cols), bars, rails,
                    list(cell.pins), {k: v.get("hint") for k, v in cell.pins.items()}, vcols, cost,
                    li1_only=(cell.physical or {}).get("type") in FILLERS, escape_margin=escape_margin)
    res = router.run()
    _draw_routes(lt, dsn, res)
    drawn = {(lay, b, n) for lay, b, n in shapes_of(dsn)}
    fills = [s for s in res.shapes if (s[0], s[1], s[2]) not in drawn]
    return _canvas(tech, r, cell, dsn, f, fills, res.pin_piece, {})


def _gates(r: Rules, lt: LaygoTech, dsn, p: place.Placement) -> list[Gate]:
    """Router gate terminals; a P/N pair on one net gets its poly line drawn here."""
    out = []
    p8 = r["poly.8"]
    for u, g in zip(p.units, p.gx):
        n, pm = u.n, u.p
        ntop = nbot = None
        if n is not None:
            ntop = prims.row_span(r, "n", n.w)[1] + p8
        if pm is not None:
            pbot = prims.row_span(r, "p", pm.w)[0] - p8
        if n is not None and pm is not None and n.g == pm.g:
            # one poly line from the NMOS gate to the PMOS gate, on the poly routing grid between
            # the last track inside each gate's endcap
            tn = max(t for t in range(r.n_tracks) if r.track_y(t) <= ntop - r["poly.1a"] // 2)
            tp = min(t for t in range(r.n_tracks) if r.track_y(t) >= pbot + r["poly.1a"] // 2)
            line = dsn.route(grid=lt.grids["poly"], mn=[lt.mn("poly", g, r.track_y(tn)),
                                                        lt.mn("poly", g, r.track_y(tp))])
            line.netname = n.g
            out.append(Gate(n.g, g, max(n.l, pm.l), ntop, pbot, (), u.name))
            continue
        if n is not None:
            out.append(Gate(n.g, g, n.l, ntop, r.row, ((ntop, 1),), n.name))
        if pm is not None:
            out.append(Gate(pm.g, g, pm.l, 0, pbot, ((pbot, -1),), pm.name))
    return out


def _implants(r: Rules, dsn, p: place.Placement, sites: int, name: str) -> None:
    """hvtp / lvtn over a whole row region (full cell width, so neighbours of the same flavour
    merge) when every device of that row has that flavour; held half the layer's spacing off the
    rail edge, so cells of the rows above and below never meet it at a corner only."""
    from laygo2.object.physical import Rect
    w = sites * r.site
    for row in ("n", "p"):
        devs = [u.dev(row) for u in p.units if u.dev(row) is not None]
        vts = {d.vt for d in devs}
        if not devs or vts == {"std"}:
            continue
        if len(vts) > 1:
            raise CellAuditError(f"{name}: {row}mos row mixes threshold flavours {sorted(vts)} "
                                 f"(devices {', '.join(d.name for d in devs)})")
        vt = vts.pop()
        if vt == "hvt" and row == "n":
            raise CellAuditError(f"{name}: no hvt NMOS in sky130 ({devs[0].name})")
        layer = "hvtp" if vt == "hvt" else "lvtn"
        inset = prims.snap_up(r[f"{layer}.2"] // 2, r.grid)
        y0, y1 = (inset, r.nwell_edge) if row == "n" else (r.nwell_edge, r.row - inset)
        enc = r["hvtp.3" if vt == "hvt" else "lvtn.4b"]
        for d in devs:
            a, b = prims.row_span(r, row, d.w)
            if a - enc < y0 or b + enc > y1:
                raise CellAuditError(f"{name}: device {d.name}: {layer} cannot enclose its gate by {enc} nm")
        dsn.append(Rect(xy=[[0, y0], [w, y1]], layer=[layer, "drawing"], netname=None))


def _draw_routes(lt: LaygoTech, dsn, res) -> None:
    for net, segs in res.segments.items():
        for s in segs:
            if s.layer == "poly":
                from laygo2.object.physical import Rect
                continue
            rect = dsn.route(grid=lt.grids[s.layer], mn=[lt.mn(s.layer, *s.a), lt.mn(s.layer, *s.b)])
            rect.netname = net
    for v in res.vias:
        grid = {"pcont": "poly", "mcon": "li1", "via": "met1"}[v.kind]
        dsn.via(grid=lt.grids[grid], mn=lt.mn(grid, v.x, v.y), params={"net": v.net, "wide": v.wide})


def _canvas(tech, r, cell: CellInput, dsn, f, extra, pin_piece, _unused) -> Canvas:
    cv = Canvas(tech, cell.full_name)
    cv.width = f.width / 1000
    for lay, b, n in shapes_of(dsn) + list(extra):
        cv.add_nm(lay, b, n)
    um = lambda b: tuple(v / 1000 for v in b)   # noqa: E731
    for net, pv in f.pins.items():
        cv.pin(net, [(lay, um(b)) for lay, b in pv.shapes], pv.use, pv.direction)
        lay, x, y = pv.label
        cv.label(lay, net, x / 1000, y / 1000)
    for net, spec in cell.pins.items():
        piece = pin_piece.get(net)
        if piece is None:
            raise CellAuditError(f"{cell.full_name}: pin {net} cannot be reached (no li1 piece)")
        comp, pts = piece
        cv.pin(net, [(lay, um(b)) for lay, b in sorted(comp)], spec.get("use", "SIGNAL"), spec["dir"])
        li = [b for lay, b in comp if lay == "li1"]
        x, y = pts[0] if pts else ((li[0][0] + li[0][2]) // 2, (li[0][1] + li[0][3]) // 2)
        cv.label("li1", net, x / 1000, y / 1000)
        m1 = [b for lay, b in comp if lay == "met1"]
        if m1:      # a label on every layer of the pin view
            b = max(m1, key=lambda q: (q[2] - q[0]) * (q[3] - q[1]))
            cv.label("met1", net, (b[0] + b[2]) / 2000, (b[1] + b[3]) / 2000)
    return cv
