# gridos_counter on sky130hd through the stock ORFS flow; flow/run.sh sets COUNTER_ROOT
ifeq ($(COUNTER_ROOT),)
$(error COUNTER_ROOT is not set: run flow/run.sh)
endif

export DESIGN_NAME = gridos_counter
export DESIGN_NICKNAME = gridos_counter
export PLATFORM = sky130hd

export VERILOG_FILES = $(COUNTER_ROOT)/rtl/gridos_counter.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(COUNTER_ROOT)/flow/constraint.sdc
export COUNTER_SDC = $(COUNTER_ROOT)/flow/constraint.sdc

# floorplan
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.55

# slow and fast corners, repaired together
LIBERTY = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# timing repair after the tree, with port budgets from the built tree
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(COUNTER_ROOT)/flow/post_cts.tcl
