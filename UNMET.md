# UNMET: figures we set ourselves and have not met

One row per figure short of its goal: what, the goal, the measured value, where it was measured
(the report or run), and the source that wrote the row (the make target or command that measures
it again). Written through `cellaudit.unmet` only; `.ci/run` prints this list every run and
`make release` refuses to tag while it holds a row.

| figure | goal | measured | where | source |
|---|---|---|---|---|
| DSCRL cell widths (sites) | each at least 15 % narrower than its first width at 0310ebe (and2_1 12, and2_2 15, and2_lvt_1 12, buf_1 10, buf_lvt_1 10, maj3_1 20, maj3_lvt_1 20, mux2_1 17, mux2_lvt_1 17, or2_1 12, or2_lvt_1 12, xor2_1 15, xor2_2 19, xor2_lvt_1 17) | 14 of 14 miss: and2_1 11 (goal 10, bound 11), and2_2 14 (goal 12, bound 14), and2_lvt_1 12 (goal 10, bound 12), buf_1 9 (goal 8, bound 9), buf_lvt_1 10 (goal 8, bound 10), maj3_1 18 (goal 17, bound 18), maj3_lvt_1 19 (goal 17, bound 18), mux2_1 17 (goal 14, bound 14), mux2_lvt_1 18 (goal 14, bound 15), or2_1 11 (goal 10, bound 11), or2_lvt_1 12 (goal 10, bound 12), xor2_1 15 (goal 12, bound 14), xor2_2 18 (goal 16, bound 17), xor2_lvt_1 15 (goal 14, bound 15); 13 of them cannot reach the goal in the one-row template (bound above goal) | reports/area.md (LEF widths / 0.46 um; bound from layout.place.width_bound) | make area |
| static cells: pre-layout worst-arc delay against the hd peer at fo4 and drive loads | within +-15% | 28 of 75 cells miss: and2_1, and2_2, and3_1, and3_2, and4_1, and4_2, clkbuf_4, clkbuf_8, dfstp_1, dfxtp_1, dfxtp_2, dfxtp_4, dlxtp_1, edfxtp_1, fa_1, inv_1, maj3_1, mux2_1, mux2_2, nand4_2, nor2_4, or2_1, or3_1, or3_2, or4_1, or4_2, xnor2_1, xnor2_2 | reports/sizing_prelayout.md | make sizing |
| characterisation engine speed against lctime and CharLib | >= 3x the faster peer's table points per CPU-second | no ratio: neither produced a table (CharLib: failed (exit 1): IndexError: prop_in_out; lctime: not installable) | reports/char_bench.md | make bench-char |
| DSCRL C_INT and node residue from one definition (phase2_params.node_charge): term 3 once a flip against the simulated flip energy | within 25% for every DSCRL cell | dscrl_and2 0.676x, dscrl_and2_2 0.713x, dscrl_and2_lvt 0.534x, dscrl_buf 0.738x, dscrl_buf_lvt 0.508x, dscrl_maj3 0.739x, dscrl_maj3_lvt 0.460x, dscrl_mux2 0.659x, dscrl_mux2_lvt 0.420x, dscrl_or2 0.652x, dscrl_or2_lvt 0.475x, dscrl_xor2_2 0.736x, dscrl_xor2_lvt 0.562x | reports/phase2.md | make phase2 |
| static cells: area against the hd peer | <= 1.5x | 20 cells miss: a21oi_1, and3_1, buf_1, buf_2, clkbuf_1, clkbuf_2, clkinv_1, clkinv_2, inv_2, maj3_1, mux2_2, nand2_1, nand3_1, nor2_1, nor3_1, o21ai_1, o22ai_1, or2_2, or3_1, tap_1 | reports/static_vs_hd.md | make static-vs-hd |
| static cells: delay against the hd peer at 2 points | within +-15 % | 32 cells miss: a21o_1, and2_1, and2_4, and3_1, and3_2, and4_1, and4_2, buf_1, buf_2, buf_4, buf_8, clkbuf_1, fa_1, ha_1, inv_1, maj3_1, mux2_1, mux2_2, nand2_1, nand4_1, nor2_1, nor4_1, o211ai_1, o21a_1, or2_1, or2_2, or3_1, or3_2, or4_1, xnor2_2, xor2_1, xor2_2 | reports/static_vs_hd.md | make static-vs-hd |
| sequential cells: clock-to-output against the hd peer | within +-15 % | 8 cells miss: dfrbp_1, dfrtp_1, dfrtp_2, dfstp_1, dfxtp_1, dfxtp_2, dlxtp_1, edfxtp_1 | reports/static_vs_hd.md | make static-vs-hd |
| gcd: clock period at tt | clock period at tt <= 1.15x sky130hd's | 1.492x (4.88 ns vs 3.27 ns) | reports/real_blocks.md (gcd) | make real-blocks |
| DSCRL VDL with margin | one VDL that keeps the stated swing (>= 90 % of VDL, every CL) with VDH > VDL + Vtn (100 nA Vtn) at every shipped corner and at VDH - 5 %, and passes every DSCRL cell's function test there | none: the buffer passes every condition only at 0.8, 0.85 V; at 0.85 V 26 cell-condition failures, first splitclock_sc12t__dscrl_and2_1 at ff_n40C_1v95, VDH 1.8 V, sign-off inputs; at 0.8 V 130 cell-condition failures, first splitclock_sc12t__dscrl_and2_1 at tt_025C_1v80, VDH 1.8 V, sign-off inputs; VDL stays 0.95 V (the typical choice) | reports/dscrl_buf_sim.md | make dscrl-sim |
| adder4: DSCRL energy per operation at T = 30 ns | <= 0.1 x the same design on sky130_fd_sc_hd | 0.777x (153.12 fJ/op vs hd 197.11 fJ/op) | reports/dscrl_blocks.md | make dscrl-blocks |
| cmp8: DSCRL energy per operation at T = 30 ns | <= 0.1 x the same design on sky130_fd_sc_hd | 0.878x (271.03 fJ/op vs hd 308.62 fJ/op) | reports/dscrl_blocks.md | make dscrl-blocks |
| docs/spec.md 6.3 every ordered pair | both decks on every ordered pair of our cells side by side (the audit's abutment check covers every pair geometrically, section 7.2) | not built | docs/spec.md section 6.3 | docs/spec.md |
| docs/spec.md 8.1 every configured block runs | inv8_sc12t and inv8_hd (configured) run by make real-blocks and a test | not built | docs/spec.md section 8.1 | docs/spec.md |
| docs/spec.md 8.11 missing slack | fails the block at that corner, unless the block has no such path (inv8: no clock) | not built | docs/spec.md section 8.11 | docs/spec.md |
| docs/spec.md 8.11 max_slew violators | none at every shipped corner | not built | docs/spec.md section 8.11 | docs/spec.md |
| docs/spec.md 8.11 max_capacitance violators | none at every shipped corner | not built | docs/spec.md section 8.11 | docs/spec.md |
| docs/spec.md 8.12 period search | the smallest period met, found by a search, checked against report_clock_min_period at a relaxed target | not built | docs/spec.md section 8.12 | docs/spec.md |
| docs/spec.md 8.13 every configured block routed | mul4 (configured, with an hd twin) routed and signed off by a make target | not built | docs/spec.md section 8.13 | docs/spec.md |
| Liberty corners shipped (every LEF cell in each) | the kit's 7 PVT points: tt_025C_1v80, ss_100C_1v60, ff_n40C_1v95, tt_100C_1v80, ss_n40C_1v60, ss_n40C_1v28, ff_100C_1v95 | 5 (tt_025C_1v80, ss_100C_1v60, ff_n40C_1v95, tt_100C_1v80, ff_100C_1v95); ss_n40C_1v60 not: on netlists that count each capacitance once (docs/spec.md 6.6) make liberty stops on dscrl_mux2_lvt_1 (X) and dscrl_or2_1 (X_N) there, an output never crossing 50 % of VDL at any load, and the sign-off DSCRL function test run there (T 4 ns, CL 0.1 pF) fails those two and dscrl_xor2_2, a rail that should stay low rising to 0.88 V; all three pass at tt_025C_1v80 and ss_100C_1v60, and passed here on the former netlists; ss_n40C_1v28 not: fa_1 ran past make liberty's 1200 s job limit there (18 arcs in one deck); the registers characterise there (frames 3.5-4.5x) at about 3500 CPU-s (tech/sky130/operating_points.yaml); a corner of the whole library costs about 2674 CPU-s (22 min on two cores) | tech/sky130/operating_points.yaml (ship: true) | make liberty |
| Liberty regenerated in CI | every committed cell re-simulated at every shipped corner | 30 of 485 cell-corners re-simulated (10 cells, each at 3 of 5 corners), the input key of every cell-corner checked; a full regeneration costs 13368 CPU-s (111 min on two cores) | reports/liberty_run.txt, docs/spec.md 6.8 | make liberty |
| CI time, fresh clone on two cores | <= 30 min | 35.3 min (2117 s: cells 13, sign-off 189, audit 1, pytest 1896; 799 passed, 0 failed, 0 skipped; pytest 3565 CPU-s, of which the arc resim gate 140 CPU-s over 137 s wall and tests/test_dscrl_sim.py::test_vtn_body_effect_and_vdl_choice 283 CPU-s over 760 s wall; the session's characterisation in the background 1339 CPU-s over 1657 s wall), taskset -c 0,1 with an empty HOME on an otherwise idle machine; the run before, of ed25d0f, took 31.3 min (1876 s, 782 passed) | .ci/run stage table, 7cbd675, 2026-12-18 | .ci/run |
