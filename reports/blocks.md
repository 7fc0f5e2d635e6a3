# Routed blocks (issue 7)

Written by `make block` (src/cellaudit/block/run.py) from a run of the plain OpenROAD flow
in `flow/` on the library built from source; figures from `build/block/summary.json`.
Sign-off on the merged GDS (our cell GDS in the routed DEF): Magic DRC(full), the kit
KLayout deck (feol, beol, offgrid), netgen LVS of the Magic-extracted block against the
post-route Verilog with the cells' hand-written schematics, and our own power-clock
check (PCH1/PCL1/PCH2/PCL2 neither shorted nor open, src/cellaudit/block/pclk.py).

| block | instances | DSCRL (phase 1/2) | die (um) | core um2 | cell um2 | util | wire um | router viol | Magic DRC | KLayout DRC | LVS | power clocks | flow s | sign-off s | total s |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| allcells | 313 | 28 (14/14) | 67.25 x 67.25 | 3363.23 | 992.83 | 0.29 | 3497.9 | 0 | 0 | 0 | match | ok | 350.7 | 30.3 | 381.2 |
| adder4 | 189 | 30 (17/13) | 53.30 x 53.30 | 2023.19 | 784.5 | 0.39 | 2273.1 | 0 | 0 | 0 | match | ok | 672.6 | 78.0 | 751.1 |

## allcells

Cells: buf_1 1, buf_2 1, conb_1 1, decap_4 36, decap_8 125, dscrl_and2_1 2, dscrl_and2_2 2, dscrl_and2_lvt_1 2, dscrl_buf_1 2, dscrl_buf_lvt_1 2, dscrl_maj3_1 2, dscrl_maj3_lvt_1 2, dscrl_mux2_1 2, dscrl_mux2_lvt_1 2, dscrl_or2_1 2, dscrl_or2_lvt_1 2, dscrl_xor2_1 2, dscrl_xor2_2 2, dscrl_xor2_lvt_1 2, fill_1 36, fill_2 49, fill_4 1, inv_1 1, inv_2 1, inv_4 1, tap_1 32.
Tap distance 12.42 um (tapcell -distance, from LU.2/LU.3).

![allcells](block_allcells.png)

## adder4

Cells: decap_4 23, decap_8 59, dscrl_buf_1 18, dscrl_maj3_1 4, dscrl_xor2_1 8, fill_1 20, fill_2 38, tap_1 19.
Tap distance 12.42 um (tapcell -distance, from LU.2/LU.3).
Mapped by `cellaudit dscrl-map` (adder4, 4 levels, input phase 1, 18 balancing buffers): phase check 0 problems; self-check on the library's clocked models 512 vectors, 0 mismatches.
ngspice on the Magic-extracted routed block (devices and parasitic C, tt, 4-phase clock T = 4 ns, VDL 0.95 V, 10 fF on each output rail; src/cellaudit/block/adder_spice.py), 16 random vectors: 160/160 output rails right, the lowest 1 at 100.0 % of VDL, the highest 0 at 2.2 mV (pass mark >= 90 % / <= 100 mV); extraction 57 s, ngspice 319 s.

![adder4](block_adder4.png)
