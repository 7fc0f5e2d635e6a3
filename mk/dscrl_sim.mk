# DSCRL buffer simulation (issue 4, simulation half): VDL sweep, function tests, energy.
# Outputs under $(BUILD)/sim; committed summary in reports/dscrl_buf_sim.md + CSV + PNG.
SIM_JOBS ?= $(shell n=$$(nproc); [ $$n -gt 6 ] && n=6; echo $$n)

.PHONY: dscrl-sim bench-sim
dscrl-sim: venv
	$(PY) -m cellaudit.char.dscrl_sim run --out $(BUILD)/sim --reports reports --jobs $(SIM_JOBS)

bench-sim: venv
	$(PY) -m cellaudit.char.dscrl_sim bench --out $(BUILD)/sim/bench
