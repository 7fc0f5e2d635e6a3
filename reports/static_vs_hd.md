# Static cells beside sky130_fd_sc_hd

Written by `make static-vs-hd` (src/cellaudit/char/static_vs_hd.py) at tt_025C_1v80: ours from lib/splitclock_sc12t__tt_025C_1v80.lib (RC-extracted cells), the kit's from its own Liberty; areas from the two LEFs. Delay: mean over input pins of the mean of cell_rise and cell_fall (ns), at (0.05 ns, 0.005 pF) and (0.3 ns, 0.03 pF), interpolated in each table. Leakage: cell_leakage_power (nW). Internal energy: mean of rise_power and fall_power over the internal_power groups at (0.05 ns, 0.005 pF), pJ.

Goals: area <= 1.5x, delay within +-15 % at both points.

| cell | hd peer | area ratio | delay 1 ours | delay 1 hd | ratio | delay 2 ours | delay 2 hd | ratio | leakage ours | leakage hd | energy ours | energy hd |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| a211oi_1 | a211oi_1 | 1.50 | 0.158 | 0.154 | 1.03 | 0.600 | 0.559 | 1.07 | 0.0148 | 0.000978 | 0.0089 | 0.0082 |
| a21o_1 | a21o_1 | 1.50 | 0.162 | 0.138 | 1.17 | 0.390 | 0.334 | 1.17 | 0.0163 | 0.0059 | 0.0143 | 0.0124 |
| a21oi_1 | a21oi_1 | 1.87 | 0.111 | 0.108 | 1.03 | 0.462 | 0.431 | 1.07 | 0.012 | 0.00165 | 0.0065 | 0.0060 |
| a21oi_2 | a21oi_2 | 1.50 | 0.089 | 0.086 | 1.03 | 0.310 | 0.298 | 1.04 | 0.0239 | 0.00179 | 0.0134 | 0.0110 |
| a22oi_1 | a22oi_1 | 1.50 | 0.122 | 0.133 | 0.92 | 0.473 | 0.465 | 1.02 | 0.012 | 0.00258 | 0.0073 | 0.0093 |
| a22oi_2 | a22oi_2 | 1.35 | 0.102 | 0.109 | 0.94 | 0.343 | 0.332 | 1.03 | 0.024 | 0.00284 | 0.0132 | 0.0158 |
| and2_1 | and2_1 | 1.50 | 0.165 | 0.142 | 1.17 | 0.438 | 0.358 | 1.22 | 0.0126 | 0.00267 | 0.0092 | 0.0098 |
| and2_2 | and2_2 | 1.50 | 0.181 | 0.160 | 1.13 | 0.363 | 0.331 | 1.10 | 0.018 | 0.00337 | 0.0153 | 0.0142 |
| and2_4 | and2_4 | 1.50 | 0.162 | 0.138 | 1.17 | 0.302 | 0.276 | 1.09 | 0.0281 | 0.00455 | 0.0297 | 0.0254 |
| and3_1 | and3_1 | 1.80 | 0.194 | 0.164 | 1.18 | 0.472 | 0.385 | 1.23 | 0.0136 | 0.00559 | 0.0104 | 0.0102 |
| and3_2 | and3_2 | 1.50 | 0.217 | 0.185 | 1.17 | 0.404 | 0.358 | 1.13 | 0.0193 | 0.00518 | 0.0169 | 0.0143 |
| and4_1 | and4_1 | 1.29 | 0.233 | 0.188 | 1.24 | 0.499 | 0.409 | 1.22 | 0.014 | 0.0034 | 0.0127 | 0.0109 |
| and4_2 | and4_2 | 1.31 | 0.247 | 0.214 | 1.16 | 0.440 | 0.391 | 1.12 | 0.0198 | 0.00348 | 0.0178 | 0.0147 |
| buf_1 | buf_1 | 2.00 | 0.124 | 0.100 | 1.24 | 0.349 | 0.320 | 1.09 | 0.00926 | 0.00118 | 0.0100 | 0.0081 |
| buf_2 | buf_2 | 1.87 | 0.131 | 0.112 | 1.17 | 0.301 | 0.272 | 1.11 | 0.0139 | 0.00393 | 0.0152 | 0.0132 |
| buf_4 | buf_4 | 1.50 | 0.136 | 0.115 | 1.18 | 0.274 | 0.250 | 1.09 | 0.0235 | 0.0048 | 0.0291 | 0.0238 |
| buf_8 | buf_8 | 1.38 | 0.125 | 0.098 | 1.28 | 0.239 | 0.203 | 1.17 | 0.047 | 0.00742 | 0.0533 | 0.0510 |
| clkbuf_1 | clkbuf_1 | 2.00 | 0.121 | 0.100 | 1.21 | 0.374 | 0.320 | 1.17 | 0.00924 | 0.00118 | 0.0093 | 0.0081 |
| clkbuf_2 | clkbuf_2 | 1.87 | 0.113 | 0.104 | 1.08 | 0.280 | 0.272 | 1.03 | 0.014 | 0.00415 | 0.0147 | 0.0132 |
| clkbuf_4 | clkbuf_4 | 1.50 | 0.136 | 0.128 | 1.07 | 0.274 | 0.276 | 0.99 | 0.0235 | 0.0046 | 0.0291 | 0.0220 |
| clkbuf_8 | clkbuf_8 | 1.50 | 0.125 | 0.120 | 1.04 | 0.239 | 0.248 | 0.96 | 0.047 | 0.00719 | 0.0533 | 0.0419 |
| clkinv_1 | clkinv_1 | 2.00 | 0.058 | 0.059 | 0.98 | 0.277 | 0.282 | 0.98 | 0.00754 | 0.00157 | 0.0034 | 0.0032 |
| clkinv_2 | clkinv_2 | 1.87 | 0.043 | 0.046 | 0.93 | 0.187 | 0.206 | 0.91 | 0.0124 | 0.00391 | 0.0062 | 0.0051 |
| clkinv_4 | clkinv_4 | 1.50 | 0.037 | 0.040 | 0.92 | 0.142 | 0.156 | 0.91 | 0.0247 | 0.00412 | 0.0113 | 0.0095 |
| conb_1 | conb_1 | 1.50 | - | - | - | - | - | - | 4.66e-06 | 0.00324 | - | - |
| decap_4 | decap_4 | 1.50 | - | - | - | - | - | - | 6.68e-07 | 0.00324 | - | - |
| decap_8 | decap_8 | 1.50 | - | - | - | - | - | - | 7.02e-06 | 0.00324 | - | - |
| diode_2 | diode_2 | 1.50 | - | - | - | - | - | - | 0 | 6.34e-06 | - | - |
| fa_1 | fa_1 | 1.50 | 0.504 | 0.356 | 1.42 | 0.837 | 0.587 | 1.43 | 0.0555 | 0.0073 | 0.0310 | 0.0087 |
| fill_1 | fill_1 | 1.50 | - | - | - | - | - | - | - | - | - | - |
| fill_2 | fill_2 | 1.50 | - | - | - | - | - | - | - | - | - | - |
| fill_4 | fill_4 | 1.50 | - | - | - | - | - | - | - | - | - | - |
| ha_1 | ha_1 | 1.35 | 0.268 | 0.214 | 1.26 | 0.605 | 0.434 | 1.39 | 0.0296 | 0.00781 | 0.0191 | 0.0072 |
| inv_1 | inv_1 | 1.50 | 0.064 | 0.054 | 1.18 | 0.306 | 0.268 | 1.14 | 0.0047 | 0.00533 | 0.0033 | 0.0028 |
| inv_2 | inv_2 | 2.00 | 0.045 | 0.041 | 1.10 | 0.211 | 0.191 | 1.10 | 0.00939 | 0.00425 | 0.0046 | 0.0039 |
| inv_4 | inv_4 | 1.50 | 0.038 | 0.036 | 1.04 | 0.152 | 0.147 | 1.03 | 0.0188 | 0.00446 | 0.0090 | 0.0080 |
| inv_8 | inv_8 | 1.50 | 0.034 | 0.033 | 1.02 | 0.116 | 0.116 | 1.00 | 0.0375 | 0.00605 | 0.0172 | 0.0157 |
| maj3_1 | maj3_1 | 1.69 | 0.305 | 0.259 | 1.17 | 0.652 | 0.491 | 1.33 | 0.0237 | 0.00209 | 0.0125 | 0.0130 |
| mux2_1 | mux2_1 | 1.50 | 0.229 | 0.227 | 1.01 | 0.561 | 0.446 | 1.26 | 0.0216 | 0.00403 | 0.0125 | 0.0103 |
| mux2_2 | mux2_2 | 1.67 | 0.232 | 0.221 | 1.05 | 0.456 | 0.394 | 1.16 | 0.0262 | 0.00392 | 0.0160 | 0.0151 |
| mux2i_1 | mux2i_1 | 1.50 | 0.132 | 0.125 | 1.05 | 0.484 | 0.465 | 1.04 | 0.0166 | 0.00589 | 0.0097 | 0.0064 |
| nand2_1 | nand2_1 | 2.00 | 0.078 | 0.066 | 1.18 | 0.344 | 0.304 | 1.13 | 0.00679 | 0.00212 | 0.0046 | 0.0037 |
| nand2_2 | nand2_2 | 1.50 | 0.061 | 0.055 | 1.11 | 0.242 | 0.227 | 1.07 | 0.0136 | 0.00246 | 0.0087 | 0.0067 |
| nand2_4 | nand2_4 | 1.50 | 0.052 | 0.049 | 1.07 | 0.179 | 0.174 | 1.03 | 0.0271 | 0.00712 | 0.0166 | 0.0128 |
| nand3_1 | nand3_1 | 1.87 | 0.097 | 0.085 | 1.14 | 0.389 | 0.349 | 1.11 | 0.00766 | 0.00103 | 0.0065 | 0.0059 |
| nand3_2 | nand3_2 | 1.31 | 0.076 | 0.068 | 1.12 | 0.272 | 0.252 | 1.08 | 0.0154 | 0.00205 | 0.0120 | 0.0099 |
| nand4_1 | nand4_1 | 1.50 | 0.120 | 0.098 | 1.23 | 0.439 | 0.381 | 1.15 | 0.00804 | 0.000526 | 0.0086 | 0.0069 |
| nand4_2 | nand4_2 | 1.35 | 0.096 | 0.086 | 1.12 | 0.304 | 0.289 | 1.05 | 0.0161 | 0.00521 | 0.0167 | 0.0132 |
| nor2_1 | nor2_1 | 2.00 | 0.100 | 0.083 | 1.21 | 0.435 | 0.368 | 1.18 | 0.00671 | 0.00197 | 0.0049 | 0.0042 |
| nor2_2 | nor2_2 | 1.50 | 0.074 | 0.068 | 1.08 | 0.286 | 0.268 | 1.07 | 0.0134 | 0.00192 | 0.0089 | 0.0077 |
| nor2_4 | nor2_4 | 1.50 | 0.061 | 0.060 | 1.02 | 0.206 | 0.202 | 1.02 | 0.0268 | 0.0027 | 0.0168 | 0.0150 |
| nor3_1 | nor3_1 | 1.87 | 0.145 | 0.126 | 1.15 | 0.577 | 0.505 | 1.14 | 0.00785 | 0.000925 | 0.0069 | 0.0063 |
| nor3_2 | nor3_2 | 1.31 | 0.106 | 0.099 | 1.07 | 0.371 | 0.343 | 1.08 | 0.0157 | 0.00192 | 0.0125 | 0.0116 |
| nor4_1 | nor4_1 | 1.50 | 0.199 | 0.169 | 1.18 | 0.734 | 0.641 | 1.14 | 0.00848 | 0.000501 | 0.0089 | 0.0075 |
| nor4_2 | nor4_2 | 1.35 | 0.147 | 0.140 | 1.05 | 0.460 | 0.440 | 1.04 | 0.017 | 0.000964 | 0.0166 | 0.0147 |
| o211ai_1 | o211ai_1 | 1.50 | 0.137 | 0.122 | 1.13 | 0.546 | 0.432 | 1.26 | 0.0139 | 0.000703 | 0.0070 | 0.0090 |
| o21a_1 | o21a_1 | 1.50 | 0.186 | 0.141 | 1.31 | 0.443 | 0.351 | 1.26 | 0.0165 | 0.00221 | 0.0113 | 0.0124 |
| o21ai_1 | o21ai_1 | 1.87 | 0.104 | 0.100 | 1.04 | 0.434 | 0.403 | 1.08 | 0.0117 | 0.00105 | 0.0063 | 0.0056 |
| o21ai_2 | o21ai_2 | 1.50 | 0.087 | 0.079 | 1.10 | 0.316 | 0.278 | 1.14 | 0.0234 | 0.00208 | 0.0118 | 0.0104 |
| o22ai_1 | o22ai_1 | 1.80 | 0.126 | 0.121 | 1.04 | 0.484 | 0.452 | 1.07 | 0.0123 | 0.00131 | 0.0073 | 0.0073 |
| o22ai_2 | o22ai_2 | 1.35 | 0.101 | 0.101 | 1.01 | 0.324 | 0.318 | 1.02 | 0.0246 | 0.0039 | 0.0153 | 0.0147 |
| or2_1 | or2_1 | 1.50 | 0.201 | 0.166 | 1.21 | 0.445 | 0.378 | 1.18 | 0.0114 | 0.00185 | 0.0105 | 0.0092 |
| or2_2 | or2_2 | 1.80 | 0.232 | 0.198 | 1.17 | 0.417 | 0.368 | 1.13 | 0.0154 | 0.0024 | 0.0156 | 0.0131 |
| or2_4 | or2_4 | 1.50 | 0.196 | 0.171 | 1.15 | 0.337 | 0.310 | 1.09 | 0.023 | 0.00334 | 0.0304 | 0.0251 |
| or3_1 | or3_1 | 1.80 | 0.275 | 0.231 | 1.19 | 0.529 | 0.453 | 1.17 | 0.0122 | 0.00128 | 0.0116 | 0.0096 |
| or3_2 | or3_2 | 1.50 | 0.337 | 0.281 | 1.20 | 0.531 | 0.458 | 1.16 | 0.016 | 0.00156 | 0.0179 | 0.0136 |
| or4_1 | or4_1 | 1.50 | 0.347 | 0.300 | 1.16 | 0.612 | 0.532 | 1.15 | 0.0127 | 0.000853 | 0.0126 | 0.0099 |
| or4_2 | or4_2 | 1.50 | 0.417 | 0.368 | 1.13 | 0.619 | 0.553 | 1.12 | 0.0163 | 0.00123 | 0.0181 | 0.0143 |
| tap_1 | tapvpwrvgnd_1 | 3.00 | - | - | - | - | - | - | - | - | - | - |
| xnor2_1 | xnor2_1 | 1.50 | 0.135 | 0.125 | 1.08 | 0.439 | 0.415 | 1.06 | 0.0185 | 0.00207 | 0.0113 | 0.0130 |
| xnor2_2 | xnor2_2 | 1.04 | 0.153 | 0.110 | 1.39 | 0.373 | 0.301 | 1.24 | 0.03 | 0.00771 | 0.0187 | 0.0253 |
| xor2_1 | xor2_1 | 1.50 | 0.159 | 0.138 | 1.15 | 0.502 | 0.438 | 1.15 | 0.0178 | 0.00428 | 0.0115 | 0.0080 |
| xor2_2 | xor2_2 | 1.15 | 0.148 | 0.122 | 1.22 | 0.369 | 0.331 | 1.11 | 0.0289 | 0.00559 | 0.0201 | 0.0141 |

