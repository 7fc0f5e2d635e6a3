# adder4: OpenSTA report_power against ngspice

Written by `make dscrl-power` (src/cellaudit/block/power.py) from fresh runs: the block
routed and signed off by the block flow (flow/<block>/config.tcl), its wires extracted by
OpenRCX (SPEF) and timed by OpenSTA (`sta`) with the Liberty below; the same routed GDS
Magic-extracted (devices and parasitic C) and simulated in ngspice (tt) with the 16
random vectors of dscrl_map.blocks. Both at the characterisation clock: the asymmetric
4-phase power clock, T = 4 ns, period 32 ns, 10 fF on every output rail.

Liberty: the committed typical one unless `make dscrl-power DSCRL_POWER_LIB=...` names
another (the path in the table). report_power: the power clocks at their own activity
(a rise and a fall a period), every other pin at `set_power_activity -global -density 0.03125`
(1/period: one output pulse a DSCRL cell and period over its two rails; OpenSTA gives a
DSCRL output no other activity, its only arcs come from PCL). Per DSCRL cell it sums the
PCH and PCL pins' 0 pF energy (alternating data) and the outputs' internal_power at their
routed loads: what a cycle at random data (the value changes every other cycle) takes
beyond that, less the 0.5 C V^2 STA books as switching (lib/*.lib DSCRL note); the
internal column is therefore negative. ngspice: the net energy of the four power-clock
sources over the 14 whole periods in which every level evaluates a vector
(96-544 ns), per period (one operation a period).

| block | Liberty | report_power fJ/op (internal / switching) | ngspice fJ/op (steady state) | ratio | ngspice fJ/op (whole run / vectors) | rails right |
|---|---|---|---|---|---|---|
| adder4 | lib/splitclock_sc12t__tt_025C_1v80.lib | 168.14 (-499.05 / 667.19) | 188.09 | 0.894 | 234.42 | 160/160 |

DSCRL instances 30; other cells (taps, fillers) 0.000 nW, not counted (ngspice counts the power clocks only).
Timing of the routed block (same run): DSCRL inputs among the unconstrained endpoints: 0; max_slew / max_capacitance violators: 0; worst setup / hold slack 2.0494 / 2.2565 ns.

## Goal: report_power within 15% of the ngspice energy

Met.
