# DSCRL buffer simulation: VDL sweep, function tests, energy.
# Outputs under $(BUILD)/sim; committed summary in reports/dscrl_buf_sim.md + CSV + PNG.
SIM_JOBS ?= $(shell n=$$(nproc); [ $$n -gt 6 ] && n=6; echo $$n)

.PHONY: dscrl-sim bench-sim
dscrl-sim: env-char cells
	$(PY) -m cellaudit.char.dscrl_sim run --build $(BUILD) --out $(BUILD)/sim --reports reports --jobs $(SIM_JOBS)

bench-sim: env-char venv
	$(PY) -m cellaudit.char.dscrl_sim bench --out $(BUILD)/sim/bench

# RC-extracted DSCRL cells: sign-off function test of every cell (tt, ss), energy
# per cycle of the buffers (RC beside schematic), reports/dscrl_buf.md (every cell's energy:
# reports/datasheet.md, `make sweep`). Reads the sweep CSV that dscrl-sim writes.
.PHONY: dscrl-rc dscrl-report
dscrl-rc: env-char cells
	$(PY) -m cellaudit.char.dscrl_sim rc --build $(BUILD) --out $(BUILD)/sim/rc --reports reports --jobs $(SIM_JOBS)

dscrl-report: dscrl-sim
	$(MAKE) dscrl-rc
