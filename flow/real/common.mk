# Flow variables of every real block, the same on both platforms (included by each
# flow/real/<block>_<platform>/config.mk after its PLATFORM). Only the platform differs.
export TNS_END_PERCENT = 100
export NUM_CORES ?= 2
# no density (metal) fill: filler cells only, the same on both platforms
export USE_FILL = 0
