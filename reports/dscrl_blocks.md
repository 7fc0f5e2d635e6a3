# DSCRL blocks against sky130_fd_sc_hd: energy per operation

Written by `make dscrl-blocks` (src/cellaudit/dscrl_map/energy.py) from fresh runs: each design
of designs/dscrl_map mapped by `cellaudit dscrl-map`, routed and signed off by the block
flow (flow/<design>/config.tcl), Magic-extracted (devices and parasitic C) and simulated in
ngspice (tt) with the 4-phase power clock; the same Verilog synthesised on sky130_fd_sc_hd
by OpenROAD-flow-scripts (flow/<design>/hd/config.mk, no port buffers), routed, Magic-extracted
the same way and simulated with the same 16 random vectors at the same operation rate
(one operation every 8 T) and load (10 fF on every output rail; the DSCRL block has two
rails an output bit).

Energy per operation: DSCRL, the net energy of the PCH1/PCL1/PCH2/PCL2 sources (delivered
minus returned) over the run including pipeline fill and drain, divided by the vectors; hd,
the VPWR source's over the run divided by the vectors. Not counted: the power-clock
generator's own loss (an adiabatic clock driver recovers only part of what the block
returns), the input drivers (both sides), DSCRL's VPWR (body ties only; listed for the
whole run: negative, VPWR takes energy from the block, a path not investigated here).
Latency: DSCRL, L levels x 4 T (half a period a level, operands to result); hd, the worst
input-to-output path of ORFS's sign-off timing (tt).

| design | T ns | op period ns | DSCRL fJ/op | of it PCH / PCL | hd fJ/op | ratio | DSCRL VPWR fJ (run) | DSCRL rails right | hd outputs right | DSCRL latency ns | hd latency ns |
|---|---|---|---|---|---|---|---|---|---|---|---|
| adder4 | 30 | 240 | 153.12 | 170.69 / -17.56 | 197.11 | 0.777 | -177.490 | 160/160 | 80/80 | 480 | 1.77 |
| adder4 | 4 | 32 | 234.42 | 246.04 / -11.61 | 195.36 | 1.200 | -174.973 | 160/160 | 80/80 | 64 | 1.77 |
| cmp8 | 30 | 240 | 271.03 | 300.94 / -29.91 | 308.62 | 0.878 | -314.388 | 96/96 | 48/48 | 840 | 1.03 |
| cmp8 | 4 | 32 | 406.42 | 429.51 / -23.10 | 307.28 | 1.323 | -318.428 | 96/96 | 48/48 | 112 | 1.03 |

| design | DSCRL cells | DSCRL levels | DSCRL cell um2 | DSCRL core um2 | hd cells | hd cell um2 | hd core um2 |
|---|---|---|---|---|---|---|---|
| adder4 | 30 | 4 | 664.39 | 906.49 | fa_1 4 | 80.08 | 1542.1 |
| cmp8 | 58 | 7 | 1221.8 | 3363.23 | a21oi_1 2, and3_1 1, ha_1 5, inv_1 7, maj3_2 1, mux2_2 1, nand2b_1 2, nand3_1 1, nand4_1 1, nor2b_1 3, nor3_2 1, nor4_1 1, o2111ai_1 1, o21a_1 1, o21ai_0 1, xnor2_1 1, xor2_1 2 | 233.97 | 1542.1 |

## Goal: DSCRL energy per operation <= 0.1 x hd at T = 30 ns

**Unmet**:
- adder4: measured 153.12 fJ/op against hd 197.11 fJ/op, ratio 0.777 (goal <= 0.1).
- cmp8: measured 271.03 fJ/op against hd 308.62 fJ/op, ratio 0.878 (goal <= 0.1).
