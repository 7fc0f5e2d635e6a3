"""DSCRL cells drawn with laygo2: templates and grids from our tech description (laygo_tech.py),
placed and routed with laygo2's Design.place / route / via, exported to our Canvas (gdstk GDS).

The cell description (cells/<name>/layout.yaml, `generator: laygo2_dscrl`) gives the two
transistor stacks (nets, gates, x positions, widths, L, lvt) and the horizontal tracks used for the
gate contacts of the inputs and of the internal nodes na / nb. The routing below is the plan of
cells/dscrl_buf/README_layout.md:

  poly  every gate runs up from its island to its contact track; the two NMOS gates under the PMOS
        pair continue into the PMOS gates (with L 0.35 the PMOS gate is wider above the na track)
  li1   inputs: a pad on the gate plus a horizontal strip across two site columns (track `inputs`);
        nb: one strip on track `nb` through all nb pads; na: one strip on track `na` through all
        na pads, joined to the PMOS na contact; outputs: their contact column up to track `inputs`
  met1  na: NMOS na column up to the na strip; nb: NMOS nb column up to the nb strip and the PMOS nb
        contact; PCH / PCL: mcon + via stacks onto the frame's met2 bars
"""
from __future__ import annotations

from ..errors import CellAuditError
from .canvas import Canvas
from .laygo_tech import LaygoTech, export, m_of


def _route(dsn, grid, pts, net, via_tag=None):
    mn = [[m_of(grid, x), n] for x, n in pts]
    r = dsn.route(grid=grid, mn=mn, via_tag=via_tag)
    for obj in (r if isinstance(r, list) else [r]):
        if hasattr(obj, "netname") and obj.__class__.__name__ == "Rect":
            obj.netname = net
    return r


def _via(dsn, grid, x, n, net):
    return dsn.via(grid=grid, mn=[m_of(grid, x), n], params={"net": net})


