# Audit run time and memory

Written by `make audit-scale` (src/cellaudit/checks/scale.py): sky130_fd_sc_hd with every check (LEF, GDS, Liberty ss_100C_1v60/tt_025C_1v80/ff_n40C_1v95, Verilog, CDL), and the same library copied 10 times over in every view (cells renamed <cell>_x0 .. _x9; copies written in 10 s, not timed). Each run 3 times, the four in turn, pinned to the two least busy cores of the machine, picked before each run; the CPU time is that of all the audit's processes (the views worker, two geometry workers, odb); the memory is the largest resident set of one of them; "others" is the CPU time other processes of the machine took on the pinned cores during the run (the machine is shared).

| library | cells | wall s, median | wall s, each run | CPU s, median | largest process MB | load avg at start | others' CPU s on the cores, median | goal |
|---|---:|---:|---|---:|---:|---:|---:|---|
| sky130_fd_sc_hd, every check | 433 | 2.11 | 2.80, 2.11, 2.07 | 4.03 | 177 | 7.6 | 0.03 | <= 4 s |
| hd x 10, every check | 4330 | 17.26 | 25.13, 16.85, 17.26 | 33.50 | 809 | 7.6 | 0.79 | <= 25 s |
| sky130_fd_sc_hd, the six placement checks | 433 | 1.66 | 1.86, 1.65, 1.66 | 3.01 | 170 | 7.3 | 0.09 |  |
| hd x 10, the six placement checks | 4330 | 12.07 | 13.10, 11.61, 12.07 | 22.92 | 730 | 7.3 | 0.18 |  |

The six placement checks (abutment, pin_access, grid, wells, lef_vs_gds, pclk_rails) are the audit before issue 19 (which measured 3.3 s for hd and 28-44 s for the tenfold copy on two cores), here with pin access the way OpenROAD generates it. The wall time on a shared machine is stretched by other jobs on the same cores (the load average), the CPU time less so.
