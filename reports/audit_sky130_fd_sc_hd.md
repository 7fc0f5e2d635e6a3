# Audit of sky130_fd_sc_hd

Written by `make audit-hd` (src/cellaudit/checks/kit_report.py): every check of docs/audit.md on the kit's own views, rule table tech/sky130/rules.yaml, profile `audit_profiles.unithd` of tech/sky130/template.yaml.

Inputs: `$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef`, `$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef`, `$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds`, `$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib`, `$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib`, `$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib`, `$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/verilog/sky130_fd_sc_hd.v`, `$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/cdl/sky130_fd_sc_hd.cdl`.

- Cells audited: **433** on site `unithd` (0.46 x 2.72 um); 4 macros on another site skipped: `lpflow_lsbuf_lh_hl_isowell_tap_1`, `lpflow_lsbuf_lh_hl_isowell_tap_2`, `lpflow_lsbuf_lh_isowell_tap_1`, `lpflow_lsbuf_lh_isowell_tap_2`.
- Exit code 1: 963 errors, 507 warnings.

## Counts per check

| check | cells | failed | errors | warnings |
|---|---:|---:|---:|---:|
| abutment | 433 | 0 | 0 | 0 |
| pin_access | 433 | 0 | 0 | 102 |
| grid | 433 | 4 | 8 | 0 |
| wells | 433 | 3 | 3 | 13 |
| lef_vs_gds | 433 | 52 | 81 | 0 |
| pclk_rails | 433 | 0 | 0 | 0 |
| gds_pins | 433 | 4 | 5 | 0 |
| views | 437 | 10 | 33 | 0 |
| liberty | 428 | 411 | 833 | 392 |

## Findings, spot-checked

