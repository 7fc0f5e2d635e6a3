# tech/sky130: our sky130 technology description

One source of truth for every generator and check. Nothing else in the tree types a rule value
or a layer number.

| file | what |
|---|---|
| `layers.yaml` | the kit's layer names (sky130A.tech `calma` lines) with GDS layer/datatype, and the label and pin purposes |
| `rules.yaml` | the manufacturing grid (0.005 um) and the rule table, keyed by the sky130 rule IDs (li.3, m1.2, nwell.1, LU.2 ...), each value read off `$PDK_ROOT/sky130A/libs.tech/magic/sky130A.tech` |
| `template.yaml` | the splitclock_sc12t template: site, track plan, rails, n-well, power-clock bars, transistor rows, pin-access minimums, declared tap spacing, the port order of every cell (`ports`) |

Rule IDs follow the kit's periphery rule documentation (nsd.1 = implant width, nsd.2 = implant
spacing); the kit's KLayout deck prints the same two checks as nsdm.2 / nsdm.1.

## Track plan (one row, y from the cell's bottom edge; x from its left edge)

```
 y (um)
 4.32 ─ ─ ─ ─ ─ ─ ─ ─   VPWR met1 rail 0.48 (3.84..4.32), li1 strap, mcon every site; shared with the row above
 3.91  track 11         (under the rail)
 3.64  ─ pdiff top
 3.23  track 9  ═══════ PCH met2 bar (0.28 wide), DSCRL cells only
 2.64  ─ pdiff bottom (PMOS W = 1.0)
 2.21  track 6  ─────── li1 mid-row route "hi" (poly pads allowed: licon.9 kept to pdiff)
 2.04  ······· n-well edge (n-well drawn 2.04 .. 4.27, 0.19 past the left/right edges)
 1.87  track 5          second access track of input pads
 1.53  track 4  ─────── li1 mid-row route "lo": poly contact pads of the gates
 1.09  ─ ndiff top (NMOS W = 0.65)
 0.85  track 2  ═══════ PCL met2 bar (0.28 wide), DSCRL cells only
 0.44  ─ ndiff bottom
 0.17  track 0          (under the rail)
 0.00 ─ ─ ─ ─ ─ ─ ─ ─   VGND met1 rail 0.48 (-0.24..0.24); shared with the row below
```

- Horizontal tracks: 12 per row, pitch 0.34, offset 0.17 (met1 and li1), so the row is 4.08 um.
- Vertical tracks: pitch 0.46, offset 0: li1 contact columns sit on the site edges, gates half-way
  between them, so a gate pitch is one site (0.46). Site `sc12t` is 0.46 x 4.08, CLASS CORE,
  SYMMETRY Y; rows alternate N / FS and share rails.
- Power-clock bars PCH (track 9) and PCL (track 2) are met2, inset from each cell edge by m2.2/2
  (0.07 um), so two cells of different phase side by side keep 0.14 um between their bars, and
  each lies 0.47 um from the nearest rail edge: they never touch a rail
  or a rail via. met2 is otherwise free over a cell for vertical routing only where no bar runs.
- Implants: logic cells nsdm below the n-well edge, psdm above; tap cells the opposite, pulled
  nsd.2 (0.38) back from the n-well edge so no implant of a tap meets the same implant of a
  neighbour at a corner.

## The layout generator (src/cellaudit/layout/)

One generator draws every cell from its folder `cells/<name>/`: the hand-written schematic
`<name>.spice` (the single source of devices: one `X` line per finger, `d g s b model w= l=`) and a
short `cell.yaml`:

```yaml
cell: nand2_1            # optional library name (default: the folder name)
kind: static             # static | dscrl | physical
schematic: nand2_1.spice # optional, default <folder>.spice
order: {nmos: [XN1, XN2], pmos: [XP1, XP2]}   # optional device-order hint, left to right (ties of width only)
pins: {A: input, B: input, Y: {dir: output, hint: right}}
supplies: [VPWR, VGND]   # optional: the power ports where a cell has fewer than its kind (the tap)
function: {Y: "~(A & B)"}
physical: {type: tap, sites: 2}               # physical cells: tap | fill | decap | tie | diode
sequential: {type: ff, clock: CLK, next_state: "D"}   # flip-flops, latches, clock gates
stage: library           # library (default): in every view; signoff: built and signed off only
search: {beam: 300, keep: 40, tries: 48, spare_sites: 2, escape_margin: 2}   # optional, defaults shown
```

