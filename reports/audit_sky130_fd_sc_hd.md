# Audit of sky130_fd_sc_hd

Written by `make audit-hd` (src/cellaudit/checks/hd_report.py); the six checks of docs/audit.md on the kit's own views: `$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/` techlef/sky130_fd_sc_hd__nom.tlef + lef/sky130_fd_sc_hd.lef + gds/sky130_fd_sc_hd.gds, rule table tech/sky130/rules.yaml, hd profile in tech/sky130/template.yaml (`audit_profiles.unithd`).

- Cells audited: **433** on site `unithd` (0.46 x 2.72 um); 4 macros on another site skipped: `lpflow_lsbuf_lh_hl_isowell_tap_1`, `lpflow_lsbuf_lh_hl_isowell_tap_2`, `lpflow_lsbuf_lh_isowell_tap_1`, `lpflow_lsbuf_lh_isowell_tap_2`.
- Run time, whole kit, six checks: **10.31 s** wall (pinned with `taskset -c 0,1`; inside the tool 9.50 s, of which reading LEF (odb) + GDS 3.06 s; CPU time of all its processes 6.09 s; machine load average 6.1 at start: other jobs pinned to the same cores inflate the wall time). Target: under 10 s on 2 cores. The checks run in two forked workers (abutment | the other five) after odb reads the LEF while KLayout reads the GDS. Same run with `taskset -c 4,5` (cores with no other pinned job): **4.55 s** wall.
- Exit code 1: 320 errors, 390 warnings.

## Counts per check

| check | cells | failed | errors | warnings | seconds |
|---|---:|---:|---:|---:|---:|
| abutment | 433 | 0 | 0 | 0 | 5.06 |
| pin_access | 433 | 120 | 208 | 369 | 3.14 |
| grid | 433 | 14 | 31 | 0 | 1.01 |
| wells | 433 | 3 | 3 | 13 | 0.11 |
| lef_vs_gds | 433 | 53 | 78 | 8 | 1.99 |
| pclk_rails | 433 | 0 | 0 | 0 | 0.01 |

## Findings, explained

**abutment**: no findings.

**pin_access**

- `pin_access.min` (error) x208 in 120 cells (a211o_2, a211oi_4, a21bo_2, a21bo_4, a21boi_2, a221o_1, a221o_2, a221oi_1, ...). Example a211o_2: pin B1: 0 on-grid access points (minimum 1). the kit's convention: hd draws li1 pins between the li1 columns (x = 0.23 + 0.46k in the tech LEF) and the router reaches them off-grid (OpenROAD finds e.g. 6 points on inv_1 A). By the strict on-grid definition (li1 column x met1 row, mcon fits, landing pad clear of other-net met1/OBS) those pins have 0 (error) or 1 (warning) points.
- `pin_access.min` (warning) x369 in 228 cells (a2111o_1, a2111o_4, a2111oi_1, a2111oi_2, a211o_1, a211o_2, a211o_4, a211oi_4, ...). Example a2111o_1: pin A2: 1 on-grid access point(s) (fewer than 2). the kit's convention: hd draws li1 pins between the li1 columns (x = 0.23 + 0.46k in the tech LEF) and the router reaches them off-grid (OpenROAD finds e.g. 6 points on inv_1 A). By the strict on-grid definition (li1 column x met1 row, mcon fits, landing pad clear of other-net met1/OBS) those pins have 0 (error) or 1 (warning) points.

**grid**

