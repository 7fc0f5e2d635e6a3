# Characterisation engine benchmark

Written by `make bench-char` (src/cellaudit/char/bench.py), corner tt_025C_1v80, thresholds 20-80 % slew, 50 % delay; grid 5 slews (0.01, 0.04, 0.15, 0.5, 1.5 ns) x 5 loads (fractions 0.01, 0.04, 0.12, 0.35, 1 of each output's max_capacitance). Machine load average at the end: 2.9 (shared machine: CPU times are inflated by contention).

A table point is one value of one of the four NLDM timing tables (cell_rise, cell_fall, rise_transition, fall_transition) of one arc at one (slew, load) point.

| cell | netlist | arcs |
|---|---|---|
| splitclock_sc12t__inv_1 | ours, RC-extracted | 1 |
| splitclock_sc12t__nand2_1 | ours, RC-extracted | 2 |
| splitclock_sc12t__a21oi_1 | ours, RC-extracted | 5 |

| tool | status | simulator runs | wall s | CPU s | table points | table points / CPU-s |
|---|---|---|---|---|---|---|
| cellaudit engine | ok | 1 ngspice run (+1 load-only run to split the cost) | 19.6 | 9.1 | 800 | 87.5 |
| CharLib 1.0.0 (PyPI) | failed (exit 1): IndexError: prop_in_out | 3 simulations started | 84.8 | 48.9 | 0 | 0 |
| lctime (PyPI) | not installable here: `pip install lctime` finds no version ("from versions: none") | - | - | - | - | - |

## Our engine: model load against a point

- model and netlist load (the same deck without analyses): 0.3 CPU-s;
- 8 arcs x 25 points = 200 arc-points side by side in one run: 44 CPU-ms per arc-point (11 ms per table point) beyond the load, the probes for max_capacitance and the DC leakage points included;
- so one point costs 16.6 % of a model load: a run per point (as CharLib makes) would cost 7x ours per point.

## Goals

- >= 20 table points per CPU-second on static cells: 87.5 (met).
- >= 3x the faster of lctime and CharLib: not measurable: neither peer produced a table here (UNMET as a figure: no ratio).

## What CI pays for the library's static target set

- the 65 static cells of the target set as sky130_fd_sc_hd netlists, one corner (tt_025C_1v80), 1 cell a run, a LocalCluster of 2 workers: 253 arcs, 6325 arc-points, 65 ngspice runs, 427 CPU-s, wall 361 s;
- RC extraction: inv_1, inv_2, inv_4, buf_1, buf_2 ours (RC-extracted) 4.7 CPU-s against the kit's pre-layout netlists 3.1 CPU-s: 1.84x per arc-point beyond the model loads;
- so one corner of the target library on RC-extracted cells: about 770 CPU-s, 6.4 min on 2 cores; all 6 shipped corners: 4622 CPU-s, 38.5 min on 2 cores (DSCRL cells and extraction not included).

## CharLib as shipped

CharLib ran 3 simulations of the first grid point in 49 CPU-s and stopped: failed (exit 1): IndexError: prop_in_out. Its PySpice `ngspice-shared` backend (PyPI PySpice 1.5) hands back no `.measure` results, so every delay read fails (CharLib issue #26; the fix is an unmerged PySpice pull request, #347). Its `ngspice-subprocess` backend fails earlier on ngspice-45's output. Each of its simulations is a new circuit (models loaded again) whose span is 10000x the input ramp at a step of a quarter of the smallest ramp, so its larger slews would need millions of time steps a point: only the first grid point was asked of it.
