# Audit run time and memory

Written by `make audit-scale` (src/cellaudit/checks/scale.py): sky130_fd_sc_hd with every check (LEF, GDS, Liberty ss_100C_1v60/tt_025C_1v80/ff_n40C_1v95, Verilog, CDL), and the same library copied 10 times over in every view (cells renamed <cell>_x0 .. _x9; copies written in 24 s, not timed). Runs pinned with `taskset -c 0,1`; the CPU time is that of all the audit's processes (the views worker, two geometry workers, odb).

| library | cells | wall s | CPU s | largest process MB | load avg at start | goal |
|---|---:|---:|---:|---:|---:|---|
| sky130_fd_sc_hd | 433 | 8.95 | 11.36 | 554 | 12.0 | <= 4 s |
| hd x 10 | 4330 | 103.87 | 106.44 | 743 | 12.0 | <= 25 s |

The wall time on a shared machine is stretched by other jobs on the same cores (the load average); the CPU time is not.
