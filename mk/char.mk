# Characterisation views and reports (issue 6).
# `make sweep`: energy per cycle against CL (the paper's 20 steps 0.01-0.95 pF, tt, 1.8 V) for every
# DSCRL cell (E_PCH, E_PCL) beside inv_1 and sky130_fd_sc_hd__inv_1, at T = 30 ns and 4 ns
# (period 8T), on two cores (taskset -c $(SWEEP_CORES), two ngspice runs at a time); rewrites
# reports/cl_sweep.csv (its first line records the wall and CPU time) and reports/cl_sweep.png.
# `make datasheet`: reports/datasheet.md from lib/*.lib, the LEF, reports/cl_sweep.csv (and
# reports/dscrl_energy_cells.csv when present).
.PHONY: sweep datasheet
SWEEP_CORES   ?= 0,1
SWEEP_TASKSET := $(shell command -v taskset >/dev/null 2>&1 && echo taskset -c $(SWEEP_CORES))

sweep: env-char cells
	$(SWEEP_TASKSET) $(PY) -m cellaudit.char.sweep --build $(BUILD) --out $(BUILD)/sweep \
	  --reports reports --jobs 2 --taskset-note "$(SWEEP_TASKSET)"

datasheet: env-pdk venv
	$(PY) -m cellaudit.char.datasheet --out reports/datasheet.md
