# Routed blocks: plain OpenROAD flow in flow/, merged-GDS sign-off, power-clock check.
# `make block` builds flow/allcells and flow/adder4 (mapped by `cellaudit dscrl-map`) from source
# into $(BUILD)/block, writes $(BUILD)/block/summary.json
# and rewrites reports/blocks.md + reports/block_<name>.png.
.PHONY: block
BLOCKS ?= allcells adder4
# OpenROAD/sign-off timeout per step (s): a loaded shared machine gives the router a fraction of a core
BLOCK_TIMEOUT ?= 3600

block: env-block cells
	$(PY) -m cellaudit.block.run --build $(BUILD) --blocks $(BLOCKS) --report reports --timeout $(BLOCK_TIMEOUT)
