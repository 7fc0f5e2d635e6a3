# Audit kit (docs/audit.md): six placement-safety checks, reports as JSON + KLayout .lyrdb.
# `make audit-hd` audits sky130_fd_sc_hd from $PDK_ROOT into $(BUILD)/audit_hd and rewrites
# reports/audit_sky130_fd_sc_hd.md (timed on 2 cores with taskset -c 0,1).
# `make audit` audits our library (lib/splitclock_sc12t.lef + $(BUILD)/gds/splitclock_sc12t.gds).
.PHONY: audit audit-hd

AUDIT_HD_DIR   := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
AUDIT_TLEF     := $(AUDIT_HD_DIR)/techlef/sky130_fd_sc_hd__nom.tlef
AUDIT_CORES    ?= 0,1
AUDIT_ALSO_CORES ?=          # e.g. 4,5: also time on two other cores (when 0,1 are busy)
AUDIT_TASKSET  := $(shell command -v taskset >/dev/null 2>&1 && echo taskset -c $(AUDIT_CORES))

audit-hd: env-pdk env-audit venv
	$(PY) -m cellaudit.checks.hd_report --pdk-root "$(PDK_ROOT)" --out $(BUILD)/audit_hd \
	  --report reports/audit_sky130_fd_sc_hd.md --taskset "$(AUDIT_TASKSET)" \
	  $(if $(AUDIT_ALSO_CORES),--also-taskset "taskset -c $(AUDIT_ALSO_CORES)")

audit: env-pdk env-audit cells
	@test -f $(BUILD)/gds/splitclock_sc12t.gds || { echo "audit: $(BUILD)/gds/splitclock_sc12t.gds missing: run make cells" >&2; exit 2; }
	$(STAGE) audit $(PY) -m cellaudit.checks.cli_audit audit --lef $(AUDIT_TLEF) --lef lib/splitclock_sc12t.lef \
	  --gds $(BUILD)/gds/splitclock_sc12t.gds --out $(BUILD)/audit
