# splitclock-cellaudit: `make` builds the library and runs sign-off + audit; `make test` runs the tests.
SHELL      := /bin/bash
PYTHON     ?= python3
VENV       := .venv
PY         := $(VENV)/bin/python
BUILD      := build
JOBS       ?= $(shell nproc)
STAGE      := .ci/stage
export PYTHONPATH := $(CURDIR)/src

.PHONY: all venv cells placements placements-check signoff test pytest area liberty resim clean release
all: cells signoff audit area

# The environment of an entry point (tools on PATH, $$PDK_ROOT, $$FLOW_HOME), checked once before
# any work: `make env-signoff`, `make env-test` ... (cellaudit.env lists them).
env-%:
	@$(PYTHON) -m cellaudit.env $*

venv: $(VENV)/.stamp
$(VENV)/.stamp: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install -q --upgrade pip
	$(VENV)/bin/pip install -q -e '.[test]'
	touch $@

# Every cell's GDS (build/gds/), the committed LEF and Verilog views (lib/).
cells: venv
	$(STAGE) cells $(PY) -m cellaudit.cli build --out $(BUILD) --jobs $(JOBS)

# The placement search (counted in tries): rewrites the committed cells/*/placement.yaml, which
# `make cells` draws as is (CELLS=<glob> for some cells); placements-check writes nothing and
# fails where the search finds another placement than the committed one.
CELLS ?=
placements: venv
	$(PY) -m cellaudit.cli place --jobs $(JOBS) $(if $(CELLS),--cells '$(CELLS)')
placements-check: venv
	$(PY) -m cellaudit.cli place --check --jobs $(JOBS) $(if $(CELLS),--cells '$(CELLS)')

signoff: env-signoff cells
	$(STAGE) signoff $(PY) -m cellaudit.cli signoff --build $(BUILD) --jobs $(JOBS)

area: env-area cells
	$(PY) -m cellaudit.cli area --lef lib/splitclock_sc12t.lef --out reports/area.md

# Characterise every cell at every shipped corner (docs/spec.md section 4): rewrites lib/*.lib.
liberty: env-liberty cells
	$(PY) -m cellaudit.cli liberty --build $(BUILD) --jobs $(JOBS)

# One arc of every cell re-simulated at one table point against lib/*.lib (docs/spec.md 6.8):
# build/resim/arcs.md.
resim: env-resim cells
	$(PY) -m cellaudit.cli resim --build $(BUILD) --jobs $(JOBS)

# The tests: sign-off of every cell (fails on any DRC error or LVS mismatch), the audit of our
# library (fails on any error finding), then pytest.
test: env-test signoff audit pytest

pytest: env-test cells
	$(STAGE) pytest $(PY) -m pytest -q -p no:cacheprovider --durations=15 --junitxml=$(BUILD)/pytest.xml tests

clean:
	rm -rf $(BUILD)

# A release is tagged only while UNMET.md lists no figure short of its goal.
release:
	@$(PYTHON) -m cellaudit.unmet check || { echo "release: refused: UNMET.md holds rows (above)" >&2; exit 1; }
	@test -n "$(VERSION)" || { echo "release: give VERSION=x.y.z" >&2; exit 2; }
	git tag -a v$(VERSION) -m "splitclock-cellaudit $(VERSION)"

# Parts of the flow (audit, characterisation, blocks) add their targets here.
-include mk/*.mk
