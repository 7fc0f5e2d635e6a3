# Characterisation views and reports.
# `make sweep`: energy per cycle against CL (the paper's 20 steps 0.01-0.95 pF) for every DSCRL cell
# (E_PCH, E_PCL, the one DSCRL bench) beside inv_1 and sky130_fd_sc_hd__inv_1 (full and equal swing),
# at the typical operating point and every T of tech/sky130/operating_points.yaml (period 8T), on
# two cores (taskset -c $(SWEEP_CORES), two ngspice runs at a time); rewrites reports/cl_sweep.csv
# (its first line records the wall and CPU time) and reports/cl_sweep.png.
# `make datasheet`: reports/datasheet.md from lib/*.lib, the LEF and reports/cl_sweep.csv.
.PHONY: sweep datasheet
SWEEP_CORES   ?= 0,1
SWEEP_TASKSET := $(shell command -v taskset >/dev/null 2>&1 && echo taskset -c $(SWEEP_CORES))

sweep: env-char cells
	$(SWEEP_TASKSET) $(PY) -m cellaudit.char.sweep --build $(BUILD) --out $(BUILD)/sweep \
	  --reports reports --jobs 2 --taskset-note "$(SWEEP_TASKSET)"

datasheet: env-pdk venv
	$(PY) -m cellaudit.char.datasheet --out reports/datasheet.md

# Characterisation engine and static views.
# `make views`: lib/splitclock_sc12t.cdl and .spice from the hand-written schematics.
# `make bench-char`: our engine beside CharLib (and lctime when installable) on inv_1, nand2_1,
#   a21oi_1 at tt: reports/char_bench.md (needs `pip install -e '.[bench]'`, done here).
# `make static-vs-hd`: reports/static_vs_hd.md (every static cell beside its hd peer, and our
#   characteriser on the kit's netlists against the kit's Liberty).
# `make liberty` (Makefile) runs the engine on Dask; by hand, `cellaudit liberty` takes
#   --scheduler tcp://host:8786 (e.g. a dask-jobqueue cluster) and --no-cache.
.PHONY: views bench-char static-vs-hd
CHAR_JOBS ?= 2

views: venv
	$(PY) -m cellaudit.views.cdl --out lib

$(VENV)/.bench-stamp: pyproject.toml $(VENV)/.stamp
	$(VENV)/bin/pip install -q -e '.[bench]'
	touch $@

bench-char: cells $(VENV)/.bench-stamp
	@test -n "$(PDK_ROOT)" || { echo "bench-char: PDK_ROOT is not set" >&2; exit 2; }
	$(PY) -m cellaudit.char.bench --build $(BUILD) --out reports/char_bench.md

static-vs-hd: cells
	@test -n "$(PDK_ROOT)" || { echo "static-vs-hd: PDK_ROOT is not set" >&2; exit 2; }
	$(PY) -m cellaudit.char.static_vs_hd --build $(BUILD) --jobs $(CHAR_JOBS) --out reports/static_vs_hd.md
