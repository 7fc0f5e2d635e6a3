# flow/platform/splitclock_sc12t: the OpenROAD-flow-scripts platform of our library

Point ORFS at it; nothing is copied into $FLOW_HOME:

```sh
make cells                                    # build/gds/splitclock_sc12t.gds, the cells' GDS
.venv/bin/python -m cellaudit.realblock.platform prepare --build build   # the GDS step's layer map
make -f $FLOW_HOME/Makefile DESIGN_CONFIG=$PWD/flow/real/gcd_sc12t/config.mk WORK_HOME=$PWD/build/x
```

A design config of its own sets `PLATFORM = splitclock_sc12t` and `PLATFORM_DIR` to this folder
(flow/real/gcd_sc12t/config.mk does). `make real-blocks` does all of it and signs the result off.

| file | what |
|---|---|
| `config.mk` | the kit's tech LEF (sky130_fd_sc_hd__nom.tlef) under our LEF `lib/splitclock_sc12t.lef`, Liberty `lib/splitclock_sc12t__tt_025C_1v80.lib` (the other shipped corners, `lib/splitclock_sc12t__<corner>.lib`, are read by the sign-off STA), our GDS from `build/gds`, DONT_USE for every DSCRL cell (`splitclock_sc12t__dscrl_*`: they run on the 4-phase power clock), fill cells fill_1/2/4, tap cell tap_1, tie cell conb_1 (HI/LO), buf_2 as the minimum buffer |
| `make_tracks.tcl` | li1/met1/met2 tracks of the template (tech/sky130/template.yaml): 0.17 + 0.34 n above each row edge (12 tracks in a 4.08 um row), vertical tracks on the 0.46 um site edges, both from the core's lower-left corner; met3-met5 from the tech LEF |
| `tapcell.tcl` | `tapcell -distance` from the tap reach rules LU.2/LU.3 and the template's tap pitch (cellaudit.block.run.tap_distance) |
| `pdn.tcl` | VPWR/VGND: met1 follow-pins of the template's rail width, met4/met5 straps at sky130hd's pitches, pins on met5 |
| `setRC.tcl` | per-layer R and C read at run time from the kit's OpenRCX rules (`$RCX_RULES`, sky130A's `rules.openrcx.sky130A.nom.calibre`: its `*.spef_extractor` files give about half the capacitance), via R from the tech LEF |
| `splitclock_sc12t.lyt` | KLayout technology of the GDS step, without layer numbers |
| `splitclock_sc12t.lyp` | layer properties, generated from tech/sky130/layers.yaml (`python -m cellaudit.realblock.platform lyp --write`; a test checks it) |

The values config.mk takes from the repository (SC12T_TAP_DISTANCE, SC12T_RAIL_WIDTH,
SC12T_TRACK_*) come from `python -m cellaudit.realblock.platform make-vars`; the GDS step's
LEF/DEF layer map (`GDS_LAYER_MAP`, build/real_blocks/platform/splitclock_sc12t.map) is written
from tech/sky130/layers.yaml by `... platform prepare`, with the block's pin shapes on the drawing
layers too so the DRC decks see their metal.

Needs of ORFS the Liberty must meet: CTS reads `max_capacitance` on every buffer output
(CTS-0111 "No max capacitance found for cell" without it), and synthesis needs flip-flops.
