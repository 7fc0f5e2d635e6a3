# dscrl_buf layout: `splitclock_sc12t__dscrl_buf_1` and `splitclock_sc12t__dscrl_buf_lvt_1`

Drawn with laygo2 0.6.9 on our own laygo2 technology description, built in Python from
`tech/sky130/*.yaml` (`src/cellaudit/layout/laygo_tech.py`); placed and routed by
`src/cellaudit/layout/dscrl.py` from `cells/dscrl_buf/layout.yaml` and
`cells/dscrl_buf_lvt/layout.yaml` (`generator: laygo2_dscrl`). `cellaudit build` writes
`build/gds/splitclock_sc12t__dscrl_buf_1.gds` and `..._dscrl_buf_lvt_1.gds` like any other cell.

Cell: 10 sites, 4.60 x 4.08 um = 18.77 um^2 (both variants). Pins: A, A_N (li1, inputs),
X, X_N (li1, outputs), PCH, PCL (the template's met2 bars, USE CLOCK), VPWR, VGND (met1 rails),
VPB, VNB (n-well / p-well labels; the cell has no taps, tap_1 cells supply them).

## What laygo2 does and where plain gdstk is used

| piece | how |
|---|---|
| placement grids `site` (0.46 x 4.08) and `mfg` (0.005) | laygo2 `PlacementGrid`, from template.yaml `site` and rules.yaml `grid` |
| routing grids `poly`, `li1`, `met1` | laygo2 `RoutingGrid`: horizontal wires on the template's 12 tracks (pitch 0.34, offset 0.17), vertical wires on the cell's own contact/gate columns and the site columns; widths and extensions from rules.yaml (poly.1a or the PMOS L, li.1, m1.1) |
| frame (rails, n-well, implants, PCH/PCL bars) | laygo2 `UserDefinedTemplate` whose shapes are drawn by `layout/template.py` `frame()` |
| NMOS / PMOS stacks | laygo2 `UserDefinedTemplate` `mos_stack`, shapes by `stick.mos_stack` |
| gate contact, mcon, via | templates `pcont`, `mcon`, `via` (`stick.poly_contact`, `mcon_pad`, `via_pad`); placed as the vias of the poly, li1 and met1 grids with `Design.via` |
| all wires | `Design.route` on the routing grids |
| GDS | **plain gdstk**: `laygo_tech.export()` flattens the laygo2 Design (Rects with their extensions, VirtualInstances) onto our `Canvas`, which writes GDS with gdstk (laygo2's own GDS export needs gdspy) |
| pin / label records | **plain Canvas**: LEF pin records and text labels are added on the Canvas after export (the frame's VPWR/VGND/PCH/PCL records, and the labels of A, A_N, X, X_N); laygo2 `Pin` objects are not used because our LEF writer and GDS labels read the Canvas |

No shape is drawn outside a laygo2 template or route: the only gdstk-only steps are the export and
the pin/label records.

## Devices (match `dscrl_buf.spice` / `dscrl_buf_lvt.spice` exactly)

One NMOS island, columns (contacts) and gates left to right:

```
contact  VGND  na    VGND   nb    VGND  X_N   PCL   X     VGND
x        0.43  0.89  1.345  1.80  2.28  2.76  3.22  3.68  4.15
gate        A_N   nb     na    A     na    nb    na    nb
x           0.65  1.13   1.56  2.04  2.52  3.00  3.44  3.92
device      N2    N8     N7    N1    N5    N3    N4    N6
W           0.65  0.42   0.42  0.65  0.42  1.0   1.0   0.42
```

PMOS pair P1/P2 `[na, PCH, nb]`, gates `[nb, na]`, W 0.42:
- standard: L 0.15, contacts 0.89 / 1.345 / 1.80, gates 1.13 / 1.56: the PMOS gates are the NMOS
  gates nb (1.13) and na (1.56) continued straight up.
- lvt: L 0.35 (the schematic's pfet_01v8_lvt L), contacts 0.715 / 1.345 / 1.975, gates
  1.03 / 1.66 (licon.11 needs 0.315 from contact to a 0.35 gate centre). The wide PMOS gates
  contain the narrow NMOS gates' outer edges (1.205 / 1.485), so each wide gate simply continues
  from the na track (y 2.89) up; lvtn is drawn over both gates with lvtn.4b (0.18) enclosure
  (box 1.34 x 0.78, lvtn.1a ok) and lies 1.78 um from the nearest NMOS (lvtn.3a / 3b).

**Width steps in one island.** Where two neighbouring gates have different W, Magic's poly.7
(diffusion overhang of the FET 0.25, along the whole gate edge) needs the wider diffusion to run
0.25 past its gate, and poly.4 (0.075) keeps it off the narrower gate's poly: such a gate pair
needs a pitch of at least l + poly.7 + poly.4 = 0.475 (0.48 used, so contact x stay on the 0.005
grid). Same-width pairs need only l + 2 licon.11 + licon.1 = 0.43. `stick.mos_stack` checks both
and raises an error otherwise. A first try with the steps at the 0.46 column (the hint's uniform
pitch) gave 3 poly.7 errors in Magic. The gaps were chosen so that the outputs X_N (2.76), X (3.68)
and the input strips of A_N (0.46..0.92) and A (1.84..2.30) lie on the 0.46 vertical tracks.

## Routing plan (track n at y = 0.17 + 0.34 n)

- **poly**: each gate goes up from its island to its contact track: A, A_N track 4 (1.53);
  nb gates track 6 (2.21); na gates track 8 (2.89). Neighbouring gate pads sit on different
  tracks (0.68 apart), so pads keep poly.2; same-net pads on one track are 0.92 apart.
- **li1**: A_N and A: pad plus a horizontal strip on track 4 across two site columns. nb: one
  strip on track 6 from the P1 gate (1.13) to the last nb gate (3.92). na: one strip on track 8
  from the PMOS na contact to the last na gate (3.44), which also climbs to the PMOS na contact.
  X_N and X: their contact column up to track 4 (access on tracks 1-4). NMOS na/nb columns only
  reach their mcon on track 2.
- **met1**: na: NMOS na column (track 2) up to the na strip (track 8). nb: NMOS nb column (track 2)
  up through the nb strip (track 6) to the PMOS nb contact (track 10; in the lvt cell a li1 jog on
  track 10 reaches the PMOS nb contact at 1.975). PCH: li1 -> mcon (track 10) -> met1 -> via onto
  the PCH bar (track 9); that met1 column is as wide as the mcon landing (0.29) so the two
  landings are one rectangle (0.14 wire gave met1.2 notch errors). PCL: mcon and via stacked on the
  PCL contact column at the bar (track 2).
- met2: only the frame's PCH/PCL bars and the via landings on them; met1 above track 3 except the
  na/nb/PCH columns is free for over-the-cell routing.

## Sign-off (run by us, build/ not committed)

- Magic DRC(full) between two tap_1 cells: 0 (`drc list count total` 0, no boxes), both cells.
- KLayout sky130A_mr.drc (feol, beol, offgrid) between taps: 0, both cells.
- Abutment array of every cell beside every other (rows flipped), including both DSCRL cells next
  to each other and to every static cell: Magic 0, KLayout 0.
- netgen LVS against the hand-written schematics: "Circuits match uniquely", no property errors
  (W/L of all ten devices as in the schematics; P1/P2 extract as pfet_01v8_lvt w 0.42 l 0.35 in
  the lvt cell).
