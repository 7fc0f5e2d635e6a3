# Real blocks on splitclock_sc12t beside sky130hd

Written by `make real-blocks` (src/cellaudit/realblock/run.py) from one run; figures from
`build/real_blocks/summary.json`. Each block runs OpenROAD-flow-scripts to the end
(`make -f $FLOW_HOME/Makefile DESIGN_CONFIG=flow/real/<block>/config.mk`): our platform
`flow/platform/splitclock_sc12t` and ORFS's sky130hd as installed, with the same design
variables (`flow/real/common.mk`, `flow/real/<design>.mk`) and one SDC per design.
Sign-off on ORFS's merged GDS: Magic drc(full), the kit's KLayout deck (feol, beol, offgrid),
Magic extraction + netgen LVS against the routed netlist (OpenROAD write_cdl of 6_final.odb
over the cells' SPICE), yosys-abc `dsec` (`cec` for a block without registers) of the routed
netlist against the RTL, OpenRCX extraction with the kit's rules (ss: max, tt: nom, ff: min)
and OpenSTA at every shipped corner (tt_025C_1v80, ss_100C_1v60, ff_n40C_1v95, tt_100C_1v80, ff_100C_1v95); power is OpenROAD's
report_power at tt with input activity 0.1 (per clock period).
Instances and cell area leave out tap and filler cells; utilisation is their area over the core.

## gcd

| figure | splitclock_sc12t | sky130hd |
|---|---|---|
| instances (without taps and fillers) | 292 | 289 |
| cell area (um2) | 4055.8 | 2979.1 |
| core area (um2) | 8340.5 | 5540.3 |
| utilisation | 0.486 | 0.538 |
| clock target (ns) | 12 | 12 |
| achieved clock period at tt_025C_1v80 (ns) | 4.88 | 3.27 |
| worst setup slack at the target, tt (ns) | 6.007 | 6.096 |
| total power at tt, input activity 0.1 (mW) | 0.443 | 0.467 |
| wire length (um) | 6307 | 5339 |
| router violations | 0 | 0 |
| Magic DRC (full) | 0 | 0 |
| KLayout DRC (kit deck) | 0 | 0 |
| LVS (Magic + netgen) | match | match |
| equivalence with the RTL (dsec) | proven | proven |
| STA tt_025C_1v80: setup / hold worst slack (ns) | 6.007 / 0.5853 | 6.096 / 0.5724 |
| STA ss_100C_1v60: setup / hold worst slack (ns) | 3.674 / 0.8936 | 2.704 / 1.129 |
| STA ff_n40C_1v95: setup / hold worst slack (ns) | 7.075 / 0.4487 | 7.521 / 0.348 |
| STA tt_100C_1v80: setup / hold worst slack (ns) | 6.09 / 0.5773 | 6.145 / 0.5738 |
| STA ff_100C_1v95: setup / hold worst slack (ns) | 7.06 / 0.4416 | 7.5 / 0.354 |
| ORFS flow time (s) | 64.5 | 73 |
| sign-off time (s) | 13.6 | 18.6 |
| signed off | yes | yes |

Goals (splitclock_sc12t against sky130hd; a miss is recorded in UNMET.md):

| goal | sc12t | sky130hd | ratio | met |
|---|---|---|---|---|
| core area <= 1.6x sky130hd's | 8340 um2 | 5540 um2 | 1.505 | yes |
| clock period at tt <= 1.15x sky130hd's | 4.88 ns | 3.27 ns | 1.492 | **no** |
| total power at tt, same input activity <= 1.2x sky130hd's | 0.443 mW | 0.467 mW | 0.949 | yes |

![gcd_sc12t](real_blocks_gcd_sc12t.png)

![gcd_hd](real_blocks_gcd_hd.png)

## counter16

| figure | splitclock_sc12t | sky130hd |
|---|---|---|
| instances (without taps and fillers) | 74 | 69 |
| cell area (um2) | 1174.9 | 1019.7 |
| core area (um2) | 5844.4 | 6277.3 |
| utilisation | 0.201 | 0.162 |
| clock target (ns) | 10 | 10 |
| achieved clock period at tt_025C_1v80 (ns) | 1.9 | 3.42 |
| worst setup slack at the target, tt (ns) | 6.826 | 6.581 |
| total power at tt, input activity 0.1 (mW) | 0.205 | 0.208 |
| wire length (um) | 1572 | 1416 |
| router violations | 0 | 0 |
| Magic DRC (full) | 0 | 0 |
| KLayout DRC (kit deck) | 0 | 0 |
| LVS (Magic + netgen) | match | match |
| equivalence with the RTL (dsec) | proven | proven |
| routed netlist against the RTL in Icarus, 1000 random cycles | match (0 mismatches) | - |
| STA tt_025C_1v80: setup / hold worst slack (ns) | 6.826 / 0.6058 | 6.581 / 0.4826 |
| STA ss_100C_1v60: setup / hold worst slack (ns) | 6.119 / 0.9588 | 2.659 / 0.9841 |
| STA ff_n40C_1v95: setup / hold worst slack (ns) | 7.192 / 0.432 | 7.17 / 0.3057 |
| STA tt_100C_1v80: setup / hold worst slack (ns) | 6.862 / 0.5797 | 6.624 / 0.4895 |
| STA ff_100C_1v95: setup / hold worst slack (ns) | 7.177 / 0.4226 | 7.159 / 0.3178 |
| ORFS flow time (s) | 51.6 | 51.8 |
| sign-off time (s) | 11.4 | 13.3 |
| signed off | yes | yes |

Goals (splitclock_sc12t against sky130hd; a miss is recorded in UNMET.md):

| goal | sc12t | sky130hd | ratio | met |
|---|---|---|---|---|
| core area <= 1.6x sky130hd's | 5844 um2 | 6277 um2 | 0.931 | yes |
| clock period at tt <= 1.15x sky130hd's | 1.9 ns | 3.42 ns | 0.556 | yes |
| total power at tt, same input activity <= 1.2x sky130hd's | 0.205 mW | 0.208 mW | 0.986 | yes |

![counter16_sc12t](real_blocks_counter16_sc12t.png)

![counter16_hd](real_blocks_counter16_hd.png)
