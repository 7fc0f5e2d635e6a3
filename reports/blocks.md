# Routed blocks (issue 7)

Written by `make block` (src/cellaudit/block/run.py) from a run of the plain OpenROAD flow
in `flow/` on the library built from source; figures from `build/block/summary.json`.
Sign-off on the merged GDS (our cell GDS in the routed DEF): Magic DRC(full), the kit
KLayout deck (feol, beol, offgrid), netgen LVS of the Magic-extracted block against the
post-route Verilog with the cells' hand-written schematics, and our own power-clock
check (PCH1/PCL1/PCH2/PCL2 neither shorted nor open, src/cellaudit/block/pclk.py).

| block | instances | DSCRL (phase 1/2) | die (um) | core um2 | cell um2 | util | wire um | router viol | Magic DRC | KLayout DRC | LVS | power clocks | flow s | sign-off s | total s |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| allcells | 363 | 28 (14/14) | 73.06 x 73.06 | 3941.28 | 1210.54 | 0.31 | 3437.4 | 0 | 0 | 0 | match | ok | 92.0 | 14.5 | 106.8 |
| adder4 | 173 | 30 (17/13) | 53.06 x 53.06 | 2002.55 | 777.0 | 0.39 | 1997.5 | 0 | 0 | 0 | match | ok | 102.8 | 10.7 | 114.4 |

## allcells

Cells: buf_1 1, buf_2 1, buf_4 1, buf_8 1, clkbuf_1 1, clkbuf_2 1, clkbuf_4 1, clkbuf_8 1, clkinv_1 1, clkinv_2 1, clkinv_4 1, conb_1 1, decap_4 30, decap_8 152, dscrl_and2_1 2, dscrl_and2_2 2, dscrl_and2_lvt_1 2, dscrl_buf_1 2, dscrl_buf_lvt_1 2, dscrl_maj3_1 2, dscrl_maj3_lvt_1 2, dscrl_mux2_1 2, dscrl_mux2_lvt_1 2, dscrl_or2_1 2, dscrl_or2_lvt_1 2, dscrl_xor2_1 2, dscrl_xor2_2 2, dscrl_xor2_lvt_1 2, fill_1 42, fill_2 46, fill_4 1, inv_1 1, inv_2 1, inv_4 1, inv_8 1, nand2_1 1, nand2_2 1, nand2_4 1, nor2_1 1, nor2_2 1, nor2_4 1, tap_1 42.
Tap distance 12.42 um (tapcell -distance, from LU.2/LU.3).

![allcells](block_allcells.png)

## adder4

Cells: decap_4 20, decap_8 64, dscrl_buf_1 18, dscrl_maj3_1 4, dscrl_xor2_1 8, fill_1 19, fill_2 21, tap_1 19.
Tap distance 12.42 um (tapcell -distance, from LU.2/LU.3).
Mapped by `cellaudit dscrl-map` (adder4, 4 levels, input phase 1, 18 balancing buffers): phase check 0 problems; self-check on the library's clocked models 512 vectors, 0 mismatches.
ngspice on the Magic-extracted routed block (devices and parasitic C, tt, 4-phase clock T = 4 ns, VDL 0.95 V, 10 fF on each output rail; src/cellaudit/block/adder_spice.py), 16 random vectors: 160/160 output rails right, the lowest 1 at 100.0 % of VDL, the highest 0 at 2.4 mV (pass mark >= 90 % / <= 100 mV); extraction 22 s, ngspice 90 s.

![adder4](block_adder4.png)
