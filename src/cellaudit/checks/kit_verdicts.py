"""Verdicts of the spot-checks of each class of finding on the kit libraries (kit_report.py):
(check, rule[, severity]) -> (real | convention, what a look at the example's geometry or text
showed). Each was checked on the example cell the report names, in the kit's GDS (KLayout) or in
the text of the LEF/Liberty/Verilog. A class without an entry is reported **unchecked**."""

_COMMON = {
    ("grid", "rails.position"): (
        "convention", "double-height cells whose rails follow the two-row plan (no rail on the 5.44 um top edge: "
        "the VPWR met1 rail runs through the middle, y 2.48..2.96), and probec_p_8, which brings VPWR/VGND out on "
        "met3-met5 only"),
    ("wells", "nwell.edge", "warning"): (
        "convention", "the n-well has a notch (sequential cells raise its bottom locally; hdll diode_6/8 cut it "
        "around the diode) but a full-width strip of at least nwell.1 remains over the whole n-well, up to "
        "2.91 um where the well goes on above the row: the row's well stays one"),
    ("lef_vs_gds", "pin.label"): (
        "convention", "a pin with shapes on two layers (clkinv_16 A: li1 under a met1 strap) is labelled on one "
        "of them only, and the tap cells' VPWR/VGND pins include well shapes that carry no label; the net is "
        "named, the second shape is not"),
    ("views", "views.cell"): (
        "convention", "the fill and tap cells (fill_1 .. fill_8, tap_*, tapvgnd*, tapvpwrvgnd_1) have no timing "
        "and are absent from the Liberty by the kit's choice"),
    ("liberty", "liberty.grid"): (
        "convention", "the slow corner is characterised on its own grid (input transition to 5 ns, against "
        "1.5 ns in tt/ff), so no arc has the same index grid in every corner; the ordering check interpolates "
        "between them"),
    ("liberty", "liberty.negative", "warning"): (
        "convention", "negative cell delays at the slowest input transition and the lightest load (the output "
        "crosses 50 % before a 1.5 ns input does); Liberty allows them and STA takes them"),
    ("liberty", "liberty.corner_order", "warning"): (
        "convention", "the faster corner is slower only where the delay is below half the input transition, at "
        "the slowest inputs: the switching thresholds, not the drive, set the delay there"),
}

