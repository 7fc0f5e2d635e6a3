# splitclock-cellaudit: `make` builds the library and runs sign-off + audit; `make test` runs the tests.
SHELL      := /bin/bash
PYTHON     ?= python3
VENV       := .venv
PY         := $(VENV)/bin/python
BUILD      := build
JOBS       ?= $(shell nproc)
export PYTHONPATH := $(CURDIR)/src

.PHONY: all venv cells signoff test clean
all: cells signoff

venv: $(VENV)/.stamp
$(VENV)/.stamp: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install -q --upgrade pip
	$(VENV)/bin/pip install -q -e '.[test]'
	touch $@

# Every cell's GDS (build/gds/), the committed LEF and Verilog views (lib/).
cells: venv
	$(PY) -m cellaudit.cli build --out $(BUILD)

signoff: cells
	$(PY) -m cellaudit.cli signoff --build $(BUILD) --jobs $(JOBS)

test: venv
	$(PY) -m pytest -q -p no:cacheprovider tests

clean:
	rm -rf $(BUILD)

# Parts of the flow (audit, characterisation, blocks) add their targets here.
-include mk/*.mk