Each class of finding (check, rule, severity) with its count, its cells, one example and the verdict of a look at that example's geometry or text: **real** (a defect of the kit's views), **convention** (the kit's way, harmless where it is used). A class nobody has looked at yet would be marked unchecked.

**abutment**: no findings.

**pin_access**

- `pin_access.min` (warning) x102 in 82 cells (a211o_1, a211o_2, a211o_4, a21o_1, a21oi_1, a221o_4, a221oi_1, a222oi_1, ...). Example a211o_1: pin A2: 1 access point(s) (fewer than 2). **convention**: a small li1 pad (a211o_1 A2: 0.28 x 0.33 um). OpenROAD's own pin_access finds 16 points on it (x 1.11..1.22, y 1.08..1.24), all within half a li1 width of each other: one place to land a via, which the router uses; by design of the kit's dense cells, no defect

**grid**

- `rails.position` (error) x5 in 4 cells (lpflow_lsbuf_lh_hl_isowell_tap_4, lpflow_lsbuf_lh_isowell_4, lpflow_lsbuf_lh_isowell_tap_4, probec_p_8). Example lpflow_lsbuf_lh_hl_isowell_tap_4: VPWR met1 rail does not cover 0.48 um centred on y=5.44 across the cell. **convention**: double-height cells whose rails follow the two-row plan (no rail on the 5.44 um top edge: the VPWR met1 rail runs through the middle, y 2.48..2.96), and probec_p_8, which brings VPWR/VGND out on met3-met5 only
- `site.height` (error) x3 in 3 cells (lpflow_lsbuf_lh_hl_isowell_tap_4, lpflow_lsbuf_lh_isowell_4, lpflow_lsbuf_lh_isowell_tap_4). Example lpflow_lsbuf_lh_hl_isowell_tap_4: height 5.44 is not the row height 2.72. **real**: the LEF says SITE unithd (2.72 um) but SIZE is 5.44 um high: two rows on a one-row site (their _1/_2 siblings of the same family use the double-height site unithddbl)

**wells**

- `nwell.continuity` (error) x3 in 3 cells (lpflow_lsbuf_lh_hl_isowell_tap_4, lpflow_lsbuf_lh_isowell_4, lpflow_lsbuf_lh_isowell_tap_4). Example lpflow_lsbuf_lh_hl_isowell_tap_4: n-well does not span the cell (x 0..7.36) in any strip of nwell.1 0.84 um between y 1.305 and 5.44: 16.793 um2 missing. **convention**: the double-height isowell level shifters (lpflow_lsbuf_*isowell*_4) have isolated wells by design and no row-spanning n-well at the unithd height; they need their own well plan
- `nwell.edge` (warning) x13 in 13 cells (dlclkp_1, dlclkp_2, sdfrbp_1, sdfrbp_2, sdfrtn_1, sdfrtp_1, sdfrtp_2, sdfrtp_4, ...). Example dlclkp_1: n-well spans the cell but not all of y 1.305..2.91 (notch of 0.081 um2; full-width strip 1.555 um tall). **convention**: the n-well has a notch (sequential cells raise its bottom locally; hdll diode_6/8 cut it around the diode) but a full-width strip of at least nwell.1 remains over the whole n-well, up to 2.91 um where the well goes on above the row: the row's well stays one

**lef_vs_gds**

- `pin.label` (error) x80 in 51 cells (clkinv_16, dfbbn_1, dfbbn_2, dfbbp_1, dfrbp_1, dfrbp_2, dfrtn_1, dfrtp_1, ...). Example clkinv_16: LEF pin A met1 shape: the GDS shape under it has no label 'A'. **convention**: a pin with shapes on two layers (clkinv_16 A: li1 under a met1 strap) is labelled on one of them only, and the tap cells' VPWR/VGND pins include well shapes that carry no label; the net is named, the second shape is not
- `label.no_pin` (error) x1 in 1 cells (nor4bb_4). Example nor4bb_4: GDS label 'k' on diff has no LEF pin. **real**: nor4bb_4 carries a stray text 'k' on diff (65/20) at (0.19, 0.305), its own shape

**pclk_rails**: no findings.

**gds_pins**

- `gds_pins.shape` (error) x5 in 4 cells (dlclkp_1, dlclkp_2, probec_p_8, xor2_4). Example dlclkp_1: pin CLK: no GDS pin-purpose shape over its LEF shapes (met1). **convention**: the kit marks a pin with a 0.17 um pin box at its label, which can sit on another shape of the net than the LEF pin's (dlclkp_1 CLK: LEF met1 strap at y 1.08..1.31, pin box on the li1 at y 1.45..1.62); probec_p_8's met3-met5 pins have no pin boxes at all

**views**

- `views.cell` (error) x27 in 9 cells (fill_1, fill_2, fill_4, fill_8, tap_1, tap_2, tapvgnd2_1, tapvgnd_1, ...). Example fill_1: LEF macro missing from Liberty sky130_fd_sc_hd__ss_100C_1v60. **convention**: the fill and tap cells (fill_1 .. fill_8, tap_*, tapvgnd*, tapvpwrvgnd_1) have no timing and are absent from the Liberty by the kit's choice
- `views.area` (error) x3 in 1 cells (dfsbp_2). Example dfsbp_2: Liberty area 30.0152 um2 in sky130_fd_sc_hd__ss_100C_1v60, LEF SIZE 11.04 x 2.72 = 30.0288 um2. **real**: dfsbp_2: Liberty area 30.0152 um2 in all three corners, the LEF SIZE 11.04 x 2.72 = 30.0288 um2 (the Liberty's width would be 11.035 um, off the 0.46 um site grid)
- `views.pins` (error) x3 in 3 cells (tapvgnd2_1, tapvgnd_1, tapvpwrvgnd_1). Example tapvgnd2_1: Verilog pins differ from the LEF: extra VNB. **real**: the tap cells' Verilog declares VNB (tapvpwrvgnd_1: VNB and VPB) while their LEF has only VPWR/VGND, whose shapes include the wells

**liberty**

- `liberty.grid` (error) x822 in 411 cells (a2111o_1, a2111o_2, a2111o_4, a2111oi_0, a2111oi_1, a2111oi_2, a2111oi_4, a211o_1, ...). Example a2111o_1: 20 of 20 tables of sky130_fd_sc_hd__tt_025C_1v80 on another index grid than sky130_fd_sc_hd__ss_100C_1v60, e.g. A1->X (combinational) cell_fall input_net_transition 7 points 0.01..1.5 vs 7 points 0.01..5. **convention**: the slow corner is characterised on its own grid (input transition to 5 ns, against 1.5 ns in tt/ff), so no arc has the same index grid in every corner; the ordering check interpolates between them
- `liberty.monotonic` (error) x11 in 11 cells (a21boi_4, fah_1, fahcon_1, nor4bb_4, o21bai_2, o21bai_4, o2bb2ai_4, o41ai_2, ...). Example a21boi_4: 1 table(s) falling with load in sky130_fd_sc_hd__ss_100C_1v60; worst B1_N->Y (combinational) fall_transition: falls by 5.42e-05 ns from input_net_transition 5, total_output_net_capacitance 0.0005 to the next load. **real**: a transition table that falls with load, at the largest input transition and the two lightest loads (a21boi_4 B1_N->Y fall_transition in ss: by 0.05 ps; the largest drop, fahcon_1, 28 ps): characterisation noise, harmless for STA but not physical
- `liberty.negative` (warning) x304 in 234 cells (a2111o_1, a2111o_2, a2111o_4, a2111oi_0, a2111oi_1, a2111oi_2, a2111oi_4, a211o_1, ...). Example a2111o_1: 4 table(s) negative delay/transition in sky130_fd_sc_hd__ff_n40C_1v95; worst D1->X (combinational) cell_rise: lowest -0.1087 ns at input_net_transition 1.5, total_output_net_capacitance 0.0005. **convention**: negative cell delays at the slowest input transition and the lightest load (the output crosses 50 % before a 1.5 ns input does); Liberty allows them and STA takes them
- `liberty.corner_order` (warning) x88 in 58 cells (clkinv_1, clkinv_16, clkinv_2, clkinv_4, clkinv_8, ebufn_1, ebufn_2, ebufn_4, ...). Example clkinv_1: tt (sky130_fd_sc_hd__tt_025C_1v80) not slower than ff (sky130_fd_sc_hd__ff_n40C_1v95) at 1 of 84 delay table points (delay below 0.5 x the input transition: set by thresholds while the input ramps); worst A->Y (combinational) cell_rise: 0.1268 vs 0.1274 ns at input_net_transition 1.5, total_output_net_capacitance 0.0005. **convention**: the faster corner is slower only where the delay is below half the input transition, at the slowest inputs: the switching thresholds, not the drive, set the delay there

dlygate4sd3_1 (skywater-pdk issue 363: its Liberty delay, about 0.5 ns at a small load, far above SPICE's): the liberty check finds `liberty.grid` for it; its tables are not negative, rising with load, ordered ss > tt > ff, finite and plausible. The anomaly lies between the Liberty and the transistors, which only a re-characterisation shows (docs/audit.md).

Access points per signal pin (counted as OpenROAD counts them, points closer than half a wire width count once): 1: 102, 2: 118, 3: 247, 4: 151, 5: 150, 6: 94, 7: 131, 8+: 762, n/a: 2 pins (n/a: pins on met2 and above, not evaluated).

## Pin access against OpenROAD

OpenROAD 26Q2 `pin_access` on one instance of every audited cell (src/cellaudit/checks/pa_openroad.py, 2 threads, 92.8 s). A pin agrees when both find it reachable (or both not) and every point OpenROAD found is one of the audit's.

- Pins compared: **1755**; agree: **1755 (100.0 %)**; reachability agrees on 1755; OpenROAD's points found by the audit: 10293 of 10293.

## Run

- Whole library, every check: **2.47 s** wall (pinned to cores 3,5, where other processes took 0.04 s of CPU meanwhile), CPU time of all its processes 4.69 s, largest resident set of one process 171 MB; machine load average 0.2 at the start (other jobs on the same cores stretch the wall time). Goal (docs/spec.md section 9, audit time hd): hd with every check in 4 s on two cores (reports/audit_scale.md).
- Inside the tool 2.34 s; reading LEF (odb) + GDS 0.80 s, Liberty (in a worker beside them) + Verilog + CDL 0.92 s; seconds per check, summed over its tasks: abutment 1.70, pin_access 0.63, grid 0.10, wells 0.02, lef_vs_gds 0.40, pclk_rails 0.00, gds_pins 0.07, views 0.02, liberty 0.27.
- Markers: `build/audit_hd/<check>.lyrdb` (open in KLayout over the GDS).
