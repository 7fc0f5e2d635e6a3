# UNMET: figures we set ourselves and have not met

One row per figure short of its goal: what, the goal, the measured value, where it was measured
(the report or run), and the source that wrote the row (the make target or command that measures
it again). Written through `cellaudit.unmet` only; `.ci/run` prints this list every run and
`make release` refuses to tag while it holds a row.

| figure | goal | measured | where | source |
|---|---|---|---|---|
| CI wall time (bash .ci/run, 2 cores) | <= 30 min | 42.1 min (c89b830, 200 tests) | closing note of stop 10 (issue 8) | .ci/run on a fresh clone, taskset -c 0,1 |
| gcd: core area | core area <= 1.6x sky130hd's | not measured (gcd_sc12t failed: gcd_sc12t: orfs: step yosys failed: ERROR: FF gcd.ctrl.state.out[1]$_DFF_P_ (type $_DFF_P_) cannot be legalized: D flip-flops are not supported) | reports/real_blocks.md (gcd) | make real-blocks |
| gcd: clock period at tt | clock period at tt <= 1.15x sky130hd's | not measured (gcd_sc12t failed: gcd_sc12t: orfs: step yosys failed: ERROR: FF gcd.ctrl.state.out[1]$_DFF_P_ (type $_DFF_P_) cannot be legalized: D flip-flops are not supported) | reports/real_blocks.md (gcd) | make real-blocks |
| gcd: total power at tt, same input activity | total power at tt, same input activity <= 1.2x sky130hd's | not measured (gcd_sc12t failed: gcd_sc12t: orfs: step yosys failed: ERROR: FF gcd.ctrl.state.out[1]$_DFF_P_ (type $_DFF_P_) cannot be legalized: D flip-flops are not supported) | reports/real_blocks.md (gcd) | make real-blocks |
