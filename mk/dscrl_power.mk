# OpenSTA report_power of the routed DSCRL adder4 against the ngspice energy of its
# Magic-extracted GDS (src/cellaudit/block/power.py): routes and simulates the block (block.run),
# OpenRCX SPEF, report_power with the Liberty below, reports/dscrl_power.md and its UNMET row.
#   make dscrl-power [DSCRL_POWER_LIB=build/lib_dscrl/splitclock_sc12t__tt_025C_1v80.lib]
.PHONY: dscrl-power
DSCRL_POWER_BLOCK ?= adder4
DSCRL_POWER_LIB   ?= lib/splitclock_sc12t__tt_025C_1v80.lib

dscrl-power: env-dscrl-power cells
	$(PY) -m cellaudit.block.run --build $(BUILD) --blocks $(DSCRL_POWER_BLOCK) --timeout $(BLOCK_TIMEOUT)
	$(PY) -m cellaudit.block.power --build $(BUILD) --block $(DSCRL_POWER_BLOCK) --lib $(DSCRL_POWER_LIB) \
	  --timeout $(BLOCK_TIMEOUT) --report reports/dscrl_power.md
