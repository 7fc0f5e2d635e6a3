# Audit kit (docs/audit.md): placement-safety and view-consistency checks, JSON + KLayout .lyrdb.
# `make audit`: our library (lib/splitclock_sc12t.lef + its GDS, Liberty corners and Verilog).
# `make audit-hd` / `make audit-hdll`: a kit library from $PDK_ROOT with every check, the pin access
#   cross-check against OpenROAD (cached in build/ by input hash), and its committed report
#   reports/audit_sky130_fd_sc_<lib>.md.
# `make audit-scale`: run time and memory of hd and of hd copied ten times (reports/audit_scale.md).
# AUDIT_TASKSET pins the timed runs: "taskset -c 0,1", or "auto" (the two least busy cores, picked
#   before each run; the default).
.PHONY: audit audit-hd audit-hdll audit-scale

AUDIT_TLEF     := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef
AUDIT_TASKSET  ?=
AUDIT_LIBS     := $(sort $(wildcard lib/splitclock_sc12t__*.lib))

audit-hd audit-hdll: audit-%: env-pdk env-audit venv
	$(PY) -m cellaudit.checks.kit_report --kit $* --pdk-root "$(PDK_ROOT)" --out $(BUILD)/audit_$* \
	  --report reports/audit_sky130_fd_sc_$*.md --taskset "$(or $(AUDIT_TASKSET),auto)" --pa-threads 2

audit-scale: env-pdk env-audit venv
	$(PY) -m cellaudit.checks.scale --pdk-root "$(PDK_ROOT)" --work $(BUILD)/audit_scale \
	  --report reports/audit_scale.md --taskset "$(or $(AUDIT_TASKSET),auto)"

# `make audit LEF=cells.lef GDS=cells.gds [LIB="a.lib b.lib"] [VERILOG=cells.v]`: any library, over
#   the kit's tech LEF (AUDIT_TLEF), reports in build/audit_other; without LEF, our library.
LEF     ?=
GDS     ?=
LIB     ?=
VERILOG ?=
ifeq ($(strip $(LEF)),)
audit: env-pdk env-audit cells
	@test -f $(BUILD)/gds/splitclock_sc12t.gds || { echo "audit: $(BUILD)/gds/splitclock_sc12t.gds missing: run make cells" >&2; exit 2; }
	$(STAGE) audit $(PY) -m cellaudit.checks.cli_audit audit --lef $(AUDIT_TLEF) --lef lib/splitclock_sc12t.lef \
	  --gds $(BUILD)/gds/splitclock_sc12t.gds $(addprefix --lib ,$(AUDIT_LIBS)) --verilog lib/splitclock_sc12t.v \
	  --out $(BUILD)/audit
else
audit: env-pdk env-audit venv
	@test -n "$(GDS)" || { echo "audit: LEF given without GDS=<file holding every cell>" >&2; exit 2; }
	$(PY) -m cellaudit.checks.cli_audit audit --lef $(AUDIT_TLEF) $(addprefix --lef ,$(LEF)) --gds $(GDS) \
	  $(addprefix --lib ,$(LIB)) $(addprefix --verilog ,$(VERILOG)) --out $(BUILD)/audit_other
endif
