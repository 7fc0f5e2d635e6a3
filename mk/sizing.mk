# Pre-layout sizing: every static cell's hand-written schematic in ngspice at the
# typical corner beside its sky130_fd_sc_hd peer (the kit's tt Liberty, and the kit's own netlist
# in the same bench); rewrites reports/sizing_prelayout.md. Two ngspice runs at a time.
.PHONY: sizing
SIZING_JOBS ?= 2

sizing: venv
	@test -n "$(PDK_ROOT)" || { echo "sizing: PDK_ROOT is not set" >&2; exit 2; }
	$(PY) -m cellaudit.char.sizing --jobs $(SIZING_JOBS) --out $(BUILD)/sizing --report reports/sizing_prelayout.md