- `tracks.pin` (error) x23 in 10 cells (a222oi_1, edfxbp_1, edfxtp_1, inv_1, sedfxbp_1, sedfxbp_2, sedfxtp_1, sedfxtp_2, ...). Example a222oi_1: pin A1: no shape covers a track crossing (off the track plan). the same convention seen by grid: no shape of the pin covers a crossing of the li1 columns and met1 rows.
- `rails.position` (error) x5 in 4 cells (lpflow_lsbuf_lh_hl_isowell_tap_4, lpflow_lsbuf_lh_isowell_4, lpflow_lsbuf_lh_isowell_tap_4, probec_p_8). Example lpflow_lsbuf_lh_hl_isowell_tap_4: VPWR met1 rail does not cover 0.48 um centred on y=5.44 across the cell. the double-height isowell macros have no rail on the 5.44 um top edge (their rails follow the two-row plan), and probec_p_8 brings VPWR/VGND out on met3-met5 only, with no met1 rail pin.
- `site.height` (error) x3 in 3 cells (lpflow_lsbuf_lh_hl_isowell_tap_4, lpflow_lsbuf_lh_isowell_4, lpflow_lsbuf_lh_isowell_tap_4). Example lpflow_lsbuf_lh_hl_isowell_tap_4: height 5.44 is not the row height 2.72. real LEF inconsistency: the lpflow_lsbuf_*isowell*_4 macros say SITE unithd but their SIZE is 5.44 um high (two rows); their _1/_2 siblings use unithddbl.

**wells**

- `nwell.continuity` (error) x3 in 3 cells (lpflow_lsbuf_lh_hl_isowell_tap_4, lpflow_lsbuf_lh_isowell_4, lpflow_lsbuf_lh_isowell_tap_4). Example lpflow_lsbuf_lh_hl_isowell_tap_4: n-well does not span the cell (x -0.19..7.55) in any strip of nwell.1 0.84 um between y 1.305 and 5.44: 17.699 um2 missing. the double-height isowell level shifters have no row-spanning n-well at the unithd n-well height (isolated wells by design): they need their own well plan.
- `nwell.edge` (warning) x13 in 13 cells (dlclkp_1, dlclkp_2, sdfrbp_1, sdfrbp_2, sdfrtn_1, sdfrtp_1, sdfrtp_2, sdfrtp_4, ...). Example dlclkp_1: n-well spans the cell but not all of y 1.305..2.72 (notch of 0.081 um2; full-width strip 1.365 um tall). the kit's convention: sequential cells (dlclkp, sdfr*, sedf*) raise the n-well bottom locally by up to 0.13 um; a full-width strip well above nwell.1 remains, so the row well stays continuous (warning only).

**lef_vs_gds**

- `pin.label` (error) x73 in 51 cells (clkinv_16, dfbbn_1, dfbbn_2, dfbbp_1, dfrbp_1, dfrbp_2, dfrtn_1, dfrtp_1, ...). Example clkinv_16: LEF pin A met1 shape: the GDS shape under it has no label 'A'. mostly the kit's convention: a pin that has shapes on several layers (li1 + a met1 strap, e.g. dfrtp SET_B/RESET_B, fa A/B, clkinv_16 A) carries its GDS label on one layer only; and the tap cells' VPWR/VGND LEF pins include n-well/p-well shapes that carry no label in the GDS (only the met1 rails are labelled). Real in the sense that a LEF-vs-GDS pin compare cannot confirm those shapes.
- `label.no_pin` (error) x5 in 2 cells (macro_sparecell, nor4bb_4). Example macro_sparecell: GDS label 'A' on li1 has no LEF pin. real stray labels: nor4bb_4 has a text 'k' on diff, and macro_sparecell keeps the labels A/B/HI/Y of its internal gates although the LEF has no such pins.
- `pin.layer` (warning) x8 in 2 cells (probe_p_8, probec_p_8). Example probe_p_8: pin X on met4: layer not in the layer map, not compared. probe_p_8/probec_p_8 pins on met4/met5: not in our layer map, not compared.

**pclk_rails**: no findings. hd has no PCH/PCL pins, so nothing to check.

Access points per signal pin (on-grid, strict): 0: 208, 1: 369, 2: 443, 3: 287, 4: 164, 5: 55, 6: 120, 7: 25, 8+: 84, n/a: 2 pins.

Markers: `build/audit_hd/<check>.lyrdb` (open in KLayout with the hd GDS).
