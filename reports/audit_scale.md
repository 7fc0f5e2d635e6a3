# Audit run time and memory

Written by `make audit-scale` (src/cellaudit/checks/scale.py): sky130_fd_sc_hd with every check (LEF, GDS, Liberty ss_100C_1v60/tt_025C_1v80/ff_n40C_1v95, Verilog, CDL), and the same library copied 10 times over in every view (cells renamed <cell>_x0 .. _x9; copies written in 12 s, not timed). Each run 3 times, the four in turn, pinned with `taskset -c 0,1`; the CPU time is that of all the audit's processes (the views worker, two geometry workers, odb); the memory is the largest resident set of one of them; "others" is the CPU time other processes of the machine took on the pinned cores during the run (the machine is shared).

| library | cells | wall s, median | wall s, each run | CPU s, median | largest process MB | load avg at start | others' CPU s on the cores, median | goal |
|---|---:|---:|---|---:|---:|---:|---:|---|
| sky130_fd_sc_hd, every check | 433 | 2.88 | 2.76, 3.01, 2.88 | 5.45 | 184 | 6.2 | 0.01 | <= 4 s |
| hd x 10, every check | 4330 | 22.42 | 22.42, 22.35, 22.70 | 43.26 | 821 | 6.3 | 0.01 | <= 25 s |
| sky130_fd_sc_hd, the six placement checks | 433 | 2.16 | 2.30, 2.04, 2.16 | 3.84 | 177 | 5.9 | 0.01 |  |
| hd x 10, the six placement checks | 4330 | 14.92 | 14.61, 14.92, 15.78 | 28.29 | 742 | 5.9 | 0.01 |  |

The six placement checks (abutment, pin_access, grid, wells, lef_vs_gds, pclk_rails) are the audit before its run time had a goal (docs/spec.md section 9; it measured 3.3 s for hd and 28-44 s for the tenfold copy on two cores then), here with pin access the way OpenROAD generates it. The wall time on a shared machine is stretched by other jobs on the same cores (the load average), the CPU time less so.
