# The audit kit: `cellaudit audit`

"Is this cell set safe to place before anyone routes it?" Six checks on a standard-cell
library's LEF and GDS, each writing a machine-readable report and a KLayout marker file.

```
cellaudit audit --lef TECH.tlef --lef CELLS.lef [--lef ...] --gds CELLS.gds \
                [--rules tech/sky130/rules.yaml] [--site NAME] [--cells PATTERN] --out DIR
```

- `--lef` in OpenROAD's order: the tech LEF first, then the cell LEF(s).
- `--site`: the site to audit (default: the SITE most macros name). Macros on another site are
  listed under `skipped` in `summary.json` (hd: the four double-height `unithddbl` isowell cells).
- `--cells`: comma-separated globs of macro names. Library-wide facts (the tap cells) are still
  taken from the whole library.
- Exit 0: no finding of severity error; 1: some; 2: bad input (see below).
- A progress bar on stderr only when stderr is a terminal and `CI` is unset.
- Until the main CLI registers it: `python -m cellaudit.checks.cli_audit audit ...`.
  The main CLI calls `cellaudit.checks.cli_audit.register(subparsers)` then `args.func(args)`.

Make targets (mk/audit.mk):

- `make audit-hd`: all six checks on sky130_fd_sc_hd from `$PDK_ROOT`, pinned with
  `taskset -c $(AUDIT_CORES)` (default `0,1`), into `build/audit_hd/`; rewrites
  `reports/audit_sky130_fd_sc_hd.md` (counts per check, the findings explained, measured time).
- `make audit`: our library: hd tech LEF, `lib/splitclock_sc12t.lef`,
  `build/gds/splitclock_sc12t.gds` into `build/audit/`. It needs `make cells` first.

## Outputs

`DIR/<check>.json` for `abutment`, `pin_access`, `grid`, `wells`, `lef_vs_gds` and
`pclk_rails`, all in one format:

