# tech/sky130: our sky130 technology description

One source of truth for every generator and check. Nothing else in the tree types a rule value
or a layer number.

| file | what |
|---|---|
| `layers.yaml` | the kit's layer names (sky130A.tech `calma` lines) with GDS layer/datatype, and the label and pin purposes |
| `rules.yaml` | the manufacturing grid (0.005 um) and the rule table, keyed by the sky130 rule IDs (li.3, m1.2, nwell.1, LU.2 ...), each value read off `$PDK_ROOT/sky130A/libs.tech/magic/sky130A.tech` |
| `template.yaml` | the splitclock_sc12t template: site, track plan, rails, n-well, power-clock bars, transistor rows, pin-access minimums, declared tap spacing |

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
  they lie 0.99 um (PCH) and 0.47 um (PCL) from the nearest rail edge: they never touch a rail
  or a rail via. met2 is otherwise free over a cell for vertical routing only where no bar runs.
- Implants: logic cells nsdm below the n-well edge, psdm above; tap cells the opposite, pulled
  nsd.2 (0.38) back from the n-well edge so no implant of a tap meets the same implant of a
  neighbour at a corner.
