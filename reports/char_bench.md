# Characterisation engine benchmark

Written by `make bench-char` (src/cellaudit/char/bench.py), corner tt_025C_1v80, thresholds 20-80 % slew, 50 % delay; grid 5 slews (0.01, 0.04, 0.15, 0.5, 1.5 ns) x 5 loads (fractions 0.01, 0.04, 0.12, 0.35, 1 of each output's max_capacitance). Machine load average at the end: 9.0 (shared machine: CPU times are inflated by contention).

A table point is one value of one of the four NLDM timing tables (cell_rise, cell_fall, rise_transition, fall_transition) of one arc at one (slew, load) point.

| cell | netlist | arcs |
|---|---|---|
| splitclock_sc12t__inv_1 | ours, RC-extracted | 1 |
| sky130_fd_sc_hd__nand2_1 | kit sky130_fd_sc_hd SPICE netlist (no cell of ours yet) | 2 |
| sky130_fd_sc_hd__a21oi_1 | kit sky130_fd_sc_hd SPICE netlist (no cell of ours yet) | 5 |

| tool | status | simulator runs | wall s | CPU s | table points | table points / CPU-s |
|---|---|---|---|---|---|---|
| cellaudit engine | ok | 1 ngspice run (+1 load-only run to split the cost) | 16.5 | 14.5 | 800 | 55.0 |
| CharLib 1.0.0 (PyPI) | not run (--no-peers) | - | - | - | - | - |
| lctime (PyPI) | not installable here: `pip install lctime` finds no version ("from versions: none") | - | - | - | - | - |

## Our engine: model load against a point

- model and netlist load (the same deck without analyses): 5.5 CPU-s;
- 8 arcs x 25 points = 200 arc-points side by side in one run: 45 CPU-ms per arc-point (11 ms per table point) beyond the load, the probes for max_capacitance and the DC leakage points included;
- so one point costs 0.8 % of a model load: a run per point (as CharLib makes) would cost 124x ours per point.

## Goals

- >= 20 table points per CPU-second on static cells: 55.0 (met).
- >= 3x the faster of lctime and CharLib: not measurable: neither peer produced a table here (UNMET as a figure: no ratio).

## What CI pays for the library of issue 13

- the 66 static cells of issue 13 as sky130_fd_sc_hd netlists, one corner (tt_025C_1v80), batches of 8 arcs, a LocalCluster of 2 workers: 253 arcs, 6325 arc-points, 35 ngspice runs, 833 CPU-s, wall 503 s;
- RC extraction: inv_1, inv_2, inv_4, buf_1, buf_2 ours (RC-extracted) 10.7 CPU-s against the kit's pre-layout netlists 9.7 CPU-s: 1.24x per arc-point beyond the model loads;
- so one corner of the target library on RC-extracted cells: about 989 CPU-s, 8.2 min on 2 cores; all 7 shipped corners: 6922 CPU-s, 57.7 min on 2 cores (DSCRL cells and extraction not included).
