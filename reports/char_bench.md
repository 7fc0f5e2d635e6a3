# Characterisation engine benchmark

Written by `make bench-char` (src/cellaudit/char/bench.py), corner tt_025C_1v80, thresholds 20-80 % slew, 50 % delay; grid 5 slews (0.01, 0.04, 0.15, 0.5, 1.5 ns) x 5 loads (fractions 0.01, 0.04, 0.12, 0.35, 1 of each output's max_capacitance). Machine load average at the end: 10.4 (shared machine: CPU times are inflated by contention).

A table point is one value of one of the four NLDM timing tables (cell_rise, cell_fall, rise_transition, fall_transition) of one arc at one (slew, load) point.

| cell | netlist | arcs |
|---|---|---|
| splitclock_sc12t__inv_1 | ours, RC-extracted | 1 |
| sky130_fd_sc_hd__nand2_1 | kit sky130_fd_sc_hd SPICE netlist (no cell of ours yet) | 2 |
| sky130_fd_sc_hd__a21oi_1 | kit sky130_fd_sc_hd SPICE netlist (no cell of ours yet) | 5 |

| tool | status | simulator runs | wall s | CPU s | table points | table points / CPU-s |
|---|---|---|---|---|---|---|
| cellaudit engine | ok | 1 ngspice run (+1 load-only run to split the cost) | 15.8 | 14.1 | 800 | 56.8 |
| CharLib 1.0.0 (PyPI) | failed (exit 1): IndexError: prop_in_out | 3 simulations started | 63.4 | 63.2 | 0 | 0 |
| lctime (PyPI) | not installable here: `pip install lctime` finds no version ("from versions: none") | - | - | - | - | - |

## Our engine: model load against a point

- model and netlist load (the same deck without analyses): 5.9 CPU-s;
- 8 arcs x 25 points = 200 arc-points side by side in one run: 41 CPU-ms per arc-point (10 ms per table point) beyond the load, the probes for max_capacitance and the DC leakage points included;
- so one point costs 0.7 % of a model load: a run per point (as CharLib makes) would cost 145x ours per point.

## Goals

- >= 20 table points per CPU-second on static cells: 56.8 (met).
- >= 3x the faster of lctime and CharLib: not measurable: neither peer produced a table here (UNMET as a figure: no ratio).

## What CI pays for the library of issue 13

- the 66 static cells of issue 13 as sky130_fd_sc_hd netlists, one corner (tt_025C_1v80), batches of 8 arcs, a LocalCluster of 2 workers: 253 arcs, 6325 arc-points, 35 ngspice runs, 760 CPU-s, wall 512 s;
- RC extraction: inv_1, inv_2, inv_4, buf_1, buf_2 ours (RC-extracted) 9.6 CPU-s against the kit's pre-layout netlists 8.2 CPU-s: 1.61x per arc-point beyond the model loads;
- so one corner of the target library on RC-extracted cells: about 1096 CPU-s, 9.1 min on 2 cores; all 7 shipped corners: 7671 CPU-s, 63.9 min on 2 cores (DSCRL cells and extraction not included).

## CharLib as shipped

CharLib ran 3 simulations of the first grid point in 63 CPU-s and stopped: failed (exit 1): IndexError: prop_in_out. Its PySpice `ngspice-shared` backend (PyPI PySpice 1.5) hands back no `.measure` results, so every delay read fails (CharLib issue #26; the fix is an unmerged PySpice pull request, #347). Its `ngspice-subprocess` backend fails earlier on ngspice-45's output. Each of its simulations is a new circuit (models loaded again) whose span is 10000x the input ramp at a step of a quarter of the smallest ramp, so its larger slews would need millions of time steps a point: only the first grid point was asked of it.
