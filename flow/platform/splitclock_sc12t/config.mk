# OpenROAD-flow-scripts platform of splitclock_sc12t (issue 15). Point ORFS at it with
#   make -f $FLOW_HOME/Makefile DESIGN_CONFIG=... PLATFORM=splitclock_sc12t PLATFORM_DIR=<this dir>
# It reads the repository's committed views in place (lib/splitclock_sc12t.lef, lib/*.lib) and
# our cell GDS from build/gds (`make cells`); nothing is copied into $FLOW_HOME. Run-time files
# (the GDS layer map) go under build/real_blocks/platform (`python -m cellaudit.realblock.platform
# prepare`, done by `make real-blocks`).
export PROCESS = 130

# the repository holding this platform, its build directory, a Python that imports cellaudit
export SC12T_ROOT ?= $(abspath $(PLATFORM_DIR)/../../..)
export SC12T_BUILD ?= $(SC12T_ROOT)/build
SC12T_PYTHON ?= $(firstword $(wildcard $(SC12T_ROOT)/.venv/bin/python) python3)

# Values the repository holds (tap distance from LU.2/LU.3, rail width, track plan): set in the
# environment by cellaudit.realblock, else asked of it once here.
ifeq ($(SC12T_TAP_DISTANCE),)
  $(foreach v,$(shell PYTHONPATH=$(SC12T_ROOT)/src $(SC12T_PYTHON) -m cellaudit.realblock.platform make-vars),$(eval export $(v)))
endif
ifeq ($(SC12T_TAP_DISTANCE),)
  $(error [ERROR][FLOW] splitclock_sc12t: could not read the SC12T_* values (PYTHONPATH=$(SC12T_ROOT)/src $(SC12T_PYTHON) -m cellaudit.realblock.platform make-vars))
endif

#-----------------------------------------------------
# Tech/Libs: the kit's tech LEF, our LEF over it, Liberty of the typical corner (the shipped
# corners' Liberty lie beside it, lib/splitclock_sc12t__<corner>.lib; sign-off STA reads each)
#-----------------------------------------------------
export TECH_LEF = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef
export SC_LEF = $(SC12T_ROOT)/lib/splitclock_sc12t.lef
export LIB_FILES = $(SC12T_ROOT)/lib/splitclock_sc12t__tt_025C_1v80.lib $(ADDITIONAL_LIBS)
export GDS_FILES = $(SC12T_BUILD)/gds/splitclock_sc12t.gds $(ADDITIONAL_GDS)

# DSCRL cells run on the 4-phase power clock: never in a static design. Their outputs have no
# function (clocked by PCL), so yosys' read_liberty -unit_delay would make them abc9 boxes
# without timing, which abc_new refuses: they stay plain black boxes.
export DONT_USE_CELLS += splitclock_sc12t__dscrl_*
# (a yosys selection: "=" takes in the black-box modules, which a plain pattern skips)
export UNSET_ABC9_BOX_CELLS = =splitclock_sc12t__dscrl_*

export FILL_CELLS ?= splitclock_sc12t__fill_1 splitclock_sc12t__fill_2 splitclock_sc12t__fill_4

#-----------------------------------------------------
# Yosys
#-----------------------------------------------------
export TIEHI_CELL_AND_PORT = splitclock_sc12t__conb_1 HI
export TIELO_CELL_AND_PORT = splitclock_sc12t__conb_1 LO
export MIN_BUF_CELL_AND_PORTS = splitclock_sc12t__buf_2 A X
export ABC_DRIVER_CELL = splitclock_sc12t__buf_1
export ABC_LOAD_IN_FF = 5

#-----------------------------------------------------
# Floorplan
#-----------------------------------------------------
export PLACE_SITE = sc12t
export IO_PLACER_H ?= met3
export IO_PLACER_V ?= met2
export MAKE_TRACKS ?= $(PLATFORM_DIR)/make_tracks.tcl
export PDN_TCL ?= $(PLATFORM_DIR)/pdn.tcl
export TAP_CELL_NAME = splitclock_sc12t__tap_1
export TAPCELL_TCL ?= $(PLATFORM_DIR)/tapcell.tcl
export MACRO_PLACE_HALO ?= 40 40

#-----------------------------------------------------
# Place and route
#-----------------------------------------------------
export PLACE_DENSITY ?= 0.60
export MIN_ROUTING_LAYER ?= met1
export MIN_CLK_ROUTING_LAYER ?= met3
export MAX_ROUTING_LAYER ?= met5

#-----------------------------------------------------
# RC: the kit's OpenRCX rules (setRC.tcl reads per-layer RC from the same file)
#-----------------------------------------------------
export RCX_RULES = $(PDK_ROOT)/sky130A/libs.tech/openlane/rules.openrcx.sky130A.nom.calibre

#-----------------------------------------------------
# GDS: KLayout technology (no layer numbers) and the layer map generated from
# tech/sky130/layers.yaml
#-----------------------------------------------------
export KLAYOUT_TECH_FILE = $(PLATFORM_DIR)/splitclock_sc12t.lyt
export GDS_LAYER_MAP ?= $(SC12T_BUILD)/real_blocks/platform/splitclock_sc12t.map

# No IR-drop analysis (supply voltages live in tech/sky130/operating_points.yaml only)
export PWR_NETS_VOLTAGES =
export GND_NETS_VOLTAGES =
export REMOVE_CELLS_FOR_EQY = splitclock_sc12t__tap_*
export REMOVE_CELLS_FOR_LEC = splitclock_sc12t__tap_*