## Sequential cells

Clock-to-output: mean of cell_rise and cell_fall of the clock's edge arcs at (0.05 ns, 0.005 pF), ns. Setup and hold: mean of the rise and fall constraints of every data pin against the clock at 0.5 ns clock slew and 0.5 ns data slew, ns (ours: bisection to a 10 % clock-to-output push-out or a failed capture; the kit's criterion is its own). Clock pin energy: mean of the clock pin's rise and fall power with the output idle at 0.05 ns, pJ.

| cell | hd peer | area ratio | clk->Q ours | clk->Q hd | setup ours | setup hd | hold ours | hold hd | clock energy ours | clock energy hd |
|---|---|---|---|---|---|---|---|---|---|---|
| dfrbp_1 | dfrbp_1 | 1.30 | 0.524 | 0.415 | 0.127 | 0.145 | -0.033 | -0.094 | 0.0200 | 0.0202 |
| dfrtp_1 | dfrtp_1 | 1.42 | 0.457 | 0.350 | 0.126 | 0.144 | -0.029 | -0.094 | 0.0211 | 0.0202 |
| dfrtp_2 | dfrtp_2 | 1.36 | 0.447 | 0.367 | 0.129 | 0.147 | -0.038 | -0.092 | 0.0196 | 0.0202 |
| dfstp_1 | dfstp_1 | 1.43 | 0.499 | 0.434 | 0.198 | 0.102 | -0.135 | -0.061 | 0.0190 | 0.0200 |
| dfxtp_1 | dfxtp_1 | 1.50 | 0.398 | 0.309 | 0.123 | 0.142 | 0.005 | -0.101 | 0.0193 | 0.0199 |
| dfxtp_2 | dfxtp_2 | 1.50 | 0.375 | 0.313 | 0.109 | 0.144 | -0.049 | -0.096 | 0.0207 | 0.0199 |
| dfxtp_4 | dfxtp_4 | 1.50 | 0.344 | 0.332 | 0.113 | 0.145 | -0.029 | -0.098 | 0.0223 | 0.0185 |
| dlclkp_1 | dlclkp_1 | 1.29 | - | - | 0.362 | 0.159 | -0.206 | -0.138 | 0.0063 | 0.0128 |
| dlxtp_1 | dlxtp_1 | 1.38 | 0.346 | 0.299 | -0.046 | 0.106 | 0.044 | -0.091 | 0.0137 | 0.0133 |
| edfxtp_1 | edfxtp_1 | 1.31 | 0.526 | 0.353 | 0.352 | 0.264 | -0.295 | -0.220 | 0.0210 | 0.0227 |

