# Real blocks on splitclock_sc12t beside sky130hd (issue 15)

Written by `make real-blocks` (src/cellaudit/realblock/run.py) from one run; figures from
`build/real_blocks/summary.json`. Each block runs OpenROAD-flow-scripts to the end
(`make -f $FLOW_HOME/Makefile DESIGN_CONFIG=flow/real/<block>/config.mk`): our platform
`flow/platform/splitclock_sc12t` and ORFS's sky130hd as installed, with the same design
variables (`flow/real/common.mk`, `flow/real/<design>.mk`) and one SDC per design.
Sign-off on ORFS's merged GDS: Magic drc(full), the kit's KLayout deck (feol, beol, offgrid),
Magic extraction + netgen LVS against the routed netlist (OpenROAD write_cdl of 6_final.odb
over the cells' SPICE), yosys-abc `dsec` (`cec` for a block without registers) of the routed
netlist against the RTL, OpenRCX extraction with the kit's rules (ss: max, tt: nom, ff: min)
and OpenSTA at every shipped corner (tt_025C_1v80, ss_100C_1v60, ff_n40C_1v95); power is OpenROAD's
report_power at tt with input activity 0.1 (per clock period).
Instances and cell area leave out tap and filler cells; utilisation is their area over the core.

## gcd

| figure | splitclock_sc12t | sky130hd |
|---|---|---|
| result | **FAILED**: gcd_sc12t: orfs: step yosys failed: ERROR: FF gcd.ctrl.state.out[1]$_DFF_P_ (type $_DFF_P_) cannot be legalized: D flip-flops are not supported (log: build/real_blocks/gcd_sc12t/logs/splitclock_sc12t/gcd/base/1_2_yosys.log) | - |
| instances (without taps and fillers) | - | 289 |
| cell area (um2) | - | 2979.1 |
| core area (um2) | - | 5540.3 |
| utilisation | - | 0.538 |
| clock target (ns) | - | 10 |
| achieved clock period at tt_025C_1v80 (ns) | - | 3.27 |
| worst setup slack at the target, tt (ns) | - | 4.496 |
| total power at tt, input activity 0.1 (mW) | - | 0.561 |
| wire length (um) | - | 5339 |
| router violations | - | 0 |
| Magic DRC (full) | - | 0 |
| KLayout DRC (kit deck) | - | 0 |
| LVS (Magic + netgen) | - | match |
| equivalence with the RTL (dsec) | - | proven |
| STA tt_025C_1v80: setup / hold worst slack (ns) | - | 4.496 / 0.5724 |
| STA ss_100C_1v60: setup / hold worst slack (ns) | - | 1.104 / 1.129 |
| STA ff_n40C_1v95: setup / hold worst slack (ns) | - | 5.921 / 0.348 |
| ORFS flow time (s) | - | 172 |
| sign-off time (s) | - | 37.8 |
| signed off | - | yes |

Goals (splitclock_sc12t against sky130hd; a miss is recorded in UNMET.md):

| goal | sc12t | sky130hd | ratio | met |
|---|---|---|---|---|
| core area <= 1.6x sky130hd's | - | 5540 um2 | - | **no**: not measured |
| clock period at tt <= 1.15x sky130hd's | - | 3.27 ns | - | **no**: not measured |
| total power at tt, same input activity <= 1.2x sky130hd's | - | 0.561 mW | - | **no**: not measured |

![gcd_hd](real_blocks_gcd_hd.png)