```json
{"check": "grid", "inputs": {"lef": [...], "gds": "...", "rules": "...", "site": "unithd", "cells": null},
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
with its box and message. Open it in KLayout's marker browser over the GDS. `DIR/summary.json`
is written last, with `"complete": true`: counts per check, seconds per check, failed cells,
skipped macros and the exit code.

## Bad input

A truncated or malformed LEF, a LEF macro whose cell is not in the GDS, a layer a macro uses that
the tech LEF lacks, a macro naming an unknown site, an unknown `--site`, or a missing file: one
line on stderr, `cellaudit audit: error: FILE: cell CELL: what`, and exit 2. All of these raise
`cellaudit.errors.CellAuditError`. At the start of a run the audit deletes its own earlier outputs
in `DIR` (the six reports, the markers and `summary.json`). It writes nothing until every check
has run, and writes `summary.json` last. So a failed run leaves no report that looks complete.

## Reading the LEF: OpenROAD's odb, not KLayout's LEF reader

The LEF is read by **OpenROAD's odb** (`odb.read_lef` through `openroad -python`). The script
`src/cellaudit/checks/_odb_lefdump.py` runs inside `openroad` and dumps sites, macros (class, SITE,
SIZE, ORIGIN), pins (USE, DIRECTION, shapes per layer) and OBS as JSON in nm. The GDS is read by
`klayout.db`, and all geometry runs on KLayout Regions.

Why odb:

- The checks need LEF semantics that KLayout's LEF/DEF reader turns into geometry and then drops:
  the macro's SITE (grid, "unknown site"), pin `USE CLOCK` / `POWER` / `GROUND` (pclk_rails,
  pin_access), DIRECTION, and the SITE definitions with their sizes (row height and site width
  come from the LEF SITE). odb keeps all of these as objects.
- It is the reader the placer and router use. A LEF that odb reads the way we audit it is a LEF
  OpenROAD sees the same way. odb's own diagnostics give us the bad-input messages: ODB-0292 for
  a truncated file, ODB-0186 for an unknown site, ODB-0176 for an undefined layer. We add the
  cell name by looking up the MACRO around the reported line.
- Cost: about 0.5 s to start openroad plus 0.1 s to parse hd. The odb process runs while KLayout
  reads the GDS.

## Library profile

Row height and site width come from the LEF SITE. The rail, well, track, pclk and tap conventions
come from `tech/sky130/template.yaml`:

- our `sc12t` site uses the template itself: 0.48 met1 rails, n-well from 2.04 with 0.19
  overhang, tracks, PCH/PCL bars, tap max_spacing 25;
- any other site uses `audit_profiles.<site>`. `unithd` is sky130_fd_sc_hd: rails 0.48 on met1,
  n-well from 1.305 with 0.19 overhang, met1 rows at 0.17 + 0.34k, li1/met2 columns at
  0.23 + 0.46k, no pclk, tap max_spacing 26 um.

The hd tap spacing of 26 um is our assumption. OpenLane's sky130hd `FP_TAPCELL_DIST` of 13 um
between checkerboard tap columns gives 26 um between taps in one row. The kit LEF declares no
tap spacing.

Rule values come only from `tech/sky130/rules.yaml`, through `cellaudit.tech.load(--rules)`. The
audit added one entry: `ct.4` (li1 enclosure of mcon, 0). Each report's `rules` object lists the
values that check used.

## The six checks

**abutment** (`src/cellaudit/checks/abutment.py`). Every cell is placed beside every cell,
itself included, in R0 and mirrored. The check looks across the shared edge for spacing and shorts
on diff, tap, poly, li1, met1, met2 and nwell (difftap.3, poly.2, li.3, m1.2, m2.2, nwell.2a),
for met1 rail and n-well continuity through the edge, and for two power-clock bars touching.

It does not build N^2 layouts. Each cell edge becomes an *edge profile*: per layer, the merged
shapes within that layer's spacing rule of the edge, moved so the edge is x = 0 with the body at
x < 0 (a left edge is mirrored). Placing B right of A, in any of R0/MY each, puts one of A's
profiles against the mirror image of one of B's. A flipped row mirrors both cells in y and leaves
every distance across the edge unchanged.

Each shape is tagged with its net. The net is the label on the shape, or the net reached through
one cut up or down (an li1 strap to its met1 rail through mcon; a met2 stack to met1 through via).
Touching shapes are a merge only when both are the same shared net (VPWR, VGND, VPB, VNB, the
n-well). PCH/PCL bars of two cells are different phases, so they never merge.

Identical shapes across profiles are deduplicated and paired with a y-sweep. Continuity is checked
between pairs of distinct coverage signatures. hd's 866 edges reduce to a few hundred li1 shapes.
There is one finding per cell edge and rule, giving an example neighbour and the number of
neighbour edges it fails against.

**pin_access**. For each signal or clock pin on li1 or met1, its access points are the
crossings of the vertical track columns with the horizontal track rows inside the pin. At each
crossing the cut (ct.1 mcon, or via.1a via) must fit inside the pin with its enclosure (ct.4; or
via.4a/via.5a, either direction). The landing pad on the layer above (m1.4/m1.5 or m2.4/m2.5)
must keep m1.2/m2.2 from other nets' pin shapes and OBS on that layer. No cut may sit on OBS of
the pin layer. Fewer points than `pin_access.min_error` (1) is an error; fewer than `min_warning`
(2) a warning. The count per pin is in `metrics`. This is deliberately the strict on-grid count,
with no half-track or off-grid points.

**grid**. Every GDS vertex, LEF rect and SIZE sits on the 0.005 grid. Width is a multiple of
the site width and height equals the row height. VPWR/VGND rail pins cover the profile's rail
width centred on the top and bottom edge, across the cell. Every signal pin covers at least one
track crossing. PCH/PCL bars are centred on the template's y.

**wells**. The n-well must span the cell from −overhang to width + overhang, between the
profile's n-well edge and the row top, in a full-width strip at least nwell.1 tall. If it does
not, that is an error. If a strip remains but the band is notched, that is a warning.

Every diffusion must also be within tap reach: n+ diff (outside the n-well) of a p-tap within
LU.2, and p+ diff of an n-tap within LU.3. A cell with its own tap is measured to that tap. A cell
without one relies on the library's tap cells, found across the whole library as cells with both
taps and no diff. Placed at the declared maximum tap spacing P, the worst reach is
(P − tap cell width)/2 plus the tap cell's edge-to-tap distance. A tapless cell fails if that
reach is not below the LU limit, if the cell is wider than the gap between taps, or if the
library has no tap cell.

**lef_vs_gds**. LEF SIZE (with ORIGIN) must equal the GDS prBoundary and/or areaid.standardc box.
Every LEF pin shape must be covered by GDS drawing on the same layer, and the drawn shape under it
must carry a label with the pin's name on that layer. pwell pins are label-only; layers outside
our layer map give a warning and are not compared. Every GDS label must name a LEF pin. On li1,
met1 and met2, all GDS metal must be covered by LEF pin shapes or OBS.

**pclk_rails**. PCH/PCL pins (`PC[HL]\d*`) must be on met2, with `USE CLOCK`. They must sit
inside the cell, inset by m2.2/2 from its left and right edges. They must not overlap or touch
the VPWR/VGND rail footprint: the power pins' met1 shapes, GDS met1 labelled or traced to a power
net, and the via/via2 cuts on them. They must keep m2.2 from power met2 and from each other.
In hd there are no such pins, so it passes.

## Tests

`tests/test_audit_kit.py` builds a small library by code (`tests/cases/audit/synth.py`: LEF text
plus gdstk GDS that follows the sc12t template) and checks:

- the clean library passes all six checks with zero errors;
- each damaged copy is caught by its check:
  - a pin moved: lef_vs_gds `pin.shape`;
  - a cell widened off-site: grid `site.width`;
  - PCL dropped onto VPWR: pclk_rails `pclk.rail`;
  - an n-well cut at one edge: wells `nwell.continuity`, plus abutment `nwell.2a` and `abut.nwell`;
  - met1 OBS over a pin: pin_access, error and warning;
  - no tap cell: wells LU.2/LU.3;
- bad input exits 2 with a one-line message naming the file and the cell, and leaves an empty
  report directory even when a complete earlier report was there;
- every report validates against the schema, and the schema rejects inconsistent reports;
- the lyrdb files load in KLayout;
- three real hd cells give the findings we expect.

## Known limits

- Abutment covers side-by-side neighbours in one row (R0/MY, and FS/MX by symmetry). It does
  not cover row-to-row interaction across the rails beyond the rail and well bands.
- pin_access does not evaluate pins on met2 and above (no via2 rules in the table yet).
  Neighbour cells' shapes are not counted as blockages of landing pads.
- Tap reach uses bounding-box distances, which over-estimate and so err towards failing, and
  the row-pitch model described under wells. It does not trace the n-well to the tap through
  abutting cells.
