# SAR calibration logic on sky130hd

export DESIGN_NAME = prescaler_cal
export DESIGN_NICKNAME = prescaler_cal
export PLATFORM = sky130hd

export VERILOG_FILES = $(DESIGN_DIR)/../rtl/prescaler_cal.sv
export SDC_FILE = $(DESIGN_DIR)/constraint.sdc

# Size the core for 22 flops
export CORE_UTILIZATION = 30
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 2
export PLACE_DENSITY = 0.55

# Repair at the slow and fast corners
LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
# Repair 0.1 ns past zero, because the routed parasitics take back part of it
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# Report the slacks of each corner apart
export POST_FINAL_REPORT_TCL = $(DESIGN_DIR)/corner_slack.tcl