def generate(cv: Canvas, spec: dict) -> Canvas:
    t = cv.tech
    lt = LaygoTech(t)  # raises CellAuditError when laygo2 is not importable
    import laygo2.object.database as ldb
    sites = int(spec["sites"])
    w = t.snap(sites * t.site_w)
    nm, pm = spec["nmos"], spec["pmos"]
    tr = spec["tracks"]
    T_in, T_nb, T_na = tr["inputs"], tr["nb"], tr["na"]
    T_mn, T_mp, T_pch, T_pcl = tr["mcon_n"], tr["mcon_p"], tr["pch_via"], tr["pcl_via"]

    dsn = ldb.Design(name=cv.name, libname=t.template["library"])
    # frame on the site grid, the two stacks on the manufacturing grid (x already absolute)
    dsn.place(lt.frame_template(sites, bool(spec.get("pclk", True))).generate(name="FRAME"),
              lt.grids["site"], [0, 0])
    for key, row, lvt in (("nmos", "n", False), ("pmos", "p", bool(pm.get("lvt", False)))):
        s = spec[key]
        params = {"row": row, "cxs": s["cxs"], "gxs": s["gxs"], "widths": s["widths"],
                  "nets": s["nets"], "gates": s["gates"], "l": float(s["l"]), "lvt": lvt}
        dsn.place(lt.templates["mos_stack"].generate(name=f"M{row.upper()}", params=params),
                  lt.grids["mfg"], [0, 0])

    if pm.get("lvt"):  # lvt FETs keep lvtn.3a / lvtn.3b from the (non-lvt) NMOS FETs
        rows = t.template["rows"]
        gap = (rows["pmos_top"] - max(pm["widths"])) - (rows["nmos_bottom"] + max(nm["widths"]))
        if gap < max(t.rule("lvtn.3a"), t.rule("lvtn.3b")) - 1e-9:
            raise CellAuditError(f"{cv.name}: lvt PMOS {gap:.3f} from the NMOS (lvtn.3a/3b)")

    def col(stack, net):
        xs = [x for x, n in zip(stack["cxs"], stack["nets"]) if n == net]
        if len(xs) != 1:
            raise CellAuditError(f"{cv.name}: expected one {net} contact column, found {len(xs)}")
        return xs[0]

    def gates(stack, net):
        return [x for x, n in zip(stack["gxs"], stack["gates"]) if n == net]

    site_cols = [k * t.site_w for k in range(sites + 1)]
    l_n, l_p = float(nm["l"]), float(pm["l"])
    pg_shared = set(nm["gxs"]) & set(pm["gxs"])
    poly = lt.routing_grid("poly", nm["gxs"] + pm["gxs"], l_n, w, via="pcont",
                           vwidths_um={round(x, 3): l_p for x in pm["gxs"] if x not in nm["gxs"]})
    allx = nm["cxs"] + pm["cxs"] + nm["gxs"] + pm["gxs"] + site_cols
    li1 = lt.routing_grid("li1", allx, t.rule("li.1"), w, via="mcon",
                          ext_um=t.rule("li.1") / 2, ext0_um=t.rule("li.1") / 2)
    # the PCH column carries an mcon over a via: its wire is as wide as the mcon landing, so the
    # two landings and the wire make one rectangle (no met1.2 notch between them)
    pch_w = t.rule("ct.1") + 2 * t.rule("m1.5")
    met1 = lt.routing_grid("met1", allx, t.rule("m1.1"), w, via="via",
                           vwidths_um={round(col(pm, "PCH"), 3): pch_w})

    # -- poly: gates up to their contact tracks, pads (poly grid via = gate contact) ---------
    track_of = {"A": T_in, "A_N": T_in, "nb": T_nb, "na": T_na}
    for g, net in zip(nm["gxs"], nm["gates"]):
        if net not in track_of:
            raise CellAuditError(f"{cv.name}: no contact track for gate net {net}")
        top = T_mp if g in pg_shared else (T_na + 1 if net in ("na", "nb") and
                                          any(abs(g - pgx) < 0.2 for pgx in pm["gxs"]) else track_of[net])
        _route(dsn, poly, [(g, 1), (g, top)], net)
        _via(dsn, poly, g, track_of[net], net)
    for g, net in zip(pm["gxs"], pm["gates"]):
        if g not in pg_shared:  # the wider PMOS gate, from the na track up into the island
            _route(dsn, poly, [(g, T_na), (g, T_mp)], net)

    # -- li1 -----------------------------------------------------------------------------------
    for net in ("A_N", "A"):
        (g,) = gates(nm, net)
        k = int(g // t.site_w)
        _route(dsn, li1, [(site_cols[k], T_in), (site_cols[k + 1], T_in)], net)
    na_n, nb_n = col(nm, "na"), col(nm, "nb")
    na_p, nb_p, pch = col(pm, "na"), col(pm, "nb"), col(pm, "PCH")
    pcl = col(nm, "PCL")
    na_g, nb_g = gates(nm, "na") + gates(pm, "na"), gates(nm, "nb") + gates(pm, "nb")
    _route(dsn, li1, [(min([na_n, na_p] + na_g), T_na), (max(na_g), T_na)], "na")
    _route(dsn, li1, [(na_p, T_na), (na_p, T_mp)], "na")
    _route(dsn, li1, [(min(nb_g + [nb_n]), T_nb), (max(nb_g + [nb_n]), T_nb)], "nb")
    for x, net in ((na_n, "na"), (nb_n, "nb")):
        _route(dsn, li1, [(x, T_mn), (x, T_mn)], net)           # stub over the mcon
        _via(dsn, li1, x, T_mn, net)
    if nb_p == nb_n:
        _route(dsn, li1, [(nb_p, T_mp), (nb_p, T_mp)], "nb")
    else:
        _route(dsn, li1, [(nb_n, T_mp), (nb_p, T_mp)], "nb")
    _via(dsn, li1, nb_n, T_mp, "nb")
    _via(dsn, li1, na_n, T_na, "na")
    _via(dsn, li1, nb_n, T_nb, "nb")
    _route(dsn, li1, [(pch, T_mp), (pch, T_mp)], "PCH")
    _via(dsn, li1, pch, T_mp, "PCH")
    _via(dsn, li1, pcl, T_pcl, "PCL")
    for net in ("X_N", "X"):
        x = col(nm, net)
        _route(dsn, li1, [(x, 1), (x, T_in)], net)

    # -- met1 and the met1-met2 vias onto the power-clock bars -----------------------------------
    _route(dsn, met1, [(na_n, T_mn), (na_n, T_na)], "na")
    _route(dsn, met1, [(nb_n, T_mn), (nb_n, T_mp)], "nb")
    _route(dsn, met1, [(pch, T_pch), (pch, T_mp)], "PCH")
    _via(dsn, met1, pch, T_pch, "PCH")
    _via(dsn, met1, pcl, T_pcl, "PCL")

    # -- export ---------------------------------------------------------------------------------
    fr = lt.frame_canvas(cv.name, sites, bool(spec.get("pclk", True)))
    cv.width = fr.width
    export(dsn, cv)
    cv.pins.update(fr.pins)
    cv.labels.extend(fr.labels)
    labels = {"A_N": None, "A": None}
    for net in ("A_N", "A"):
        (g,) = gates(nm, net)
        labels[net] = (g, lt.track_y(T_in))
    for net in ("X_N", "X"):
        labels[net] = (col(nm, net), lt.track_y(T_in))
    for net, direction in (spec.get("pins") or {}).items():
        if not cv.net_shapes(net, "li1"):
            raise CellAuditError(f"{cv.name}: pin '{net}' has no li1 shape")
        cv.pin(net, "li1", direction=direction)
        cv.label("li1", net, *labels[net])
    return cv
