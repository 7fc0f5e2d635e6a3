# UNMET: figures we set ourselves and have not met

One row per figure short of its goal: what, the goal, the measured value, where it was measured
(the report or run), and the source that wrote the row (the make target or command that measures
it again). Written through `cellaudit.unmet` only; `.ci/run` prints this list every run and
`make release` refuses to tag while it holds a row.

| figure | goal | measured | where | source |
|---|---|---|---|---|
| CI wall time (bash .ci/run, 2 cores) | <= 30 min | 42.1 min (c89b830, 200 tests) | closing note of stop 10 (issue 8) | .ci/run on a fresh clone, taskset -c 0,1 |
