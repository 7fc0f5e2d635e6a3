# The audit kit: `cellaudit audit`

"Is this cell set safe to place before anyone routes it, and do its views agree?" Nine checks on
a standard-cell library: seven on its LEF and GDS, two on its other views (Liberty corners,
Verilog, CDL). Each writes a machine-readable report and a KLayout marker file.

```
cellaudit audit --lef TECH.tlef --lef CELLS.lef [--lef ...] --gds CELLS.gds
                [--lib CORNER.lib ...] [--verilog CELLS.v ...] [--cdl CELLS.cdl ...]
                [--rules tech/sky130/rules.yaml] [--site NAME] [--cells PATTERN]
                [--checks LIST] [--skip LIST] [--debug] --out DIR
```

From make, over the kit's tech LEF found from $PDK_ROOT: `make audit LEF=CELLS.lef GDS=CELLS.gds
[LIB="a.lib b.lib"] [VERILOG=CELLS.v]` (reports in build/audit_other); `make audit` alone audits our library.

- `--lef` in OpenROAD's order: the tech LEF first, then the cell LEF(s).
- `--lib` one Liberty file per corner (plain or gzip); `--verilog` model files, read with
  `USE_POWER_PINS` and `FUNCTIONAL` defined (the kits' model files hold several branches);
  `--cdl` CDL or SPICE netlists of the cells. Each is repeatable and optional: without `--lib`
  the liberty check does not run (summary.json lists it under `not_run`), views compares what it
  is given.
- `--site`: the site to audit (default: the SITE most macros name). Macros on another site are
  listed under `skipped` in `summary.json` (hd: the four double-height `unithddbl` isowell cells).
- `--cells`: comma-separated globs of macro names. Library-wide facts (the tap cells) are still
  taken from the whole library.
- `--checks` / `--skip`: comma-separated check names to run / not to run (default: all).
- Exit codes: **0** no finding of severity error, **1** error findings, **2** bad input or usage,
  **3** internal error (a failure of the audit itself, or a report that cannot be written). Every
  failure is one line on stderr naming the file (and cell) and what is wrong; `--debug` adds the
  traceback of an internal error.
- A progress bar on stderr only when stderr is a terminal and `CI` is unset.
- The main CLI registers it: `cellaudit audit ...`; also `python -m cellaudit.checks.cli_audit audit ...`.

Make targets (mk/audit.mk; the timed runs are pinned to two cores: `AUDIT_TASKSET="taskset -c 0,1"`, or by
default `auto`, the two least busy cores of the machine, picked before each run):

- `make audit`: our library: hd tech LEF, `lib/splitclock_sc12t.lef`, `build/gds/splitclock_sc12t.gds`,
  every `lib/splitclock_sc12t__*.lib` (one a shipped corner, docs/spec.md section 4) and
  `lib/splitclock_sc12t.v`, into `build/audit/`. Every check runs; the counts of a run are in its
  report there. The CDL view (`lib/splitclock_sc12t.cdl`) is not passed: tests/test_views.py
  holds it against the extracted cells instead.
- `make audit-hd`, `make audit-hdll`: sky130_fd_sc_hd / sky130_fd_sc_hdll from `$PDK_ROOT` with
  every check (src/cellaudit/checks/kit_report.py), the pin access cross-check against OpenROAD,
  and their committed reports `reports/audit_sky130_fd_sc_hd.md` / `..._hdll.md`: counts per check,
  each class of finding spot-checked and marked real or convention, the agreement with OpenROAD,
  time and memory. tests/test_audit_kits.py fails when a committed report differs from a fresh run
  (all but its run figures).
- `make audit-scale`: hd and hd copied ten times over in every view, each audit timed three times in
  turn (reports/audit_scale.md: the median, each run, CPU time, memory, and the CPU time other
  processes took on the same cores meanwhile); the goals are judged on the median and a miss goes to
  UNMET.md.

## Outputs

`DIR/<check>.json` for `abutment`, `pin_access`, `grid`, `wells`, `lef_vs_gds`, `pclk_rails`,
`gds_pins`, `views` and `liberty`, all in one format:

```json
{"check": "grid", "inputs": {"lef": [...], "gds": "...", "rules": "...", "site": "unithd", "cells": null,
                             "lib": [...], "verilog": [...], "cdl": [...]},
 "rules": {"...": "the values the check used"},
 "cells": {"<cell>": {"status": "pass|fail",
                      "findings": [{"rule": "site.width", "severity": "error|warning",
                                    "message": "...", "layer": "met1", "bbox": [x0, y0, x1, y1]}],
                      "metrics": {"A": 3}}},
 "summary": {"cells": N, "failed": M}}
