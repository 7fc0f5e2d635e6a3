# Audit of sky130_fd_sc_hdll

Written by `make audit-hdll` (src/cellaudit/checks/kit_report.py): every check of docs/audit.md on the kit's own views, rule table tech/sky130/rules.yaml, profile `audit_profiles.unithd` of tech/sky130/template.yaml.

Inputs: `$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef`, `$PDK_ROOT/sky130_fd_sc_hdll/lef/sky130_fd_sc_hdll_merged.lef`, `$PDK_ROOT/sky130_fd_sc_hdll/gds/sky130_fd_sc_hdll.gds`, `$PDK_ROOT/sky130_fd_sc_hdll/nldm/sky130_fd_sc_hdll__ss_n40C_1v44.lib.gz`, `$PDK_ROOT/sky130_fd_sc_hdll/nldm/sky130_fd_sc_hdll__tt_025C_1v80.lib.gz`, `$PDK_ROOT/sky130_fd_sc_hdll/nldm/sky130_fd_sc_hdll__ff_100C_1v95.lib.gz`, `$PDK_ROOT/sky130_fd_sc_hdll/verilog/sky130_fd_sc_hdll.v`, `$PDK_ROOT/sky130_fd_sc_hdll/cdl/sky130_fd_sc_hdll.cdl`.

- Cells audited: **332** on site `unithd` (0.46 x 2.72 um); 0 macros on another site skipped.
- Exit code 1: 906 errors, 380 warnings.

## Counts per check

| check | cells | failed | errors | warnings |
|---|---:|---:|---:|---:|
| abutment | 332 | 0 | 0 | 0 |
| pin_access | 332 | 0 | 0 | 82 |
| grid | 332 | 5 | 10 | 0 |
| wells | 332 | 4 | 8 | 14 |
| lef_vs_gds | 332 | 9 | 17 | 0 |
| pclk_rails | 332 | 0 | 0 | 0 |
| gds_pins | 332 | 2 | 4 | 0 |
| views | 332 | 71 | 224 | 0 |
| liberty | 324 | 314 | 643 | 284 |

## Findings, spot-checked

