# OpenROAD-flow-scripts configuration of posvid_logic on sky130hd, run by flow/run.sh

POSVID_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
POSVID_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = posvid_logic
export DESIGN_NICKNAME = posvid_logic
export PLATFORM = sky130hd

export VERILOG_FILES = $(POSVID_FLOW)/../rtl/posvid_logic.sv
export SDC_FILE = $(POSVID_FLOW)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# The stock flow repairs one corner unless it is given both. There is no 125 C Liberty, so the
# slow corner is the kit's 100 C one at 1.60 V, just below the supply's 1.62 V floor. The fast
# corner is -40 C at 1.95 V, just below its 1.98 V ceiling.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(POSVID_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(POSVID_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# floorplan
export CORE_UTILIZATION = 30
export CORE_MARGIN = 4
export PLACE_DENSITY = 0.6
export IO_CONSTRAINTS = $(POSVID_FLOW)/io.tcl

# per-corner slack and SDF, after extraction
export POST_FINAL_REPORT_TCL = $(POSVID_FLOW)/report.tcl
