# Tap cells. SC12T_TAP_DISTANCE (um) comes from the tap reach rules (LU.2/LU.3) and the
# template's tap pitch (cellaudit.block.run.tap_distance, set by config.mk).
tapcell -distance $::env(SC12T_TAP_DISTANCE) -tapcell_master $::env(TAP_CELL_NAME)
