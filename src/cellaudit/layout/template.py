"""The 12-track frame every cell shares: boundary, areaid.standardc, met1 rails with li1 straps and
mcon stitches, n-well from mid-row up, implants, power-clock met2 bars and the body labels."""
from __future__ import annotations

from .canvas import Canvas


def frame(cv: Canvas, sites: int, implants: str | None = "logic", pclk: bool = False) -> None:
    """Draw the frame of a cell `sites` wide. implants: 'logic' (nsdm below, psdm above the
    n-well edge), 'tap' (the opposite, for taps) or None (no diffusion in the cell)."""
    t = cv.tech
    tpl = t.template
    w = t.snap(sites * t.site_w)
    h = t.row_h
    cv.width = w
    cv.rect("prBoundary", 0, 0, w, h)
    cv.rect("areaid.standardc", 0, 0, w, h)

    rail_half = tpl["rails"]["width"] / 2
    li_half = tpl["rails"]["li1_width"] / 2
    mcon = t.rule("ct.1")
    for net, y in (("VGND", 0.0), ("VPWR", h)):
        cv.rect("met1", 0, y - rail_half, w, y + rail_half, net)
        cv.rect("li1", 0, y - li_half, w, y + li_half, net)
        for k in range(sites):
            cv.square("mcon", (k + 0.5) * t.site_w, y, mcon, net)
        cv.pin(net, "met1", use="POWER" if net == "VPWR" else "GROUND", direction="INOUT")
        cv.label("met1", net, w / 2, y)

    ov = tpl["nwell"]["overhang"]
    edge = tpl["nwell"]["edge"]
    cv.rect("nwell", -ov, edge, w + ov, h + ov, "VPB")
    if implants != "tap":  # a tap's wells are VPWR and VGND themselves: no body pins
        cv.label("nwell", "VPB", w / 2, (edge + h) / 2)
        cv.label("pwell", "VNB", w / 2, edge / 2)
    # Logic implants overhang the rail edges by nsd.2/2, so they overlap the same implant of the
    # flipped row beyond and never meet it only at a corner; taps carry the opposite implants,
    # held nsd.2 off the n-well edge and nsd.2/2 off the rail edges, clear of every overhang.
    gap = t.rule("nsd.2")
    ov = t.snap_up(gap / 2)
    if implants == "logic":
        cv.rect("nsdm", 0, -ov, w, edge)
        cv.rect("psdm", 0, edge, w, h + ov)
    elif implants == "tap":
        cv.rect("psdm", 0, ov, w, edge - gap)
        cv.rect("nsdm", 0, edge + gap, w, h - ov)
    if pclk:
        inset = t.pclk_inset
        half = tpl["pclk"]["width"] / 2
        for net in ("PCH", "PCL"):
            y = tpl["pclk"][net]["y"]
            cv.rect("met2", inset, y - half, w - inset, y + half, net)
            cv.pin(net, "met2", use="CLOCK", direction="INPUT")
            cv.label("met2", net, w / 2, y)
