FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
ROOT_DIR := $(abspath $(FLOW_DIR)/..)
CORNER_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# DESIGN
export DESIGN_NAME     = tx_sequencer
export DESIGN_NICKNAME = tx_sequencer
export PLATFORM        = sky130hd

export VERILOG_FILES      = $(ROOT_DIR)/rtl/tx_sequencer.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FLOW_DIR)/constraint.sdc

# CORNERS
# The stock flow repairs only the corners it is given, so both kit extremes
# are listed and timing repair sees each of them.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(CORNER_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(CORNER_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Synthesis maps against LIB_FILES alone, which the platform sets to the
# typical library. The slow library is put in its place so that ABC weighs
# the stacked gates as they are at the corner that binds setup.
override export LIB_FILES = $(SLOW_LIB_FILES)

# ABC still picks three- and four-input ORs, whose series pull-up is the
# slowest arc at the slow corner, and the resizer cannot map them away.
export DONT_USE_CELLS += sky130_fd_sc_hd__or3_* sky130_fd_sc_hd__or3b_* \
    sky130_fd_sc_hd__or4_* sky130_fd_sc_hd__or4b_* sky130_fd_sc_hd__or4bb_*

# FLOORPLAN AND PLACEMENT
export CORE_UTILIZATION = 40
export PLACE_DENSITY    = 0.60

# REPAIR
# Both repairs aim 0.1 ns past zero, because they work on estimated
# parasitics while the figures are read on the routed extraction.
export HOLD_SLACK_MARGIN  = 0.10
export SETUP_SLACK_MARGIN = 0.10
export TNS_END_PERCENT    = 100

# REPRODUCIBILITY
export NUM_CORES = 2
export OR_SEED   = 1
