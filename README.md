# splitclock-cellaudit

A Python QA kit for standard-cell libraries on SKY130: "is this cell set safe to place before
anyone routes it?" It is proven on our own library, `splitclock_sc12t`: a 12-track template with
static core cells and DSCRL (dual-swing charge recovery logic) adiabatic cells driven by the
asymmetric 4-phase power clock (PCH1, PCL1, PCH2, PCL2) of "A New Type of Power Clock for DSCRL
Adiabatic Circuit" (Luo et al., 2002), section 2. What the library is, the operating points and
corners it runs at, and every gate's limit are docs/spec.md's; `make spec-check` (and
tests/test_spec.py) holds the flows to it.

## Set-up (a fresh machine)

Needs `python3` 3.11 (the version `pyproject.toml` declares), `PDK_ROOT` pointing at a directory
holding `sky130A`, and these tools on `PATH` (the versions are the ones the times below were
measured with; `make env-test` checks them all at once):

<!-- tools: the rows below are compared with cellaudit.env.TOOLS by tests/test_entry_points.py -->
| tool | for | version seen |
|---|---|---|
| magic | DRC and extraction | 8.3.629 |
| netgen | LVS | 1.5.321 |
| klayout | the kit's DRC deck | 0.30.8 |
| ngspice | simulation and characterisation | 45 |
| openroad | LEF reading in the audit, block place and route | 26Q2 |
| sta | OpenSTA timing of the Liberty views | 3.1.0 |
| yosys | synthesis and the DSCRL mapper | 0.69 |
| iverilog | function tests against the Verilog models | 13.0 |
| setarch | Magic run the same way every time (util-linux) | 2.41.5 |

```sh
make        # venv from pyproject.toml, build every cell and view, run sign-off and the audit
make test   # the tests (pytest), which include sign-off of every cell and the damaged copies
```