Each class of finding (check, rule, severity) with its count, its cells, one example and the verdict of a look at that example's geometry or text: **real** (a defect of the kit's views), **convention** (the kit's way, harmless where it is used). A class nobody has looked at yet would be marked unchecked.

**abutment**: no findings.

**pin_access**

- `pin_access.min` (warning) x82 in 54 cells (a211o_1, a211o_2, a21o_1, a21oi_1, a222oi_1, a31oi_1, a32o_1, a32oi_1, ...). Example a211o_1: pin C1: 1 access point(s) (fewer than 2). **convention**: a small li1 pad (a211o_1 C1: 0.28 x 0.33 um). OpenROAD's own pin_access finds 16 points on it (x 3.39..3.50, y 1.08..1.24), all within half a li1 width of each other: one place to land a via, which the router uses; no defect

**grid**

- `rails.position` (error) x6 in 5 cells (muxb16to1_1, muxb16to1_2, muxb16to1_4, muxb8to1_4, probec_p_8). Example muxb16to1_1: VPWR met1 rail does not cover 0.48 um centred on y=5.44 across the cell. **convention**: double-height cells whose rails follow the two-row plan (no rail on the 5.44 um top edge: the VPWR met1 rail runs through the middle, y 2.48..2.96), and probec_p_8, which brings VPWR/VGND out on met3-met5 only
- `site.height` (error) x4 in 4 cells (muxb16to1_1, muxb16to1_2, muxb16to1_4, muxb8to1_4). Example muxb16to1_1: height 5.44 is not the row height 2.72. **real**: the LEF says SITE unithd (2.72 um) but SIZE is 5.44 um high (muxb16to1_*, muxb8to1_4): two rows on a one-row site; the hdll LEF defines no double-height site

**wells**

- `LU.2` (error) x4 in 4 cells (muxb16to1_2, muxb16to1_4, muxb4to1_4, muxb8to1_2). Example muxb16to1_2: cell (25.76 um) wider than the gap between tap cells at the declared 26.0 um spacing, and has no tap of its own. **real**: muxb*to1 cells 25.76 um wide without a tap (or, muxb16to1_4, with its tap at one end, diff 25.77 um from it): with taps every 26 um no row tap can sit inside them and their far diffusion is beyond LU.2 15 um; OpenLane's hdll flow places taps at 13 um and would have to split around them
- `LU.3` (error) x4 in 4 cells (muxb16to1_2, muxb16to1_4, muxb4to1_4, muxb8to1_2). Example muxb16to1_2: cell (25.76 um) wider than the gap between tap cells at the declared 26.0 um spacing, and has no tap of its own. **real**: the same cells as LU.2, p+ diffusion to the n-tap
- `nwell.edge` (warning) x14 in 14 cells (diode_6, diode_8, muxb16to1_1, muxb16to1_2, muxb16to1_4, muxb8to1_4, sdfrbp_1, sdfrbp_2, ...). Example diode_6: n-well spans the cell but not all of y 1.305..2.91 (notch of 1.117 um2; full-width strip 0.84 um tall). **convention**: the n-well has a notch (sequential cells raise its bottom locally; hdll diode_6/8 cut it around the diode) but a full-width strip of at least nwell.1 remains over the whole n-well, up to 2.91 um where the well goes on above the row: the row's well stays one

**lef_vs_gds**

- `pin.label` (error) x15 in 7 cells (clkinv_16, probec_p_8, tap_1, tapvgnd2_1, tapvgnd_1, tapvpwrvgnd_1, xor2_4). Example clkinv_16: LEF pin A met1 shape: the GDS shape under it has no label 'A'. **convention**: a pin with shapes on two layers (clkinv_16 A: li1 under a met1 strap) is labelled on one of them only, and the tap cells' VPWR/VGND pins include well shapes that carry no label; the net is named, the second shape is not
- `label.no_pin` (error) x1 in 1 cells (clkbuf_1). Example clkbuf_1: GDS label 'VNB' on pwell has no LEF pin. **real**: clkbuf_1's GDS labels VNB on pwell, but its LEF has no VNB pin (and its VPB pin has no USE)
- `size` (error) x1 in 1 cells (muxb8to1_4). Example muxb8to1_4: GDS areaid.standardc box -0.01,0.0 24.83,5.44 differs from LEF SIZE 24.84 x 5.44. **real**: muxb8to1_4: areaid.standardc runs from x -0.01 to 24.83 while the LEF SIZE is 24.84 wide from 0: the GDS boundary is shifted 10 nm left

**pclk_rails**: no findings.

**gds_pins**

- `gds_pins.shape` (error) x4 in 2 cells (probec_p_8, xor2_4). Example probec_p_8: pin VGND: no GDS pin-purpose shape over its LEF shapes (met5). **convention**: probec_p_8's met5 pins and xor2_4's met1 X strap have no pin boxes of their own (the kit marks pins with 0.17 um boxes at the labels, on li1 for xor2_4 X)

**views**

- `views.use` (error) x114 in 38 cells (clkbuf_1, dfrtp_1, dfrtp_2, dfrtp_4, dfstp_1, dfstp_2, dfstp_4, dlrtn_1, ...). Example clkbuf_1: pg_pin VPB (nwell) in sky130_fd_sc_hdll__ss_n40C_1v44 is LEF USE SIGNAL. **real**: clkbuf_1's LEF pin VPB has no USE (a signal to a router) where the Liberty has an nwell pg_pin, and clock pins (dfrtp_1 CLK) are USE SIGNAL in the hdll LEF but clock : true in its Liberty (hd's LEF says USE CLOCK)
- `views.area` (error) x75 in 25 cells (a21o_6, a21o_8, and2_6, and2_8, clkbuf_12, clkbuf_6, clkinv_12, mux2_12, ...). Example a21o_6: Liberty area 7.5072 um2 in sky130_fd_sc_hdll__ss_n40C_1v44, LEF SIZE 6.9 x 2.72 = 18.768 um2. **real**: the Liberty areas of the wide drives are those of a smaller cell: a21o_6 7.5072 um2 in every corner, its LEF SIZE 6.9 x 2.72 = 18.768 um2 (a21o_8 the same 7.5072 against 21.2704)
- `views.cell` (error) x24 in 8 cells (fill_1, fill_2, fill_4, fill_8, tap_1, tapvgnd2_1, tapvgnd_1, tapvpwrvgnd_1). Example fill_1: LEF macro missing from Liberty sky130_fd_sc_hdll__ss_n40C_1v44. **convention**: the fill and tap cells (fill_1 .. fill_8, tap_*, tapvgnd*, tapvpwrvgnd_1) have no timing and are absent from the Liberty by the kit's choice
- `views.pins` (error) x8 in 4 cells (clkbuf_1, tapvgnd2_1, tapvgnd_1, tapvpwrvgnd_1). Example clkbuf_1: Liberty sky130_fd_sc_hdll__ss_n40C_1v44 pins differ from the LEF: extra VNB. **real**: clkbuf_1 lacks VNB in its LEF (Liberty, Verilog and CDL have it); the tap cells' Verilog declares VNB (tapvpwrvgnd_1: VNB and VPB) while their LEF has only VPWR/VGND
- `views.pg` (error) x3 in 1 cells (clkbuf_1). Example clkbuf_1: pg_pin VGND: related_bias_pin VNB is no LEF pin. **real**: clkbuf_1's VGND pg_pin names VNB as its bias pin, which the LEF does not have

**liberty**

