# Audit run time and memory

Written by `make audit-scale` (src/cellaudit/checks/scale.py): sky130_fd_sc_hd with every check (LEF, GDS, Liberty ss_100C_1v60/tt_025C_1v80/ff_n40C_1v95, Verilog, CDL), and the same library copied 10 times over in every view (cells renamed <cell>_x0 .. _x9; copies written in 23 s, not timed). Runs pinned with `taskset -c 0,1`; the CPU time is that of all the audit's processes (the views worker, two geometry workers, odb); the memory is the largest resident set of one of them.

| library | cells | wall s | CPU s | largest process MB | load avg at start | goal |
|---|---:|---:|---:|---:|---:|---|
| sky130_fd_sc_hd | 433 | 12.63 | 12.26 | 554 | 8.8 | <= 4 s |
| hd x 10 | 4330 | 71.92 | 104.00 | 743 | 9.5 | <= 25 s |

The wall time on a shared machine is stretched by other jobs on the same cores (the load average); the CPU time is not.