Time on two cores (a fresh clone of 7cbd675 on 2026-12-18, `CI=true taskset -c 0,1 bash .ci/run`
with an empty HOME on an otherwise idle machine; from the stage table `.ci/run` prints): `make`
about 4 min (venv, 97 cells drawn 13 s from their committed placements, cells/*/placement.yaml;
sign-off of every cell 189 s, one Magic extraction each, audit 1 s); `make test` 35.3 min in all
(2117 s: the same, then pytest 1896 s, 799 tests, 3565 CPU-s; the arc resim gate 140 CPU-s of
it). The run before, a clone of ed25d0f, took 31.3 min (1876 s, 782 tests) on the same machine;
a clone of c5c878f 35.5 min (2127 s): its speed varies between runs.
pytest holds the Liberty of 30 (cell,
corner) pairs regenerated, 10 sample cells each at tt and two more shipped corners, and the input
key of every cell-corner checked; every DSCRL cell characterised at the typical corner (the other
corners read from the committed lib/*.lib), with the sample in one engine run without the cache
(tests/liberty_session.py); one arc of every cell with timing groups (89) re-simulated at one
table point against the committed tables, within 10 % (tests/test_resim.py, build/resim/arcs.md;
docs/spec.md 6.8 arc resim); allcells
and adder4 routed and signed off, gcd on both platforms, counter16 and the hd adder4 through ORFS;
the damaged copies: every cell's LVS against copies just past and just inside the netgen setup's
size tolerance and with two ports swapped, build/lvs_damage/table.md; the one extraction's per-net
check against damaged RC netlists, and every contact that alone joins two labelled pieces of a
pin removed in turn (tests/test_extraction.py, tests/test_split_pins.py); the fail-closed sign-off
cases; the placement search again on a fixed list of cells (tests/test_placements.py). The
characterisation and the routed blocks are made in background worker processes from the start
while the other tests run (tests/background.py, conftest.py; the tests that read them run last,
`pytest` prints their CPU and wall seconds); each test's CPU seconds are in build/pytest.xml and
the 15 slowest tests in the `.ci/run` list. UNMET.md holds the 30-minute goal. `make placements`
(the search for every cell) costs about 420 CPU-s (`make placements-check`, 3 min on 6 cores).
`make liberty` (every cell at the five shipped corners) costs 13368 CPU-s, about 2670 a corner
(reports/liberty_run.txt). It was last regenerated on 2026-12-18, when the deck writers learned to
run one grid point (char/static_char.py, char/static_seq.py) and the DSCRL re-simulation left
char/dscrl_lib.py, which changed every input key: every cell simulated again at every corner
(2228 s wall on 6 workers; 1285 results computed, the 79 typical-corner results the other corners
take their load axes from read back from the cache), every number equal to the tables before.

`make` creates `.venv/` from `pyproject.toml`; all build output goes under `build/` (never committed).
Every entry point checks its tools and the kit before any work and stops with one line
(`cellaudit <command>: error: ...`, exit 2) when something is missing.

## What is where

| path | what |
|---|---|
| `docs/spec.md` | the specification: template, cells, DSCRL operating points, corners and their RC pairs, views and Liberty conventions, sign-off gates and tolerances, the audit's checks, the blocks' SDC and floorplans, figures of merit; each value once, with the place a flow holds it (`make spec-check`); `make spec-unmet` lists its requirements not built in UNMET.md |
| `tech/sky130/` | our sky130 description: layer map, rule table keyed by rule ID, the 12-track template and its track plan (README there) |
| `cells/<name>/` | one folder per cell: `<name>.spice` (hand-written schematic, the single source of devices), `cell.yaml` (kind, pins, function, `sequential:` for registers, latches and the clock gate, optional device-order hints, stage; format in tech/sky130/README.md) and, for a cell with transistors, `placement.yaml`: the placement the width-ranked search chose (written by `make placements`, drawn as is by `make cells`). The port order every view, extraction and LVS uses is declared by the library: the pins in cell.yaml order, then the kind's power ports (tech/sky130/template.yaml `ports`). 97 cells, every one built, signed off and in the library views (LEF, Verilog, Liberty, CDL, SPICE, library GDS): 15 inverters and buffers, 8 physical cells (tie, tap, fill, decap, diode), 50 logic gates, 10 registers, latch and clock gate, 14 DSCRL cells (docs/spec.md section 2); `stage: signoff` keeps a new cell out of the views until it is characterised |
| `src/cellaudit/layout/` | the one layout generator (every cell from schematic + cell.yaml): laygo2 technology from tech/sky130, placer, in-cell router |
| `src/cellaudit/views/` | LEF and Verilog writers |
| `src/cellaudit/tools/` | one thin wrapper per tool (magic, netgen, klayout, ngspice, openroad, yosys, iverilog, ORFS) with timeouts and logs under build/ |
| `src/cellaudit/dscrl_map/` | `cellaudit dscrl-map`: a combinational Verilog design onto the DSCRL cells (Yosys + ABC, levels, balancing buffers, fan-out sizing, phase check, Icarus self-check) |
| `flow/<block>/` | OpenROAD block configs; a mapped design names its source with `DSCRL_MAP_SOURCES`, its sky130_fd_sc_hd twin is `hd/config.mk` (ORFS) |
| `designs/` | the RTL the flows use: `dscrl_map/` the combinational designs `make dscrl-map` maps and the mapped blocks route (adder4, cmp8, mul4), `real/counter16.v` the register test design of `make real-blocks` |
| `src/cellaudit/signoff/` | DRC between taps and in an abutment array; the one extraction of each cell (`extraction.py`: one Magic run gives the LVS, plain C and RC netlists, kept in `build/extract/<cell>/<key>` and read by sign-off, `make liberty`, the sweeps and the tests; the RC netlist counts each capacitance once, checked net by net against the plain netlist; `extract unique` keeps same-labelled unconnected pieces apart and a split pin fails the cell: docs/spec.md 6.6); LVS by position and name in the declared port order, the RC function test, `build/signoff/summary.json`; fails closed (a missing GDS or cell.yaml, an empty count, a report without a result, a deck ngspice refuses: one line naming the cell and the step) |
| `src/cellaudit/checks/` | the audit kit (six placement-safety checks), see docs/audit.md |
| `src/cellaudit/char/` | power-clock generator and ngspice benches (DSCRL) |
| `lib/` | the committed views: LEF and Verilog (regenerated by `make`), CDL and SPICE, one Liberty per shipped corner (`make liberty`) |
| `reports/` | short committed reports, regenerated by make targets |

Command line: `.venv/bin/cellaudit --help` (`build`, `place`, `signoff`, `audit`, `area`, `liberty`, `dscrl-map`).

```sh
cellaudit dscrl-map DESIGN.v [MORE.v ...] --top TOP --out DIR   # DIR/TOP_dscrl.v, DIR/TOP_dscrl.json, self-check
```

Other make targets (each rewrites its committed report from a fresh run):

| target | what |
|---|---|
| `make audit` / `make audit-hd` | the audit's nine checks (placement safety and view consistency) on our library / on sky130_fd_sc_hd (reports/audit_sky130_fd_sc_hd.md, docs/audit.md) |
| `make audit LEF=cells.lef GDS=cells.gds [LIB="a.lib b.lib"] [VERILOG=cells.v]` | the same checks on any library, over the kit's tech LEF found from $PDK_ROOT; reports in build/audit_other (exit 0 clean, 1 findings, 2 bad input) |
| `make placements [CELLS=glob]` / `make placements-check` | the width-ranked placement search (counted in tries) for every cell with transistors: rewrites cells/*/placement.yaml / writes nothing and fails where the search finds another placement than the committed one |
| `make area` | reports/area.md: LEF areas beside the hd cells |
| `make liberty` | characterise every cell (combinational: NLDM arcs per sensitisation; registers, latch, clock gate: char/static_seq.py, clock-to-output, setup/hold/recovery/removal by bisection, pulse widths) on its RC-extracted netlist and rewrite lib/*.lib at the shipped corners of tech/sky130/operating_points.yaml (five of the kit's: tt_025C_1v80, ss_100C_1v60, ff_n40C_1v95, tt_100C_1v80, ff_100C_1v95; ss_n40C_1v60 and ss_n40C_1v28 are left out, their reasons stated there; register bench frames stretch with each corner's probed slow-down) (our engine, src/cellaudit/char/engine.py: ngspice batches on Dask, cached under build/char/cache; `cellaudit liberty --scheduler ADDRESS` runs on any Dask scheduler), cost in reports/liberty_run.txt |
| `make views` | lib/splitclock_sc12t.cdl and lib/splitclock_sc12t.spice from the hand-written schematics |
| `make bench-char` | our engine beside CharLib/lctime on inv_1, nand2_1, a21oi_1 (reports/char_bench.md; installs `.[bench]`) |
| `make static-vs-hd` | every static cell beside its sky130_fd_sc_hd peer, and our characteriser on kit netlists against the kit's Liberty (reports/static_vs_hd.md) |
| `make resim` | one arc of every cell with timing groups re-simulated by the engine at one table point (a fixed rule over the sorted cells: corner, arc and point, docs/spec.md 6.8) against lib/*.lib, delay and transition within 10 %, a DSCRL cell's energies within 1 %; build/resim/arcs.md; one line a cell that fails or cannot be checked |
| `make sweep`, `make datasheet` | CL sweep of every DSCRL cell (the one DSCRL bench, src/cellaudit/char/dscrl_bench.py) beside inv_1 and hd inv_1 at full and equal swing (reports/cl_sweep.csv/png, on 2 cores); reports/datasheet.md (energy per evaluation against static CMOS) |
| `make dscrl-rc` | RC function test of every DSCRL cell at tt and ss, buffer energy RC beside schematic (reports/dscrl_buf.md) |
| `make dscrl-sim`, `make bench-sim` | DSCRL buffer VDL sweep at every corner and VDH - 5 % (the VDL with margin), function, energy (reports/dscrl_buf_sim.md); simulation timing |
| `make block` | the OpenROAD blocks in flow/ (allcells, adder4), merged-GDS sign-off, power-clock check (reports/blocks.md) |
| `make dscrl-map` | `cellaudit dscrl-map` on every design of designs/dscrl_map (phase check, self-check) |
| `make dscrl-blocks` | mapped blocks (adder4, cmp8) routed and signed off, the same designs on sky130_fd_sc_hd through ORFS, ngspice energy per operation side by side (reports/dscrl_blocks.md) |
| `make dscrl-power` | the routed adder4: OpenSTA report_power (OpenRCX SPEF, the committed typical Liberty or `DSCRL_POWER_LIB=...`) against the ngspice steady-state energy per operation of its Magic-extracted GDS, unconstrained DSCRL inputs, slew / capacitance violators (reports/dscrl_power.md) |
| `make phase2` | 4- vs 6-phase clock and the Eq. (1) fit, C_INT and the node residue of every DSCRL cell against its simulated flip energy (reports/phase2.md) |
| `make real-blocks` | ORFS's gcd and counter16 (designs/real/counter16.v, the register test design) on our ORFS platform (flow/platform/splitclock_sc12t) and on sky130hd, to the end, signed off on the merged GDS (Magic, KLayout, LVS, equivalence, STA at every corner, counter16 also 1000 cycles of the routed netlist against the RTL in Icarus); reports/real_blocks.md |

## Packages

Python packages come from `pyproject.toml` only: gdstk (layout), klayout (LEF/GDS reading, XOR),
numpy, pyyaml, jsonschema, matplotlib, laygo2 0.6.9 (technology, templates, grids, route/via of
every cell), dask + distributed (the characterisation engine's scheduler), pytest; `.[bench]` adds
CharLib and PySpice for `make bench-char` only.