VERDICTS: dict = {
    "hd": {
        **_COMMON,
        ("pin_access", "pin_access.min", "warning"): (
            "convention", "a small li1 pad (a211o_1 A2: 0.28 x 0.33 um). OpenROAD's own pin_access finds 16 points "
            "on it (x 1.11..1.22, y 1.08..1.24), all within half a li1 width of each other: one place to land a "
            "via, which the router uses; by design of the kit's dense cells, no defect"),
        ("grid", "site.height"): (
            "real", "the LEF says SITE unithd (2.72 um) but SIZE is 5.44 um high: two rows on a one-row site (their "
            "_1/_2 siblings of the same family use the double-height site unithddbl)"),
        ("gds_pins", "gds_pins.shape"): (
            "convention", "the kit marks a pin with a 0.17 um pin box at its label, which can sit on another shape "
            "of the net than the LEF pin's (dlclkp_1 CLK: LEF met1 strap at y 1.08..1.31, pin box on the li1 at "
            "y 1.45..1.62); probec_p_8's met3-met5 pins have no pin boxes at all"),
        ("liberty", "liberty.monotonic"): (
            "real", "a transition table that falls with load, at the largest input transition and the two "
            "lightest loads (a21boi_4 B1_N->Y fall_transition in ss: by 0.05 ps; the largest drop, fahcon_1, "
            "28 ps): characterisation noise, harmless for STA but not physical"),
        ("wells", "nwell.continuity"): (
            "convention", "the double-height isowell level shifters (lpflow_lsbuf_*isowell*_4) have isolated wells "
            "by design and no row-spanning n-well at the unithd height; they need their own well plan"),
        ("lef_vs_gds", "label.no_pin"): (
            "real", "nor4bb_4 carries a stray text 'k' on diff (65/20) at (0.19, 0.305), its own shape"),
        ("views", "views.area"): (
            "real", "dfsbp_2: Liberty area 30.0152 um2 in all three corners, the LEF SIZE 11.04 x 2.72 = "
            "30.0288 um2 (the Liberty's width would be 11.035 um, off the 0.46 um site grid)"),
        ("views", "views.pins"): (
            "real", "the tap cells' Verilog declares VNB (tapvpwrvgnd_1: VNB and VPB) while their LEF has only "
            "VPWR/VGND, whose shapes include the wells"),
    },
    "hdll": {
        **_COMMON,
        ("pin_access", "pin_access.min", "warning"): (
            "convention", "a small li1 pad (a211o_1 C1: 0.28 x 0.33 um). OpenROAD's own pin_access finds 16 "
            "points on it (x 3.39..3.50, y 1.08..1.24), all within half a li1 width of each other: one place to "
            "land a via, which the router uses; no defect"),
        ("grid", "site.height"): (
            "real", "the LEF says SITE unithd (2.72 um) but SIZE is 5.44 um high (muxb16to1_*, muxb8to1_4): "
            "two rows on a one-row site; the hdll LEF defines no double-height site"),
        ("liberty", "liberty.monotonic"): (
            "real", "a transition table that falls with load at the largest input transition and the lightest "
            "load (a211oi_4 B1->Y fall_transition in ff: by 1.3 ps; the largest drop 23 ps): characterisation "
            "noise, harmless for STA but not physical"),
        ("wells", "LU.2"): (
            "real", "muxb*to1 cells 25.76 um wide without a tap (or, muxb16to1_4, with its tap at one end, diff "
            "25.77 um from it): with taps every 26 um no row tap can sit inside them and their far diffusion is "
            "beyond LU.2 15 um; OpenLane's hdll flow places taps at 13 um and would have to split around them"),
        ("wells", "LU.3"): (
            "real", "the same cells as LU.2, p+ diffusion to the n-tap"),
        ("lef_vs_gds", "label.no_pin"): (
            "real", "clkbuf_1's GDS labels VNB on pwell, but its LEF has no VNB pin (and its VPB pin has no USE)"),
        ("lef_vs_gds", "size"): (
            "real", "muxb8to1_4: areaid.standardc runs from x -0.01 to 24.83 while the LEF SIZE is 24.84 wide "
            "from 0: the GDS boundary is shifted 10 nm left"),
        ("gds_pins", "gds_pins.shape"): (
            "convention", "probec_p_8's met5 pins and xor2_4's met1 X strap have no pin boxes of their own (the "
            "kit marks pins with 0.17 um boxes at the labels, on li1 for xor2_4 X)"),
        ("views", "views.use"): (
            "real", "clkbuf_1's LEF pin VPB has no USE (a signal to a router) where the Liberty has an nwell "
            "pg_pin, and clock pins (dfrtp_1 CLK) are USE SIGNAL in the hdll LEF but clock : true in its "
            "Liberty (hd's LEF says USE CLOCK)"),
        ("views", "views.area"): (
            "real", "the Liberty areas of the wide drives are those of a smaller cell: a21o_6 7.5072 um2 in every "
            "corner, its LEF SIZE 6.9 x 2.72 = 18.768 um2 (a21o_8 the same 7.5072 against 21.2704)"),
        ("views", "views.pins"): (
            "real", "clkbuf_1 lacks VNB in its LEF (Liberty, Verilog and CDL have it); the tap cells' Verilog "
            "declares VNB (tapvpwrvgnd_1: VNB and VPB) while their LEF has only VPWR/VGND"),
        ("views", "views.pg"): (
            "real", "clkbuf_1's VGND pg_pin names VNB as its bias pin, which the LEF does not have"),
        ("liberty", "liberty.corner_order", "error"): (
            "real", "einvp_8 TE->Z three_state_disable_rise (when A): tt 25 C slower than ff 100 C at 6 of 252 "
            "points (0.0263 vs 0.0281 ns at 0.053 ns input, 15 fF), where the delay is not set by a slow input "
            "ramp; nor4_8 likewise"),
    },
}
