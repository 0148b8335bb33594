# SHRAM controller through the stock OpenROAD-flow-scripts flow on sky130hd.
# Read by `make -f $FLOW_HOME/Makefile DESIGN_CONFIG=flow/config.mk` (flow/ctrl_flow.sh runs it):
# the controller and its strobe gate (kit clock-gate cells), SystemVerilog through Yosys's read_slang,
# timing repaired at the kit's slow and fast Liberty corners, port budgets set again once the clock
# tree is built (post_cts.tcl).
SHRAM_FLOW := $(abspath $(dir $(DESIGN_CONFIG)))
SHRAM_RTL  := $(abspath $(SHRAM_FLOW)/../rtl)
SHRAM_LIB  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME     = shram_ctrl
export DESIGN_NICKNAME = shram_ctrl
export PLATFORM        = sky130hd

export VERILOG_FILES      = $(SHRAM_RTL)/shram_ctrl.sv $(SHRAM_RTL)/shram_sclk.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(SHRAM_FLOW)/constraint.sdc

# Repair at both ends, not at the platform's typical library alone: the slow corner sets setup,
# the fast one hold.  The same pair as flow/ctrl_flow.sh reports and as signoff's sky130hd default.
export CORNERS         = slow fast
export SLOW_LIB_FILES  = $(SHRAM_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES  = $(SHRAM_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

export CORE_UTILIZATION = 35
export PLACE_DENSITY    = 0.55

# Clock tree, then port budgets against it, then repair (post_cts.tcl); a little hold margin over
# what the final extraction moves.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(SHRAM_FLOW)/post_cts.tcl
export SHRAM_CTRL_SDC         = $(SHRAM_FLOW)/constraint.sdc
export HOLD_SLACK_MARGIN      = 0.1
