# splitclock-cellaudit: `make` builds the library and runs sign-off + audit; `make test` runs the tests.
SHELL      := /bin/bash
PYTHON     ?= python3
VENV       := .venv
PY         := $(VENV)/bin/python
BUILD      := build
JOBS       ?= $(shell nproc)
STAGE      := .ci/stage
export PYTHONPATH := $(CURDIR)/src

.PHONY: all venv cells signoff test test-streams pytest pytest-flow pytest-cells area liberty clean
all: cells signoff audit area

venv: $(VENV)/.stamp
$(VENV)/.stamp: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install -q --upgrade pip
	$(VENV)/bin/pip install -q -e '.[test]'
	touch $@

# Every cell's GDS (build/gds/), the committed LEF and Verilog views (lib/).
cells: venv
	$(STAGE) cells $(PY) -m cellaudit.cli build --out $(BUILD)

signoff: cells
	$(STAGE) signoff $(PY) -m cellaudit.cli signoff --build $(BUILD) --jobs $(JOBS)

area: cells
	$(PY) -m cellaudit.cli area --lef lib/splitclock_sc12t.lef --out reports/area.md

# Characterise the static cells at three corners: rewrites the committed lib/*.lib.
liberty: cells
	$(PY) -m cellaudit.cli liberty --build $(BUILD) --jobs $(JOBS)

# The tests: sign-off of every cell (fails on any DRC error or LVS mismatch), the audit of our
# library (fails on any error finding), then pytest. Independent streams run side by side (one
# make -j; the heavy ones are single-threaded: a pytest process, an ngspice run, the router on
# the cores it is given): sign-off, the audit, the routed-block tests (pytest-flow), the rest
# (pytest-cells). `make pytest` runs the whole suite in one process.
FLOW_TESTS := tests/test_blocks.py tests/test_adder_spice.py
PYTEST     := $(PY) -m pytest -q -p no:cacheprovider --durations=15
TEST_STREAMS ?= 4

test:
	$(MAKE) --no-print-directory -j$(TEST_STREAMS) --output-sync=target test-streams

test-streams: signoff audit pytest-flow pytest-cells

pytest: cells
	$(STAGE) pytest $(PYTEST) --junitxml=$(BUILD)/pytest-all.xml tests

pytest-flow: cells
	$(STAGE) pytest-flow $(PYTEST) --basetemp=$(BUILD)/pytest-flow --junitxml=$(BUILD)/pytest-flow.xml $(FLOW_TESTS)

pytest-cells: cells
	$(STAGE) pytest-cells $(PYTEST) --basetemp=$(BUILD)/pytest-cells --junitxml=$(BUILD)/pytest-cells.xml \
	  $(addprefix --ignore=,$(FLOW_TESTS)) tests

clean:
	rm -rf $(BUILD)

# Parts of the flow (audit, characterisation, blocks) add their targets here.
-include mk/*.mk
