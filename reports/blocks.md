# Routed blocks

Written by `make block` (src/cellaudit/block/run.py) from a run of the plain OpenROAD flow
in `flow/` on the library built from source; figures from `build/block/summary.json`.
Sign-off on the merged GDS (our cell GDS in the routed DEF): Magic DRC(full), the kit
KLayout deck (feol, beol, offgrid), netgen LVS of the Magic-extracted block against the
post-route Verilog with the cells' hand-written schematics, and our own power-clock
check (PCH1/PCL1/PCH2/PCL2 neither shorted nor open, src/cellaudit/block/pclk.py).

| block | instances | DSCRL (phase 1/2) | die (um) | core um2 | cell um2 | util | wire um | router viol | Magic DRC | KLayout DRC | LVS | power clocks | flow s | sign-off s | total s |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| allcells | 683 | 28 (14/14) | 96.14 x 96.14 | 7527.84 | 2235.27 | 0.30 | 5679.9 | 0 | 0 | 0 | match | ok | 86.9 | 12.9 | 100.1 |
| adder4 | 77 | 30 (17/13) | 40.13 x 40.13 | 906.49 | 698.17 | 0.77 | 2092.2 | 0 | 0 | 0 | match | ok | 132.9 | 7.7 | 141.7 |

## allcells

Cells: a211oi_1 1, a21o_1 1, a21oi_1 1, a21oi_2 1, a22oi_1 1, a22oi_2 1, and2_1 1, and2_2 1, and2_4 1, and3_1 1, and3_2 1, and4_1 1, and4_2 1, buf_1 1, buf_2 1, buf_4 1, buf_8 1, clkbuf_1 1, clkbuf_2 1, clkbuf_4 1, clkbuf_8 1, clkinv_1 1, clkinv_2 1, clkinv_4 1, conb_1 1, decap_4 79, decap_8 292, dfrbp_1 1, dfrtp_1 1, dfrtp_2 1, dfstp_1 1, dfxtp_1 1, dfxtp_2 1, dfxtp_4 1, diode_2 1, dlclkp_1 1, dlxtp_1 1, dscrl_and2_1 2, dscrl_and2_2 2, dscrl_and2_lvt_1 2, dscrl_buf_1 2, dscrl_buf_lvt_1 2, dscrl_maj3_1 2, dscrl_maj3_lvt_1 2, dscrl_mux2_1 2, dscrl_mux2_lvt_1 2, dscrl_or2_1 2, dscrl_or2_lvt_1 2, dscrl_xor2_1 2, dscrl_xor2_2 2, dscrl_xor2_lvt_1 2, edfxtp_1 1, fa_1 1, fill_1 69, fill_2 57, fill_4 1, ha_1 1, inv_1 1, inv_2 1, inv_4 1, inv_8 1, maj3_1 1, mux2_1 1, mux2_2 1, mux2i_1 1, nand2_1 1, nand2_2 1, nand2_4 1, nand3_1 1, nand3_2 1, nand4_1 1, nand4_2 1, nor2_1 1, nor2_2 1, nor2_4 1, nor3_1 1, nor3_2 1, nor4_1 1, nor4_2 1, o211ai_1 1, o21a_1 1, o21ai_1 1, o21ai_2 1, o22ai_1 1, o22ai_2 1, or2_1 1, or2_2 1, or2_4 1, or3_1 1, or3_2 1, or4_1 1, or4_2 1, tap_1 80, xnor2_1 1, xnor2_2 1, xor2_1 1, xor2_2 1.
Tap distance 12.42 um (tapcell -distance, from LU.2/LU.3).

![allcells](block_allcells.png)

## adder4

Cells: decap_4 11, decap_8 4, dscrl_buf_1 18, dscrl_maj3_1 4, dscrl_xor2_1 8, fill_1 11, fill_2 12, tap_1 9.
Tap distance 12.42 um (tapcell -distance, from LU.2/LU.3).
Mapped by `cellaudit dscrl-map` (adder4, 4 levels, input phase 1, 18 balancing buffers): phase check 0 problems; self-check on the library's clocked models 512 vectors, 0 mismatches.
ngspice on the Magic-extracted routed block (devices and parasitic C, tt, 4-phase clock T = 4 ns, VDL 0.95 V, 10 fF on each output rail; src/cellaudit/block/adder_spice.py), 16 random vectors: 160/160 output rails right, the lowest 1 at 100.0 % of VDL, the highest 0 at 4.0 mV (pass mark >= 90 % / <= 100 mV); extraction 13 s, ngspice 35 s.

![adder4](block_adder4.png)