The port order of a cell is declared once, by the library: its `pins` in the order listed, then the power
ports of its kind from template.yaml `ports` (static and physical `VPWR VGND VPB VNB`, DSCRL
`PCH PCL VPWR VGND VPB VNB`) or its own `supplies`. LEF, Verilog, Liberty, CDL and SPICE views
write that order (`cellaudit.library.pin_order`), sign-off and characterisation extract with it,
and LVS compares by position as well as name (src/cellaudit/tools/netgen.py), so the hand-written
schematic's `.subckt` line must list the ports in that order.

`search` bounds the placement search by counts, never by seconds, so a cell comes out the same on
any machine and load (the build cache keeps failures too). The search runs in `make placements`
(`cellaudit place`), not in `make`: what it chooses is a design decision kept beside the cell as
`placement.yaml` (written by that target, never by hand; src/cellaudit/layout/placement_file.py):
the columns left to right with each device's left diffusion net (its flip), the width in sites,
the sites of routing space opened before a column, the router profile and escape margin, and the
count of attempts the search made. `make cells` draws a cell from it with one placement and one
router run (the cells stage of CI: under 20 s on two cores, README.md; the search of every cell about
420 CPU-s, dscrl_xor2_2 alone over 3 CPU-minutes); a placement that no longer fits the schematic or no longer routes is one
line naming the file and `make placements CELLS=<cell>`. `make placements-check` runs the search
again and fails where it finds another placement than the committed one; tests/test_placements.py
does so on a fixed list of cells. `escape_margin` applies to DSCRL cells:
every signal pin gets an access point between the power-clock bars and this many tracks clear of
each (2: a via1 and a met2 stub up to met3 clear both bars, so blocks route without free sites
beside the cells; the generator falls back to 1 when no placement allows 2, and a cell may declare
1 to skip the attempt). Decaps are routed in li1 only: a flow places them after routing.
An antenna diode (`X<name> VNB DIODE sky130_fd_pr__diode_pw2nd_05v5 area= perim=`, a square) is
drawn as an n+ diffusion marked areaid.diode with a licon array and an li1 pin strap.

Modules, each importing only those above it (no cycle; `prims` imports nothing of the package):

