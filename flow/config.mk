export DESIGN_NAME = tx_logic
export PLATFORM = sky130hd

export VERILOG_FILES = $(sort $(wildcard $(PROJECT)/rtl/*.sv))
export VERILOG_INCLUDE_DIRS = $(PROJECT)/rtl
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(PROJECT)/flow/constraint.sdc

# slow and fast corners bound the lane's ss (1.71 V, 105 C) and ff (1.89 V, -40 C)
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib

export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.60
export HOLD_SLACK_MARGIN = 0.1
export TNS_END_PERCENT = 100

# input budgets move to the built tree before timing repair
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(PROJECT)/flow/post_cts.tcl
export POST_FINAL_REPORT_TCL = $(PROJECT)/flow/report.tcl
export LOGIC_SDC = $(SDC_FILE)
# d's window, read by the constraints and the lane's benches
export D_WINDOW = $(PROJECT)/flow/d_window.tcl
