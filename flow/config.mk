# tsc_phase_gen on sky130hd through the stock flow
export DESIGN_NAME     = tsc_phase_gen
export DESIGN_NICKNAME = tsc_phase_gen
export PLATFORM        = sky130hd

export PROJECT_FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
export VERILOG_FILES    = $(PROJECT_FLOW_DIR)/../rtl/tsc_phase_gen.sv
export SDC_FILE         = $(PROJECT_FLOW_DIR)/constraint.sdc

# SDC_FILE is cleared before the step after the clock tree, so the hook reads this one.
export PHASE_GEN_SDC    = $(PROJECT_FLOW_DIR)/constraint.sdc

# Repair corners
# The macro runs from 1.62 V to 1.98 V and 0 C to 70 C. The kit's nearest libraries are 1.60 V
# and 1.95 V at -40 C and 100 C. At 1.60 V the cold library is the slower one (inverted
# temperature dependence), so setup is repaired there. At 1.95 V the hot library has the faster
# gates and the cold one the faster flops, so hold is repaired at -40 C and benches/flow.py times
# the routed block with all four libraries. No library reaches 1.98 V, so the fast side rests
# on 1.95 V and the hold margin.
LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS         = slow fast
export SLOW_LIB_FILES  = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES  = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Floorplan
# The die is sized for the grid's met4 and met5 straps, not for the few cells.
export DIE_AREA        = 0 0 80 80
export CORE_AREA       = 10 10 70 70
export PLACE_DENSITY   = 0.40

# Timing repair
export HOLD_SLACK_MARGIN      = 0.1
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(PROJECT_FLOW_DIR)/post_cts.tcl
