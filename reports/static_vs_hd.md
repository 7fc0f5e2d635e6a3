# Static cells beside sky130_fd_sc_hd

Written by `make static-vs-hd` (src/cellaudit/char/static_vs_hd.py) at tt_025C_1v80: ours from lib/splitclock_sc12t__tt_025C_1v80.lib (RC-extracted cells), the kit's from its own Liberty; areas from the two LEFs. Delay: mean over input pins of the mean of cell_rise and cell_fall (ns), at (0.05 ns, 0.005 pF) and (0.3 ns, 0.03 pF), interpolated in each table. Leakage: cell_leakage_power (nW). Internal energy: mean of rise_power and fall_power over the internal_power groups at (0.05 ns, 0.005 pF), pJ.

Goals: area <= 1.5x, delay within +-15 % at both points.

| cell | hd peer | area ratio | delay 1 ours | delay 1 hd | ratio | delay 2 ours | delay 2 hd | ratio | leakage ours | leakage hd | energy ours | energy hd |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| buf_1 | buf_1 | 3.00 | 0.101 | 0.100 | 1.01 | 0.284 | 0.320 | 0.89 | 0.361 | 0.00118 | 0.0095 | 0.0081 |
| buf_2 | buf_2 | 2.62 | 0.107 | 0.112 | 0.95 | 0.248 | 0.272 | 0.91 | 0.617 | 0.00393 | 0.0146 | 0.0132 |
| conb_1 | conb_1 | 2.00 | - | - | - | - | - | - | 5.31e-08 | 0.00324 | - | - |
| decap_4 | decap_4 | 1.50 | - | - | - | - | - | - | 1.27e-05 | 0.00324 | - | - |
| decap_8 | decap_8 | 1.50 | - | - | - | - | - | - | 6.89e-06 | 0.00324 | - | - |
| fill_1 | fill_1 | 1.50 | - | - | - | - | - | - | - | - | - | - |
| fill_2 | fill_2 | 1.50 | - | - | - | - | - | - | - | - | - | - |
| fill_4 | fill_4 | 1.50 | - | - | - | - | - | - | - | - | - | - |
| inv_1 | inv_1 | 1.50 | 0.056 | 0.054 | 1.04 | 0.265 | 0.268 | 0.99 | 0.256 | 0.00533 | 0.0036 | 0.0028 |
| inv_2 | inv_2 | 2.00 | 0.041 | 0.041 | 0.99 | 0.180 | 0.191 | 0.94 | 0.511 | 0.00425 | 0.0052 | 0.0039 |
| inv_4 | inv_4 | 1.80 | 0.036 | 0.036 | 1.00 | 0.132 | 0.147 | 0.90 | 1.02 | 0.00446 | 0.0101 | 0.0080 |
| tap_1 | tapvpwrvgnd_1 | 3.00 | - | - | - | - | - | - | - | - | - | - |

## Unmet figures

- buf_1: area 3.00x buf_1 (goal <= 1.5)
- buf_2: area 2.62x buf_2 (goal <= 1.5)
- conb_1: area 2.00x conb_1 (goal <= 1.5)
- inv_2: area 2.00x inv_2 (goal <= 1.5)
- inv_4: area 1.80x inv_4 (goal <= 1.5)
- tap_1: area 3.00x tapvpwrvgnd_1 (goal <= 1.5)

## Our characteriser on the kit's netlists

inv_1, nand2_1, a21oi_1, xor2_1 from $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice (pre-layout netlists, no wiring parasitics), characterised by our engine at the same corner, against the kit's Liberty interpolated at every point of our grid (5 slews x 5 loads per arc). Difference = (ours - kit) / kit, the kit value floored at 5 % of its table's largest value (tables crossing zero). Each kit timing group is compared with our first arc of the same pin and sense. Stated, not tuned to. Internal energy: ours is the VPWR energy of each output edge (output rising: minus the charge that went into the load, measured by the same solver); the kit splits the energy of a cycle between its rise_power and fall_power otherwise, so its halves differ from ours far more than their sum (row rise+fall power).

