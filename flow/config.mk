# nutick_cal through the stock OpenROAD flow on sky130hd. Read by flow/run_flow.sh, which sets
# NUTICK_ROOT (the project's root) and runs the flow in build/flow.
export DESIGN_NAME     = nutick_cal
export DESIGN_NICKNAME = nutick_cal
export PLATFORM        = sky130hd

export VERILOG_FILES = $(NUTICK_ROOT)/rtl/nutick_cal.sv
export SDC_FILE      = $(NUTICK_ROOT)/flow/nutick_cal.sdc
export ABC_CLOCK_PERIOD_IN_PS = 10000

# Both Liberty corners that the logic is judged at, so that repair sees slow setup and fast hold.
# Slow: ss, 100 C, 1.60 V (below the macro's 1.62 V minimum; the kit has no 1.62 V view).
# Fast: ff, -40 C, 1.95 V (the kit's fastest view at or below the macro's 1.98 V maximum).
# Synthesis and the single-corner steps use the slow view.
LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export LIB_FILES      = $(SLOW_LIB_FILES)
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# About 160 cells: a 100 um square core leaves room for the grid, the ports and repair.
export DIE_AREA  = 0 0 130 130
export CORE_AREA = 15 15 115 115
export PLACE_DENSITY = 0.45

# conb_1 padding before each legalisation (flow/conb_padding.tcl).
CONB_PADDING = $(NUTICK_ROOT)/flow/conb_padding.tcl
export PRE_DETAIL_PLACE_TCL             = $(CONB_PADDING)
export PRE_REPAIR_TIMING_POST_PLACE_TCL = $(CONB_PADDING)
export PRE_CTS_TCL                      = $(CONB_PADDING)
export PRE_GLOBAL_ROUTE_TCL             = $(CONB_PADDING)

# A fixed seed, so that a rerun routes alike.
export OR_SEED = 1
