# ----------------------------------------------------------------------------
# config.mk  stock flow settings of the control block
# ----------------------------------------------------------------------------
DESIGN_DIR  := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_DIR := $(abspath $(DESIGN_DIR)/../..)

# design
export DESIGN_NAME     = dsa_ctrl
export DESIGN_NICKNAME = dsa_ctrl
export PLATFORM        = ihp-sg13g2
export VERILOG_FILES   = $(PROJECT_DIR)/rtl/dsa_ctrl.sv
export SDC_FILE        = $(DESIGN_DIR)/constraint.sdc
export CTRL_SDC        = $(SDC_FILE)
export NUM_CORES      ?= 2

# The platform reads the period from the SDC's text, where it is a variable.
export ABC_CLOCK_PERIOD_IN_PS = 20000

# corners
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# floorplan
# The core sits on the site grid (0.48 um) and the row grid (3.78 um), so the
# tracks fall on the pins. The platform's grid does not fit a 40 um core
# (PDN-0185), and its ring needs 20 um around the core.
export DIE_AREA      = 0 0 100.32 105.84
export CORE_AREA     = 20.16 22.68 80.16 83.16
export PLACE_DENSITY = 0.60
export MAKE_TRACKS   = $(WORK_HOME)/tcl/tracks.tcl

# clock tree and repair
# Liberty's fanout limit of 8 binds the tree too. Repair runs in POST_CTS_TCL
# instead of the flow's own step, after the SDC has been read again.
export CTS_CLUSTER_SIZE       = 8
export CTS_BUF_DISTANCE       = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(WORK_HOME)/tcl/post_cts.tcl
export HOLD_SLACK_MARGIN      = 0.1

# fill
# No decap cells, whose leakage is not wanted.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