| module | what |
|---|---|
| `prims.py` | the shared primitives in nm, every value from this directory: rule distances (contact to gate `l/2 + licon.11 + licon.1/2`, width-step pitch `l + poly.7 + poly.4`, diffusion break, edge clearance), transistor islands, contacts, vias, taps |
| `netlist.py` | the schematic reader (kit MOS models and the n+/p-well diode; nf= refused) |
| `canvas.py` | the drawing surface and the pin views (GDS pin purpose + label on the pin's layer) |
| `frame.py` | the 12-track frame: rails, wells, implants, power-clock bars and the supply/body/clock pin views (VPB on nwell 64/16 + label 64/5, VNB on pwell 122/16 + label 64/59) |
| `place.py` | pairing (same-gate P/N on one column; leftovers in split columns, as a transmission gate), diffusion sharing by chaining neighbours that meet on one net, and a beam search over column orders and device orientations ranked by width in sites, then wiring (the open nets across each column gap), breaks, width |
| `route.py` | the in-cell router: a gate contact for every gate first (a depth-first search keeps them legal against each other and puts same-net neighbours on one track), then a rule-aware A* Steiner search per net over li1/met1 nodes (the 12 tracks x the device and site columns) with mcon and power-clock vias, every candidate shape checked against the rule table (li.3, m1.2, poly.2, poly.4, licon.2/4/9/14, ct.2, via.2, widths at joints, same-net gaps that cannot be bridged); rip-up and reroute with history costs; then each signal pin gets `pin_access.min_warning` on-grid access points (counted as the audit counts them) with a met1 keep-out over them; finally same-net gap bridges, npc merging, minimum areas |
| `laygo_tech.py` | our laygo2 technology: grids and templates with pins (below) |
| `placement_file.py` | the committed placement (cells/<name>/placement.yaml): read and checked, matched to the schematic, written |
| `generate.py` | the pipeline: the committed placement drawn as is; for the search (`cellaudit place`), every try (a placement, the best placements with one or two spare sites, or with a site of routing space opened where the diffusions break) ranked by the width it gives, narrowest first, each routed with up to four cost profiles; the first that routes is kept. `search.tries` bounds the attempts; the cell.yaml `order`, a tie-breaker among placements of one width, is tried even past the bound, so a cell never ends wider than its hint |

A schematic whose devices cannot be placed (W beyond the row, L below poly.1a, a device the
cell.yaml order names but the schematic lacks), a pin that reaches no device or cannot get its
access points, a cell that does not route: one CellAuditError line naming cell and device, net or
pin; `cellaudit build` builds the other cells and exits 1. Results are cached in
build/layout_cache/ by the hash of their inputs and the generator's source.

### What laygo2 0.6.9 does, and what plain gdstk does

| piece | how |
|---|---|
| placement grids `site` (site x row) and `mfg` (manufacturing grid) | laygo2 `PlacementGrid`, from template.yaml `site` and rules.yaml `grid` |
| routing grids `poly`, `li1`, `met1` | laygo2 `RoutingGrid`: horizontal wires on the template's 12 tracks, vertical wires on the manufacturing grid; widths poly.1a / li.1 / m1.1, ends extended by half a width; via of each grid: `pcont`, `mcon`, `via` |
| frame, transistor islands, gate contact, mcon, via | laygo2 `UserDefinedTemplate`s with pins (islands: `C<i>` li1 contact columns and `G<i>` poly gates with their nets; frame: VPWR, VGND, VPB, VNB, PCH, PCL); islands placed left to right, each at `mn.bottom_right` of the one before it in its row plus the rule gap |
| P/N gate lines, every routed wire, every via | `Design.route` / `Design.via` on those grids |
| rule fills (same-net gap bridges, merged npc, minimum-area growths, the poly from a gate's end cap to its contact) | **plain rectangles** appended to the Design: they do not start or end on a track |
| GDS, LEF, pin views | **plain gdstk** (`Canvas`): laygo2's GDS export needs gdspy, not a dependency. A signal pin's view is the li1 piece with its access points and the met1 joined to it through mcons (so the cell's own met1 of that net is pin, not OBS), with a label on each layer |

The vertical routing grid is the manufacturing grid, not a coarser column pitch, because the device
columns move with the gate pitch: 430 nm across a shared contact, 475 nm across a width step, 990 nm
across a diffusion break. Measured (`place.search`, the library's cells): the same column orders
with every gap rounded up to a multiple of 215 nm (the contact-to-gate distance) are 243 -> 265
sites in all, every DSCRL cell 1 or 2 sites wider (dscrl_buf 10 -> 12, dscrl_xor2 15 -> 17).

What sets a DSCRL cell's width is its NMOS row: 8 to 16 NMOS against 2 PMOS (P1/P2 share the
columns of N8/N7), all in one diffusion row. `place.width_bound` gives the width no device order
goes below in this template: two edge clearances (280 nm each), a shared-contact pitch (430 nm)
per column (360 nm across a node that needs no contact; 530 nm beside an L 0.35 lvt P1/P2), and
a 560 nm diffusion break for every pair of odd nodes of the NMOS net graph beyond the first (xor2,
mux2, maj3: four odd nodes, one break forced). `make area` writes it beside every DSCRL cell
(reports/area.md): both buffers, and2, or2 (both flavours), and2_2, maj3_1 and xor2_lvt are built at
the bound, xor2, xor2_2, mux2 and maj3_lvt one site above it, mux2_lvt three; 13 of the 14 DSCRL width
goals (docs/spec.md section 9) lie below the bound, so reaching them needs another template (NMOS devices of one gate net
stacked in one column, say), not another order.
