# DSCRL from any combinational design: `cellaudit dscrl-map` on the designs of designs/dscrl_map, and
# the energy comparison of mapped, routed blocks against the same designs on sky130_fd_sc_hd.
#   make dscrl-map      map every design of designs/dscrl_map (phase check + self-check) into $(BUILD)/dscrl_map
#   make dscrl-blocks   route + sign off the DSCRL_BLOCKS (flow/<design>), ORFS on sky130hd, ngspice
#                       on both at every T of tech/sky130/operating_points.yaml: reports/dscrl_blocks.md
.PHONY: dscrl-map dscrl-blocks
DSCRL_MAP_CASES := $(basename $(notdir $(wildcard designs/dscrl_map/*.v)))
DSCRL_BLOCKS ?= adder4 cmp8

dscrl-map: venv
	@set -e; for d in $(DSCRL_MAP_CASES); do \
	  $(PY) -m cellaudit.cli dscrl-map designs/dscrl_map/$$d.v --top $$d --out $(BUILD)/dscrl_map/$$d; done

dscrl-blocks: cells
	@test -n "$(PDK_ROOT)" || { echo "dscrl-blocks: PDK_ROOT is not set" >&2; exit 2; }
	@test -n "$(FLOW_HOME)" || { echo "dscrl-blocks: FLOW_HOME is not set" >&2; exit 2; }
	$(PY) -m cellaudit.block.run --build $(BUILD) --blocks $(DSCRL_BLOCKS) --timeout $(BLOCK_TIMEOUT)
	$(PY) -m cellaudit.dscrl_map.energy --build $(BUILD) --designs $(DSCRL_BLOCKS) \
	  --timeout $(BLOCK_TIMEOUT) --report reports/dscrl_blocks.md