| cell | arc | table | mean difference | mean abs difference | largest difference |
|---|---|---|---|---|---|
| inv_1 | A->Y | cell_rise | +20 % | 20 % | +35 % |
| inv_1 | A->Y | cell_fall | -14 % | 14 % | -133 % |
| inv_1 | A->Y | rise_transition | +14 % | 15 % | +30 % |
| inv_1 | A->Y | fall_transition | -5 % | 5 % | -10 % |
| inv_1 | A->Y | rise_power | -76 % | 76 % | -98 % |
| inv_1 | A->Y | fall_power | +72 % | 72 % | +99 % |
| inv_1 | A->Y | rise+fall power | -36 % | 37 % | -55 % |
| nand2_1 | A->Y | cell_rise | +11 % | 11 % | +19 % |
| nand2_1 | A->Y | cell_fall | -3 % | 8 % | -72 % |
| nand2_1 | A->Y | rise_transition | +8 % | 10 % | +19 % |
| nand2_1 | A->Y | fall_transition | +1 % | 4 % | -6 % |
| nand2_1 | A->Y | rise_power | -65 % | 65 % | -98 % |
| nand2_1 | A->Y | fall_power | +63 % | 69 % | +100 % |
| nand2_1 | A->Y | rise+fall power | -20 % | 25 % | -36 % |
| nand2_1 | B->Y | cell_rise | +11 % | 11 % | +19 % |
| nand2_1 | B->Y | cell_fall | -5 % | 7 % | -61 % |
| nand2_1 | B->Y | rise_transition | +9 % | 11 % | +20 % |
| nand2_1 | B->Y | fall_transition | +1 % | 4 % | +6 % |
| nand2_1 | B->Y | rise_power | -64 % | 64 % | -97 % |
| nand2_1 | B->Y | fall_power | +63 % | 69 % | +100 % |
| nand2_1 | B->Y | rise+fall power | -19 % | 24 % | -36 % |
| a21oi_1 | A1->Y | cell_rise | -5 % | 9 % | -25 % |
| a21oi_1 | A1->Y | cell_fall | -5 % | 8 % | -41 % |
| a21oi_1 | A1->Y | rise_transition | -1 % | 7 % | -18 % |
| a21oi_1 | A1->Y | fall_transition | -5 % | 7 % | -20 % |
| a21oi_1 | A1->Y | rise_power | -49 % | 54 % | -93 % |
| a21oi_1 | A1->Y | fall_power | +42 % | 79 % | +106 % |
| a21oi_1 | A1->Y | rise+fall power | -28 % | 28 % | -32 % |
| a21oi_1 | A2->Y | cell_rise | -3 % | 7 % | -24 % |
| a21oi_1 | A2->Y | cell_fall | -10 % | 10 % | -46 % |
| a21oi_1 | A2->Y | rise_transition | -3 % | 7 % | -21 % |
| a21oi_1 | A2->Y | fall_transition | -6 % | 7 % | -22 % |
| a21oi_1 | A2->Y | rise_power | -50 % | 50 % | -91 % |
| a21oi_1 | A2->Y | fall_power | +39 % | 81 % | +102 % |
| a21oi_1 | A2->Y | rise+fall power | -30 % | 30 % | -33 % |
| a21oi_1 | B1->Y when !A1&!A2 | cell_rise | -25 % | 25 % | -46 % |
| a21oi_1 | B1->Y when !A1&!A2 | cell_fall | -17 % | 17 % | -147 % |
| a21oi_1 | B1->Y when !A1&!A2 | rise_transition | -29 % | 29 % | -53 % |
| a21oi_1 | B1->Y when !A1&!A2 | fall_transition | -15 % | 15 % | -35 % |
| a21oi_1 | B1->Y when !A1&!A2 | rise_power | -71 % | 71 % | -95 % |
| a21oi_1 | B1->Y when !A1&!A2 | fall_power | +58 % | 68 % | +99 % |
| a21oi_1 | B1->Y when !A1&!A2 | rise+fall power | -54 % | 54 % | -63 % |
| xor2_1 | A->X when !B | cell_rise | -9 % | 13 % | -31 % |
| xor2_1 | A->X when !B | cell_fall | -16 % | 16 % | -29 % |
| xor2_1 | A->X when !B | rise_transition | -7 % | 13 % | -31 % |
| xor2_1 | A->X when !B | fall_transition | -16 % | 16 % | -39 % |
| xor2_1 | A->X when !B | rise_power | -93 % | 93 % | -98 % |
| xor2_1 | A->X when !B | fall_power | +219 % | 219 % | +348 % |
| xor2_1 | A->X when !B | rise+fall power | +10 % | 10 % | +28 % |
| xor2_1 | A->X when B | cell_rise | -6 % | 10 % | -29 % |
| xor2_1 | A->X when B | cell_fall | -6 % | 10 % | -36 % |
| xor2_1 | A->X when B | rise_transition | -5 % | 11 % | -32 % |
| xor2_1 | A->X when B | fall_transition | -5 % | 10 % | -28 % |
| xor2_1 | A->X when B | rise_power | -59 % | 59 % | -90 % |
| xor2_1 | A->X when B | fall_power | +61 % | 65 % | +98 % |
| xor2_1 | A->X when B | rise+fall power | -37 % | 37 % | -41 % |
| xor2_1 | B->X when !A | cell_rise | -12 % | 16 % | -48 % |
| xor2_1 | B->X when !A | cell_fall | -13 % | 13 % | -29 % |
| xor2_1 | B->X when !A | rise_transition | -7 % | 14 % | -37 % |
| xor2_1 | B->X when !A | fall_transition | -16 % | 16 % | -39 % |
| xor2_1 | B->X when !A | rise_power | -92 % | 92 % | -99 % |
| xor2_1 | B->X when !A | fall_power | +199 % | 199 % | +301 % |
| xor2_1 | B->X when !A | rise+fall power | +10 % | 10 % | +34 % |
| xor2_1 | B->X when A | cell_rise | -5 % | 10 % | -33 % |
| xor2_1 | B->X when A | cell_fall | -4 % | 10 % | -43 % |
| xor2_1 | B->X when A | rise_transition | -5 % | 11 % | -31 % |
| xor2_1 | B->X when A | fall_transition | -5 % | 10 % | -25 % |
| xor2_1 | B->X when A | rise_power | -67 % | 67 % | -93 % |
| xor2_1 | B->X when A | fall_power | +65 % | 68 % | +99 % |
| xor2_1 | B->X when A | rise+fall power | -47 % | 47 % | -50 % |