## Unmet figures

- a21o_1: delay at 0.05 ns, 0.005 pF 1.17x hd (goal within +-15 %)
- a21o_1: delay at 0.3 ns, 0.03 pF 1.17x hd (goal within +-15 %)
- a21oi_1: area 1.87x a21oi_1 (goal <= 1.5)
- and2_1: delay at 0.05 ns, 0.005 pF 1.17x hd (goal within +-15 %)
- and2_1: delay at 0.3 ns, 0.03 pF 1.22x hd (goal within +-15 %)
- and2_4: delay at 0.05 ns, 0.005 pF 1.17x hd (goal within +-15 %)
- and3_1: area 1.80x and3_1 (goal <= 1.5)
- and3_1: delay at 0.05 ns, 0.005 pF 1.18x hd (goal within +-15 %)
- and3_1: delay at 0.3 ns, 0.03 pF 1.23x hd (goal within +-15 %)
- and3_2: delay at 0.05 ns, 0.005 pF 1.17x hd (goal within +-15 %)
- and4_1: delay at 0.05 ns, 0.005 pF 1.24x hd (goal within +-15 %)
- and4_1: delay at 0.3 ns, 0.03 pF 1.22x hd (goal within +-15 %)
- and4_2: delay at 0.05 ns, 0.005 pF 1.16x hd (goal within +-15 %)
- buf_1: area 2.00x buf_1 (goal <= 1.5)
- buf_1: delay at 0.05 ns, 0.005 pF 1.24x hd (goal within +-15 %)
- buf_2: area 1.87x buf_2 (goal <= 1.5)
- buf_2: delay at 0.05 ns, 0.005 pF 1.17x hd (goal within +-15 %)
- buf_4: delay at 0.05 ns, 0.005 pF 1.18x hd (goal within +-15 %)
- buf_8: delay at 0.05 ns, 0.005 pF 1.28x hd (goal within +-15 %)
- buf_8: delay at 0.3 ns, 0.03 pF 1.17x hd (goal within +-15 %)
- clkbuf_1: area 2.00x clkbuf_1 (goal <= 1.5)
- clkbuf_1: delay at 0.05 ns, 0.005 pF 1.21x hd (goal within +-15 %)
- clkbuf_1: delay at 0.3 ns, 0.03 pF 1.17x hd (goal within +-15 %)
- clkbuf_2: area 1.87x clkbuf_2 (goal <= 1.5)
- clkinv_1: area 2.00x clkinv_1 (goal <= 1.5)
- clkinv_2: area 1.87x clkinv_2 (goal <= 1.5)
- fa_1: delay at 0.05 ns, 0.005 pF 1.42x hd (goal within +-15 %)
- fa_1: delay at 0.3 ns, 0.03 pF 1.43x hd (goal within +-15 %)
- ha_1: delay at 0.05 ns, 0.005 pF 1.26x hd (goal within +-15 %)
- ha_1: delay at 0.3 ns, 0.03 pF 1.39x hd (goal within +-15 %)
- inv_1: delay at 0.05 ns, 0.005 pF 1.18x hd (goal within +-15 %)
- inv_2: area 2.00x inv_2 (goal <= 1.5)
- maj3_1: area 1.69x maj3_1 (goal <= 1.5)
- maj3_1: delay at 0.05 ns, 0.005 pF 1.17x hd (goal within +-15 %)
- maj3_1: delay at 0.3 ns, 0.03 pF 1.33x hd (goal within +-15 %)
- mux2_1: delay at 0.3 ns, 0.03 pF 1.26x hd (goal within +-15 %)
- mux2_2: area 1.67x mux2_2 (goal <= 1.5)
- mux2_2: delay at 0.3 ns, 0.03 pF 1.16x hd (goal within +-15 %)
- nand2_1: area 2.00x nand2_1 (goal <= 1.5)
- nand2_1: delay at 0.05 ns, 0.005 pF 1.18x hd (goal within +-15 %)
- nand3_1: area 1.87x nand3_1 (goal <= 1.5)
- nand4_1: delay at 0.05 ns, 0.005 pF 1.23x hd (goal within +-15 %)
- nand4_1: delay at 0.3 ns, 0.03 pF 1.15x hd (goal within +-15 %)
- nor2_1: area 2.00x nor2_1 (goal <= 1.5)
- nor2_1: delay at 0.05 ns, 0.005 pF 1.21x hd (goal within +-15 %)
- nor2_1: delay at 0.3 ns, 0.03 pF 1.18x hd (goal within +-15 %)
- nor3_1: area 1.87x nor3_1 (goal <= 1.5)
- nor4_1: delay at 0.05 ns, 0.005 pF 1.18x hd (goal within +-15 %)
- o211ai_1: delay at 0.3 ns, 0.03 pF 1.26x hd (goal within +-15 %)
- o21a_1: delay at 0.05 ns, 0.005 pF 1.31x hd (goal within +-15 %)
- o21a_1: delay at 0.3 ns, 0.03 pF 1.26x hd (goal within +-15 %)
- o21ai_1: area 1.87x o21ai_1 (goal <= 1.5)
- o22ai_1: area 1.80x o22ai_1 (goal <= 1.5)
- or2_1: delay at 0.05 ns, 0.005 pF 1.21x hd (goal within +-15 %)
- or2_1: delay at 0.3 ns, 0.03 pF 1.18x hd (goal within +-15 %)
- or2_2: area 1.80x or2_2 (goal <= 1.5)
- or2_2: delay at 0.05 ns, 0.005 pF 1.17x hd (goal within +-15 %)
- or3_1: area 1.80x or3_1 (goal <= 1.5)
- or3_1: delay at 0.05 ns, 0.005 pF 1.19x hd (goal within +-15 %)
- or3_1: delay at 0.3 ns, 0.03 pF 1.17x hd (goal within +-15 %)
- or3_2: delay at 0.05 ns, 0.005 pF 1.20x hd (goal within +-15 %)
- or3_2: delay at 0.3 ns, 0.03 pF 1.16x hd (goal within +-15 %)
- or4_1: delay at 0.05 ns, 0.005 pF 1.16x hd (goal within +-15 %)
- tap_1: area 3.00x tapvpwrvgnd_1 (goal <= 1.5)
- xnor2_2: delay at 0.05 ns, 0.005 pF 1.39x hd (goal within +-15 %)
- xnor2_2: delay at 0.3 ns, 0.03 pF 1.24x hd (goal within +-15 %)
- xor2_1: delay at 0.05 ns, 0.005 pF 1.15x hd (goal within +-15 %)
- xor2_2: delay at 0.05 ns, 0.005 pF 1.22x hd (goal within +-15 %)
- dfrbp_1: clock-to-output 1.26x hd (goal within +-15 %)
- dfrtp_1: clock-to-output 1.31x hd (goal within +-15 %)
- dfrtp_2: clock-to-output 1.22x hd (goal within +-15 %)
- dfstp_1: clock-to-output 1.15x hd (goal within +-15 %)
- dfxtp_1: clock-to-output 1.29x hd (goal within +-15 %)
- dfxtp_2: clock-to-output 1.20x hd (goal within +-15 %)
- dlxtp_1: clock-to-output 1.16x hd (goal within +-15 %)
- edfxtp_1: clock-to-output 1.49x hd (goal within +-15 %)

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
| inv_1 | A->Y | rise+fall power | -36 % | 36 % | -55 % |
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
| nand2_1 | B->Y | rise+fall power | -20 % | 24 % | -36 % |
| a21oi_1 | A1->Y | cell_rise | -6 % | 9 % | -26 % |
| a21oi_1 | A1->Y | cell_fall | -5 % | 8 % | -41 % |
| a21oi_1 | A1->Y | rise_transition | -1 % | 7 % | -18 % |
| a21oi_1 | A1->Y | fall_transition | -5 % | 7 % | -20 % |
| a21oi_1 | A1->Y | rise_power | -49 % | 54 % | -93 % |
| a21oi_1 | A1->Y | fall_power | +41 % | 79 % | +106 % |
| a21oi_1 | A1->Y | rise+fall power | -28 % | 28 % | -33 % |
| a21oi_1 | A2->Y | cell_rise | -4 % | 7 % | -25 % |
| a21oi_1 | A2->Y | cell_fall | -10 % | 10 % | -46 % |
| a21oi_1 | A2->Y | rise_transition | -3 % | 7 % | -21 % |
| a21oi_1 | A2->Y | fall_transition | -6 % | 7 % | -22 % |
| a21oi_1 | A2->Y | rise_power | -50 % | 50 % | -92 % |
| a21oi_1 | A2->Y | fall_power | +39 % | 81 % | +102 % |
| a21oi_1 | A2->Y | rise+fall power | -30 % | 30 % | -34 % |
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
| xor2_1 | A->X when !B | fall_power | +218 % | 218 % | +347 % |
| xor2_1 | A->X when !B | rise+fall power | +9 % | 9 % | +28 % |
| xor2_1 | A->X when B | cell_rise | -6 % | 10 % | -30 % |
| xor2_1 | A->X when B | cell_fall | -6 % | 10 % | -36 % |
| xor2_1 | A->X when B | rise_transition | -5 % | 11 % | -32 % |
| xor2_1 | A->X when B | fall_transition | -5 % | 10 % | -28 % |
| xor2_1 | A->X when B | rise_power | -59 % | 59 % | -90 % |
| xor2_1 | A->X when B | fall_power | +61 % | 65 % | +98 % |
| xor2_1 | A->X when B | rise+fall power | -38 % | 38 % | -41 % |
| xor2_1 | B->X when !A | cell_rise | -12 % | 16 % | -48 % |
| xor2_1 | B->X when !A | cell_fall | -13 % | 13 % | -29 % |
| xor2_1 | B->X when !A | rise_transition | -7 % | 14 % | -37 % |
| xor2_1 | B->X when !A | fall_transition | -16 % | 16 % | -39 % |
| xor2_1 | B->X when !A | rise_power | -92 % | 92 % | -99 % |
| xor2_1 | B->X when !A | fall_power | +199 % | 199 % | +301 % |
| xor2_1 | B->X when !A | rise+fall power | +10 % | 10 % | +34 % |
| xor2_1 | B->X when A | cell_rise | -6 % | 11 % | -34 % |
| xor2_1 | B->X when A | cell_fall | -4 % | 10 % | -43 % |
| xor2_1 | B->X when A | rise_transition | -5 % | 11 % | -31 % |
| xor2_1 | B->X when A | fall_transition | -5 % | 10 % | -25 % |
| xor2_1 | B->X when A | rise_power | -67 % | 67 % | -93 % |
| xor2_1 | B->X when A | fall_power | +64 % | 68 % | +99 % |
| xor2_1 | B->X when A | rise+fall power | -47 % | 47 % | -50 % |
