# Stock sky130hd flow for the test-mode controller
export DESIGN_NAME = controller
export DESIGN_NICKNAME = controller
export PLATFORM = sky130hd

export VERILOG_FILES = $(CONTROLLER_HOME)/rtl/controller.sv
export SDC_FILE = $(CONTROLLER_HOME)/flow/controller.sdc
export CONTROLLER_SDC = $(CONTROLLER_HOME)/flow/controller.sdc
export SYNTH_HDL_FRONTEND = slang

# corners
export PDK_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PDK_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(PDK_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# floorplan
export DIE_AREA = 0 0 60 60
export CORE_AREA = 5.52 5.44 54.74 54.4
export PLACE_DENSITY = 0.5

# Timing is repaired after the tree is built, once port budgets follow it.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(CONTROLLER_HOME)/flow/post_cts.tcl