- `liberty.grid` (error) x628 in 314 cells (a211o_1, a211o_2, a211o_4, a211oi_1, a211oi_2, a211oi_4, a21bo_1, a21bo_2, ...). Example a211o_1: 32 of 32 tables of sky130_fd_sc_hdll__tt_025C_1v80 on another index grid than sky130_fd_sc_hdll__ss_n40C_1v44, e.g. A1->X (combinational, when (A2&!B1&!C1)) cell_fall input_net_transition 7 points 0.01..1.5 vs 7 points 0.01..5. **convention**: the slow corner is characterised on its own grid (input transition to 5 ns, against 1.5 ns in tt/ff), so no arc has the same index grid in every corner; the ordering check interpolates between them
- `liberty.monotonic` (error) x15 in 15 cells (a211oi_4, a21boi_4, a221oi_2, a221oi_4, a22oi_4, a2bb2oi_4, a31oi_1, a31oi_2, ...). Example a211oi_4: 1 table(s) falling with load in sky130_fd_sc_hdll__ff_100C_1v95; worst B1->Y (combinational, when (!A1&!A2&!C1)) fall_transition: falls by 0.001345 ns from input_net_transition 1.5, total_output_net_capacitance 0.0005 to the next load. **real**: a transition table that falls with load at the largest input transition and the lightest load (a211oi_4 B1->Y fall_transition in ff: by 1.3 ps; the largest drop 23 ps): characterisation noise, harmless for STA but not physical
- `liberty.negative` (warning) x219 in 157 cells (a211o_1, a211o_2, a211o_4, a211oi_1, a211oi_2, a211oi_4, a21boi_1, a21boi_2, ...). Example a211o_1: 6 table(s) negative delay/transition in sky130_fd_sc_hdll__ff_100C_1v95; worst C1->X (combinational, when (!A1&A2&!B1)) cell_rise: lowest -0.0357 ns at input_net_transition 1.5, total_output_net_capacitance 0.0005. **convention**: negative cell delays at the slowest input transition and the lightest load (the output crosses 50 % before a 1.5 ns input does); Liberty allows them and STA takes them
- `liberty.corner_order` (warning) x65 in 22 cells (ebufn_1, ebufn_2, ebufn_4, ebufn_8, einvn_1, einvn_2, einvn_4, einvn_8, ...). Example ebufn_1: ss (sky130_fd_sc_hdll__ss_n40C_1v44) not slower than tt (sky130_fd_sc_hdll__tt_025C_1v80) at 14 of 294 delay table points (delay below 0.5 x the input transition: set by thresholds while the input ramps); worst TE_B->Z (three_state_disable_fall, when (A)) cell_fall: -0.3438 vs -0.06327 ns at input_net_transition 1.5, total_output_net_capacitance 0.0027434. **convention**: the faster corner is slower only where the delay is below half the input transition, at the slowest inputs: the switching thresholds, not the drive, set the delay there

dlygate4sd3_1 (skywater-pdk issue 363: its Liberty delay, about 0.5 ns at a small load, far above SPICE's): the liberty check finds `liberty.grid` for it; its tables are not negative, rising with load, ordered ss > tt > ff, finite and plausible. The anomaly lies between the Liberty and the transistors, which only a re-characterisation shows (docs/audit.md).

Access points per signal pin (counted as OpenROAD counts them, points closer than half a wire width count once): 1: 82, 2: 72, 3: 188, 4: 141, 5: 96, 6: 118, 7: 94, 8+: 636, n/a: 3 pins (n/a: pins on met2 and above, not evaluated).

## Pin access against OpenROAD

OpenROAD 26Q2 `pin_access` on one instance of every audited cell (src/cellaudit/checks/pa_openroad.py, 2 threads, 225.2 s). A pin agrees when both find it reachable (or both not) and every point OpenROAD found is one of the audit's.

- Pins compared: **1427**; agree: **1427 (100.0 %)**; reachability agrees on 1427; OpenROAD's points found by the audit: 8859 of 8859.
- Pins OpenROAD cannot reach (DRT-0073; left unconnected in its run): `clkbuf_1/VPB`, `probe_p_8/X`.

## Run

- Whole library, every check: **2.50 s** wall (pinned to cores 2,4, where other processes took 0.22 s of CPU meanwhile), CPU time of all its processes 4.57 s, largest resident set of one process 169 MB; machine load average 5.7 at the start (other jobs on the same cores stretch the wall time). Goal (docs/spec.md section 9, audit time hd): hd with every check in 4 s on two cores (reports/audit_scale.md).
- Inside the tool 2.37 s; reading LEF (odb) + GDS 0.77 s, Liberty (in a worker beside them) + Verilog + CDL 1.53 s; seconds per check, summed over its tasks: abutment 1.50, pin_access 0.88, grid 0.13, wells 0.04, lef_vs_gds 0.35, pclk_rails 0.00, gds_pins 0.12, views 0.02, liberty 0.61.
- Markers: `build/audit_hdll/<check>.lyrdb` (open in KLayout over the GDS).
