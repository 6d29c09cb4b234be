# Test-mode logic on sky130hd, run by flow/run.sh from the project's root
export DESIGN_NAME = addquen_testmode
export DESIGN_NICKNAME = addquen_testmode
export PLATFORM = sky130hd

export VERILOG_FILES = rtl/addquen_testmode.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = flow/addquen_testmode.sdc

export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.6

# Timing repair at both corners
SKY130HD_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

export OR_SEED = 1

# The stock final report gives only the worst slack of both corners. This hook
# adds each corner's worst paths as reports/.../6_corner_slack.rpt.
export POST_FINAL_REPORT_TCL = flow/corner_slack.tcl
