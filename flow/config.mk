# vintre_logic on the stock ORFS asap7 platform
FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))

export PLATFORM    = asap7
export DESIGN_NAME = vintre_logic

export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES      = $(sort $(wildcard $(FLOW_DIR)/../rtl/*.sv))
export SDC_FILE           = $(FLOW_DIR)/constraint.sdc

# corners
# Synthesis maps at the slow corner, and repair sees both, since the flow
# otherwise times only the platform's default fast corner.
export CORNER          = WC
export CORNERS         = slow fast
export SLOW_LIB_FILES  = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES  = $(BC_NLDM_LIB_FILES)
export HOLD_SLACK_MARGIN  = 20
export SETUP_SLACK_MARGIN = 20

# RVT alone leaves the sequencer's phase search 87 ps short at the slow
# corner, so repair may swap critical cells to LVT.
export ASAP7_USE_VT = RVT LVT

# floorplan
export CORE_UTILIZATION  = 30
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN       = 2
export PLACE_DENSITY     = 0.40
export IO_CONSTRAINTS    = $(FLOW_DIR)/pins.tcl

# one thread: two gave the same layout for 10% more CPU time
export NUM_CORES = 1