```

The schema is `src/cellaudit/schemas/audit_report.schema.json` (draft 2020-12). It also requires
a cell with an error finding to be `fail`, and one without to be `pass`. The tests validate every
report against it. `bbox` is in um, in the cell's own coordinates. `metrics` is optional
(pin_access puts the access-point count of each pin there; `null` means a pin on met2 or above,
not evaluated).

`DIR/<check>.lyrdb` is a KLayout report database: one category per rule, one item per finding,
with its box and message. Each item sits in an RDB cell named as its layout cell (with its
layout name); a cell that is not a top cell of the GDS carries an example instantiation in the
top cell holding it; the database's top cell is the GDS's only top cell, or, in a library GDS
(every standard cell is a top cell), the marked cell when all markers are in one. In KLayout's
marker browser over a library GDS, context "local" switches the view to each marker's cell.

`DIR/summary.json` is written last, with `"complete": true`: counts per check, seconds per check
(summed over its tasks), failed cells, skipped macros, checks not run and the exit code.

## Reports are never half-written, never stale

`--out` is checked before any work: a file, a directory that cannot be created, a directory
marked read-only (by its mode bits: the audit does not write into it even as root) or one where a
probe file cannot be written is bad input (exit 2). Then the audit deletes its own earlier
outputs in `DIR` (the reports, the markers, `summary.json`, temporary files of a killed run). It
writes nothing until every check has run; each file is written to a temporary file beside it and
renamed, `summary.json` last. A write that fails (a full disk) removes what this run wrote and
exits 3. So a failed run leaves no report that looks complete, and never an earlier one. The one
exception is a read-only `--out`: the audit does not touch it at all (exit 2 before any work), so
whatever an earlier run left there stays, and the exit code says this run wrote nothing.

## Bad input

Every case below is a test (tests/test_audit_bad_inputs.py, cases in
tests/cases/audit/bad_inputs.py); the test also checks that this table is what the cases print
(`python -m tests.cases.audit.bad_inputs` writes it; DIR is the case's directory). All bad input
raises `cellaudit.errors.CellAuditError`.

| case | bad input | exit | message |
|---|---|---:|---|
| `lef_cut_in_macro` | LEF cut inside a MACRO | 2 | `cellaudit audit: error: DIR/trunc.lef: cell synth__pclk_4: MACRO at line 116 has no END synth__pclk_4 (file truncated?)` |
| `lef_cut_at_macro` | LEF cut at a MACRO boundary (no END LIBRARY) | 2 | `cellaudit audit: error: DIR/cut.lef: no END LIBRARY (file truncated?)` |
| `lef_macro_no_end` | a MACRO without its END | 2 | `cellaudit audit: error: DIR/noend.lef: cell synth__inv_1: MACRO at line 55 has no END synth__inv_1 before MACRO synth__pclk_4 at line 115` |
| `lef_missing` | LEF file missing | 2 | `cellaudit audit: error: DIR/nosuch.lef: LEF file not found` |
| `lef_binary` | LEF file with binary data | 2 | `cellaudit audit: error: DIR/binary.lef: not a LEF text file (binary data)` |
| `lef_layer` | a macro layer the tech LEF lacks | 2 | `cellaudit audit: error: DIR/layer.lef: cell synth__pclk_4: layer 'met9' is missing from the tech LEF` |
| `lef_site` | a macro on an unknown site | 2 | `cellaudit audit: error: DIR/site.lef: cell synth__tap_1: unknown site 'sc99'` |
| `site_option` | --site naming no site | 2 | `cellaudit audit: error: DIR/synth.lef: unknown site 'nosuch' (LEF defines: sc12t, unithd, unithddbl)` |
| `gds_cell` | a LEF macro missing from the GDS | 2 | `cellaudit audit: error: DIR/synth.gds: cell synth__inv_1 (LEF macro in DIR/synth.lef) is not in the GDS` |
| `gds_missing` | GDS file missing | 2 | `cellaudit audit: error: DIR/nosuch.gds: GDS file not found` |
| `gds_not_gds` | a text file given as GDS | 2 | `cellaudit audit: error: DIR/text.gds: GDS could not be read: Stream has unknown format: DIR/text.gds in Layout.read` |
| `cells_none` | --cells matching no macro | 2 | `cellaudit audit: error: DIR/synth.lef: no LEF macro matches --cells 'nosuch*'` |
| `out_file` | --out is a file | 2 | `cellaudit audit: error: DIR/out.txt: --out is a file, not a directory` |
| `out_read_only` | --out is a read-only directory | 2 | `cellaudit audit: error: DIR/ro: --out is read-only` |
| `out_unwritable` | --out cannot be created | 2 | `cellaudit audit: error: /proc/self/cellaudit_out: --out cannot be created (No such file or directory)` |
| `check_unknown` | --checks naming no check | 2 | `cellaudit audit: error: unknown check 'nosuch' (checks: abutment, pin_access, grid, wells, lef_vs_gds, pclk_rails, gds_pins, views, liberty)` |
| `usage` | --gds missing (usage) | 2 | `cellaudit audit: usage error: the following arguments are required: --gds` |
| `lib_missing` | Liberty file missing | 2 | `cellaudit audit: error: DIR/nosuch.lib: Liberty file not found` |
| `lib_truncated` | Liberty cut inside the library group | 2 | `cellaudit audit: error: DIR/synth__tt_025C_1v80.lib: Liberty line 78: 1 group(s) not closed (file truncated?)` |
| `lib_number` | a Liberty table value that is no number | 2 | `cellaudit audit: error: DIR/synth__tt_025C_1v80.lib: Liberty cell synth__inv_1 pin Y cell_rise: '0.0x5' is not a number` |
| `verilog_ifdef` | Verilog `ifdef without `endif | 2 | `cellaudit audit: error: DIR/synth.v: Verilog: 1 `ifdef not closed by `endif (file truncated?)` |
| `verilog_module` | Verilog module without endmodule | 2 | `cellaudit audit: error: DIR/synth.v: Verilog line 27: module synth__fill_1 has no endmodule (file truncated?)` |
| `cdl_ends` | CDL .SUBCKT without .ENDS | 2 | `cellaudit audit: error: DIR/synth.cdl: CDL: subckt synth__fill_1 (line 13) has no .ENDS (file truncated?)` |
| `write_fails` | the disk fills while reports are written | 3 | `cellaudit audit: internal error: DIR/out/grid.json/.lyrdb: cannot write (No space left on device) (--debug shows the traceback)` |
| `check_crashes` | a check raises (a bug of the audit) | 3 | `cellaudit audit: internal error: check grid: ZeroDivisionError: division by zero (--debug shows the traceback)` |

A LEF is read by odb, which accepts a file cut at a MACRO boundary (it audited 203 of hd's 437
macros as if complete): before odb, the audit requires every `MACRO X` to close with `END X`
before the next MACRO and the file to end with `END LIBRARY`.

## Reading the LEF: OpenROAD's odb, not KLayout's LEF reader

The LEF is read by **OpenROAD's odb** (`odb.read_lef` through `openroad -python`). The script
`src/cellaudit/checks/_odb_lefdump.py` runs inside `openroad` and dumps sites, macros (class, SITE,
SIZE, ORIGIN), pins (USE, DIRECTION, shapes per layer), OBS, layer widths and directions and the
tech LEF's vias as JSON in nm. The GDS is read by `klayout.db`, and all geometry runs on KLayout
Regions (and numpy for pin access).

Why odb:

- The checks need LEF semantics that KLayout's LEF/DEF reader turns into geometry and then drops:
  the macro's SITE (grid, "unknown site"), pin `USE CLOCK` / `POWER` / `GROUND` (pclk_rails,
  pin_access, views), DIRECTION, the SITE definitions with their sizes, and the tech vias a
  router drops on a pin. odb keeps all of these as objects.
- It is the reader the placer and router use. A LEF that odb reads the way we audit it is a LEF
  OpenROAD sees the same way. odb's own diagnostics give us bad-input messages: ODB-0292 for
  a parse error, ODB-0186 for an unknown site, ODB-0176 for an undefined layer. We add the
  cell name by looking up the MACRO around the reported line.
- Cost: openroad takes about 0.5 s of CPU to start, and 0.3 s more to read and dump hd (hd x 10:
  2.7 s in all). The audit starts odb first, before it loads its check modules (src/cellaudit/checks/lefread.py
  imports neither KLayout nor numpy); the LEF completeness check and the GDS reading run while
  odb reads the LEF.

GDS texts are taken from each cell's own shapes, not through its hierarchy: a child cell's labels
name the child's nets (hd's macro_sparecell holds gates whose labels A/B/HI/Y are no pins of it).
Drawn geometry is taken through the hierarchy; pin-purpose shapes from the cell's own shapes.

## Library profile

Row height and site width come from the LEF SITE. The rail, well, track, pclk and tap conventions
come from `tech/sky130/template.yaml`:

- our `sc12t` site uses the template itself: 0.48 met1 rails, n-well from 2.04 with 0.19
  overhang, tracks, PCH/PCL bars, tap max_spacing 25;
- any other site uses `audit_profiles.<site>`. `unithd` is sky130_fd_sc_hd and hdll: rails 0.48 on
  met1, n-well from 1.305 with 0.19 overhang, met1 rows at 0.17 + 0.34k, li1/met2 columns at
  0.23 + 0.46k, no pclk, tap max_spacing 26 um.

The hd tap spacing of 26 um is our assumption. OpenLane's sky130hd `FP_TAPCELL_DIST` of 13 um
between checkerboard tap columns gives 26 um between taps in one row. The kit LEF declares no
tap spacing.

Rule values come only from `tech/sky130/rules.yaml`, through `cellaudit.tech.load(--rules)`. Each
report's `rules` object lists the values that check used.

## The checks

**abutment** (`abutment.py`). Every cell is placed beside every cell, itself included, in R0 and
mirrored. The check looks across the shared edge for spacing and shorts on diff, tap, poly, li1,
met1, met2 and nwell (difftap.3, poly.2, li.3, m1.2, m2.2, nwell.2a), for met1 rail and n-well
continuity through the edge, and for two power-clock bars touching.

It does not build N^2 layouts. Each cell edge becomes an *edge profile*: per layer, the merged
shapes within that layer's spacing rule of the edge, moved so the edge is x = 0 with the body at
x < 0 (a left edge is mirrored). Placing B right of A, in any of R0/MY each, puts one of A's
profiles against the mirror image of one of B's. A flipped row mirrors both cells in y and leaves
every distance across the edge unchanged. Each shape is tagged with its net: the label on the
shape, or the net reached through one cut up or down. Touching shapes are a merge only when both
are the same shared net (VPWR, VGND, VPB, VNB, the n-well). PCH/PCL bars of two cells are
different phases, so they never merge.

*Blame*: a violation is reported on the cell whose own shape breaks its half of the rule, not on
every neighbour: for two private shapes, the side closer to its edge than s/2 (for a short: the
side touching its edge); for a shared net that should merge (the n-well, a rail), the side that
stops short of its edge; for continuity, the side that does not cover its own half of the band.
One damaged cell fails alone (tests/test_audit_kit.py, `li1_at_edge`). There is one finding per
cell edge and rule, giving an example neighbour and the number of neighbour edges it fails against.

**pin_access** (`pin_access.py`). The access points of every signal pin on li1 or met1, generated
and validated the way OpenROAD's detailed router (FlexPA) does it for a standard-cell pin:

- candidates per *maximal rectangle* of the pin: along the pin layer's direction its tracks
  (on-grid), the half-way points between tracks (half-grid), the rectangle's centre (fewer than
  three tracks) and the two positions where a via's bottom box touches the rectangle's ends
  (enclosed boundary); across it the same for the tracks of the layer two above (li1 -> met1
  rows, met1 -> met2 columns); every combination inside the rectangle;
- a candidate is a point when one of the first two single-cut vias of the tech LEF (hd:
  L1M1_PR, L1M1_PR_R) fits: bottom and top boxes inside the cell; the bottom box inside the pin
  where the point is an enclosed-boundary one (via in pin); the bottom box clear of other-net
  shapes and OBS of the pin layer where it leaves the pin; the top box, and a three-width stub
  from it in one of four directions, clear of other-net shapes and OBS of the upper layer
  (spacing li.3 / m1.2 / m2.2). A met1 pin may also be reached in met1 by such a stub leaving the
  pin. li1 is no routing layer of the router (met1-met5), so a li1 pin is reached by its via only;
- points are counted as FlexPA counts them: two within half a pin-layer width count once. Fewer
  than `pin_access.min_error` (1) is an error, fewer than `min_warning` (2) a warning; `metrics`
  holds the count per pin.
- `pin_access.under_met2`: a li1 pin all of whose points lie under another net's met2 (a DSCRL
  power-clock bar): no via1 can stack there.

*Cross-check against OpenROAD* (`pa_openroad.py`, run by `make audit-hd` / `make audit-hdll`
through `src/cellaudit/tools/openroad.py`): one instance of every cell, every signal pin on its
own net, OpenROAD's `pin_access`; its access points are read from odb. A pin agrees when both
find it reachable (or both not) and every point OpenROAD found is one of the audit's (OpenROAD
stops adding points once a pin has three far enough apart, so the audit's set may be larger).
hd: 1755 of 1755 pins agree (all 10293 of OpenROAD's points found); hdll: 1427 of 1427 (figures in
the kit reports). OpenROAD stops with DRT-0073 on a connected pin it cannot reach; such pins are
noted and left unconnected in a second run. The OpenROAD run takes minutes (hd: about 4 min on
2 threads) and is cached by a hash of its inputs.

**grid** (`grid.py`). Every GDS vertex, LEF rect and SIZE sits on the 0.005 grid. Width is a
multiple of the site width and height equals the row height. VPWR/VGND rail pins cover the
profile's rail width centred on the top and bottom edge, across the cell. Every signal pin covers
at least one crossing of tracks or half-tracks (the router's on- and half-grid). PCH/PCL bars are
centred on the template's y.

**wells** (`wells.py`). The n-well must span the cell from its left to its right edge, from the
profile's n-well edge to the top of the n-well (the row top, or above it where the well goes on:
hd and hdll draw it 0.19 um past the row), in a full-width strip at least nwell.1 tall; if not,
an error; a strip but a notched band is a warning. Whether the well continues into the neighbours
is abutment's to judge. Every diffusion must be within tap reach: n+ diff (outside the n-well)
of a p-tap within LU.2, p+ diff of an n-tap within LU.3, to the cell's own tap, or to the
library's tap cells (both taps, no diff) placed at the declared maximum tap spacing P: the worst
reach is (P - tap cell width)/2 plus the tap cell's edge-to-tap distance. A tapless cell fails if
that reach is not below the LU limit, if it is wider than the gap between taps, or if the
library has no tap cell.

**lef_vs_gds** (`lef_vs_gds.py`). LEF SIZE (with ORIGIN) must equal the GDS prBoundary and/or
areaid.standardc box. Every LEF pin shape must be covered by GDS drawing on the same layer, and
the drawn shape under it must carry a label with the pin's name on that layer. pwell pins are
label-only; layers outside our layer map give a warning and are not compared. Every GDS label of
the cell must name a LEF pin. On li1, met1 and met2, all GDS metal must be covered by LEF pin
shapes or OBS.

**pclk_rails** (`pclk_rails.py`). PCH/PCL pins (`PC[HL]\d*`) must be on met2, with `USE CLOCK`,
inside the cell, inset by m2.2/2 from its left and right edges, clear of the VPWR/VGND rail
footprint (the power pins' met1, GDS met1 traced to a power net, the via/via2 cuts on them), and
keep m2.2 from power met2 and from each other. hd and hdll have no such pins.

**gds_pins** (`gds_pins.py`). Every LEF pin is marked as a pin in the GDS, as a user's extraction
needs it (Magic and KLayout make ports of labelled pin shapes; hd's inv_1 extracts VPB/VNB from
its nwell 64/16 and pwell 122/16 pin boxes): a pin-purpose shape overlapping the pin's LEF shapes
in the plane, on a layer of the pin or a metal just above or below it (`gds_pins.shape`), and a
text with the pin's name on the label or pin purpose of that layer, on such a pin shape or on the
pin's LEF shapes (`gds_pins.label`; hdll puts its texts beside the pin boxes).

**views** (`views.py`). The same cells and pins in every view, the LEF as reference: a macro
missing from the GDS, a Liberty corner, the Verilog or the CDL, or a cell of a view that is no
macro (`views.cell`); pin names (Liberty pins that are not internal plus pg_pins, bus bits
expanded; Verilog ports, vector ports as bits; CDL subcircuit ports: `views.pins`); signal pin
directions (LEF DIRECTION, Liberty direction, Verilog declaration, CDL `*.PININFO`:
`views.direction`; power pins are compared by type, not direction, as the kits' Verilog declares
them `input`); use (LEF USE CLOCK against Liberty `clock : true`, LEF POWER/GROUND against
Liberty pg_pins and the polarity of their pg_type: `views.use`); related bias pins and related
power/ground pins naming pg_pins of the cell, bias pins of well type present in the LEF
(`views.pg`); Liberty area equal to the LEF SIZE within 0.001 um2 (`views.area`).

**liberty** (`liberty.py`). The delay and transition tables (cell_rise/fall, rise/fall_transition)
of every corner: finite and below 100 ns (`liberty.value`); index grids strictly increasing and
not negative (`liberty.index`); not negative (`liberty.negative`: an error for a transition, a
warning for a delay, which can be negative when the output crosses 50 % before a slow input does);
non-decreasing along the load axis (`liberty.monotonic`), where physics requires it: every delay
row, and the transition rows of an output that regenerates its edge (an output whose transition
at the lightest load is at least 0.9 of the input transition follows the input ramp: a
power-clock-driven DSCRL output, exempt). Across corners: the same arcs and tables in every corner
(`liberty.arcs`), the same index grids (`liberty.grid`), and delays ordered ss > tt > ff at equal
conditions (`liberty.corner_order`): the slower corner's table is interpolated (bilinear, as STA
does) at the faster corner's grid points inside its own range; a violation is an error, or a
warning where the delay is below half the input transition (the switching thresholds, not the
drive, set the delay while the input ramps: ff at -40 C can be slower than tt at 25 C there).
The process corner is read from the library name (`ss`/`tt`/`ff`), else the file name. Every pair
of a slower and a faster process is compared; a violation is an error where the two libraries
share their temperature and the slower library's voltage is no higher (`nom_temperature`/
`nom_voltage`, else the kit's naming, `ss_n40C_1v60` = -40 C, 1.6 V), else a warning:
temperature moves the order both ways (colder raises mobility and threshold voltage). The kit's
ss_n40C_1v60 is faster than its tt_100C_1v80 at light loads (10 points of a222oi_1, 14 of
einvp_8, 4 of o41ai_2); our ff_n40C_1v95 is slower than our tt_100C_1v80 at the 1.5 ns input
transition (21 cells, delays just above half the input transition).
Tables of one shape are stacked and checked at once with numpy.

hd's dlygate4sd3_1 (skywater-pdk issue 363: its Liberty delay, about 0.5 ns at a small load and
input transition, is far above a SPICE simulation's, about 0.28 ns at FO4) is not visible to these
checks: its tables are monotonic, non-negative, ordered ss > tt > ff (cell_rise at 0.01 ns and
0.5 fF: ss 100 C 0.974, tt 0.500, ff -40 C 0.350 ns) and on the same grids as its neighbours. The
anomaly is a difference between the Liberty and the transistors, which only a re-characterisation
shows; the audit reports none for the cell beyond the kit-wide classes.

## Run time and memory

Processes (src/cellaudit/checks/run.py), on two cores or more:

1. odb is started on the LEF; then a views worker is forked, which reads the Liberty corners and
   runs the liberty check, while the main process reads the Verilog and CDL and the GDS.
2. Once odb is done, geometry workers are forked on the library (shared copy-on-write): one on
   two cores, two on three or more. The geometry checks are a list of tasks: abutment in two groups of layers (diff/tap/li1 and
   poly/met1/met2/nwell: its layers are independent, and the layers traced to their nets through
   the same li1 shapes go together), then each per-cell check in 16 slices of the cells, costliest
   check first. The main process and the workers take the next task from a shared counter until
   none is left, so they finish together (on hd x 10 within 0.1 s of each other) and the views
   worker runs beside them. On two cores one worker, not two: three processes beside the views
   worker took about 10 % more CPU time on hd x 10 (cache and switching) for no more cores. Each task's report is sent back; the reports of one check
   are joined in task order (tests/test_audit_kit.py checks that each equals the check run once).
3. The main process runs views on what was read, and writes the reports.

What made it fast enough for the audit's speed goals (src/cellaudit/checks/scale.py GOALS_S: hd with every
check in 4 s, the tenfold library in 25 s, on two cores; hd from 6.4 s to a median of 2.1 s,
hd x 10 from 60 s to a median of 17.3 s, reports/audit_scale.md):
the cyclic garbage collector off during a run (every full collection walked the millions of
objects a run keeps; 10 s of 68 s CPU on hd x 10); the Liberty statements cut by one regular
expression with the unused groups (internal power, constraints) skipped in the same pass, and all
tables' values converted by one `np.fromstring`; pin access validating all candidates of a cell
and layer at once and only those still in question; the odb dump written with json's C encoder;
the balanced task list; and `python -m cellaudit.checks.cli_audit` leaving with `os._exit` once
its reports are written (freeing the heap of hd x 10 object by object took over a second).
Figures from `make audit-scale` are in reports/audit_scale.md, per-check seconds (summed over
each check's tasks) in each kit report.

## Tests

- tests/test_audit_kit.py: the synthetic library (tests/cases/audit/synth.py, LEF text plus gdstk
  GDS following the sc12t template, with pin shapes and bias pins) passes every geometry check;
  each damaged copy is caught by its check (pin moved, widened, PCL on VPWR, n-well cut, pins
  blocked, pin under PCH, no tap cell, li1 at the edge (and only that cell fails), no pin shape,
  label off the pin); reports validate; markers carry their top cell; hd cells; every report
  joined from the tasks of three processes equals its check run once over the library (11
  damaged libraries).
- tests/test_audit_views.py: the synthetic library's three Liberty corners, Verilog and CDL agree;
  14 damaged views are caught by views or liberty; our own library's views pass; the readers take
  the kits' files.
- tests/test_audit_bad_inputs.py: the table above.
- tests/test_audit_kits.py: the committed hd and hdll reports equal a fresh run's; the pin access
  cross-check against OpenROAD on a sample of hd cells.
- tests/test_audit_timing.py: the timing of make audit-scale and audit-hd/-hdll (pinned cores,
  the least busy ones, wall and CPU time, other processes' CPU time on the cores).

## Known limits

- Abutment covers side-by-side neighbours in one row (R0/MY, and FS/MX by symmetry). It does
  not cover row-to-row interaction across the rails beyond the rail and well bands.
- pin_access does not evaluate pins on met2 and above. Neighbour cells' shapes are not counted as
  blockages of landing pads (as OpenROAD's per-cell access points do not). The via-to-shape
  clearance is a box spacing check: OpenROAD's full rule deck (end-of-line, minimum step) is not
  modelled; on hd and hdll every point OpenROAD found is one of ours.
- Tap reach uses bounding-box distances, which over-estimate and so err towards failing, and
  the row-pitch model described under wells. It does not trace the n-well to the tap through
  abutting cells.
- views compares names, directions and types, not functions (the Liberty `function` against the
  Verilog model is tests/test_verilog_models.py's business for our library).
