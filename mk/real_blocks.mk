# Real blocks: ORFS's gcd on our platform (flow/platform/splitclock_sc12t) and on
# sky130hd, to the end, signed off on the merged GDS; writes build/real_blocks/summary.json,
# reports/real_blocks.md + reports/real_blocks_<block>.png and the goals' misses in UNMET.md.
.PHONY: real-blocks
REAL_BLOCKS ?= gcd_sc12t gcd_hd counter16_sc12t counter16_hd
# ORFS NUM_CORES (at most 4) and the timeout of each tool run (s)
REAL_CORES ?= 2
REAL_TIMEOUT ?= 3600

real-blocks: env-real-blocks cells
	$(PY) -m cellaudit.realblock.run --build $(BUILD) --blocks $(REAL_BLOCKS) --report reports \
	    --num-cores $(REAL_CORES) --timeout $(REAL_TIMEOUT)
