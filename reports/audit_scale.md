# Audit run time and memory

Written by `make audit-scale` (src/cellaudit/checks/scale.py): sky130_fd_sc_hd with every check (LEF, GDS, Liberty ss_100C_1v60/tt_025C_1v80/ff_n40C_1v95, Verilog, CDL), and the same library copied 10 times over in every view (cells renamed <cell>_x0 .. _x9; copies written in 21 s, not timed). Runs pinned with `taskset -c 2,3`; the CPU time is that of all the audit's processes (the views worker, two geometry workers, odb); the memory is the largest resident set of one of them.

| library | cells | wall s | CPU s | largest process MB | load avg at start | goal |
|---|---:|---:|---:|---:|---:|---|
| sky130_fd_sc_hd, every check | 433 | 6.40 | 11.47 | 149 | 2.4 | <= 4 s |
| hd x 10, every check | 4330 | 60.15 | 106.11 | 731 | 3.0 | <= 25 s |
| sky130_fd_sc_hd, the six placement checks | 433 | 5.71 | 8.70 | 141 | 5.3 |  |
| hd x 10, the six placement checks | 4330 | 46.06 | 72.46 | 691 | 5.4 |  |

The six placement checks (abutment, pin_access, grid, wells, lef_vs_gds, pclk_rails) are the audit before issue 19 (which measured 3.3 s for hd and 28-44 s for the tenfold copy on two cores), here with pin access the way OpenROAD generates it. The wall time on a shared machine is stretched by other jobs on the same cores (the load average), the CPU time less so.
