# Phase 2: 4-phase vs 6-phase power clock on every RC-extracted DSCRL cell, Eq. (1)
# parameters from the extraction, its fit; simulations under $(BUILD)/phase2 (not committed),
# committed summary reports/phase2.md + phase2_*.csv/png + phase2_fit.json.
PHASE2_JOBS ?= $(shell n=$$(nproc); [ $$n -gt 6 ] && n=6; echo $$n)

.PHONY: phase2 phase2-report
phase2: env-char venv
	@[ -d $(BUILD)/gds ] || $(PY) -m cellaudit.cli build --out $(BUILD)
	$(PY) -m cellaudit.char.phase2 all --build $(BUILD) --out $(BUILD)/phase2 --reports reports --jobs $(PHASE2_JOBS)

# Rewrite the report from the last run's results without simulating again.
phase2-report: venv
	$(PY) -m cellaudit.char.phase2 report --out $(BUILD)/phase2 --reports reports
