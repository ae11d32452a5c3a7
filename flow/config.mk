# ORFS design configuration of spirec_ctrl; SPIREC_ROOT is set by spirec/flow.py
export DESIGN_NAME = spirec_ctrl
export DESIGN_NICKNAME = spirec_ctrl
export PLATFORM = sky130hd

# Our own synthesis is the one simulated, so the flow starts from its netlist
export VERILOG_FILES = $(SPIREC_ROOT)/rtl/spirec_ctrl.sv
export SYNTH_NETLIST_FILES = $(SPIREC_ROOT)/build/ctrl/spirec_ctrl_flow.v
export SDC_FILE = $(SPIREC_ROOT)/flow/spirec_ctrl.sdc

# Slow and fast corners, both repaired. The slow one is the kit's lowest supply (1.28 V at
# -40 C); the logic keeps running on a rail down to the detector's V_off (about 0.96 V at
# ss_cold), and below 1.28 V its timing is shown only by the transistor startup bench. The
# fast one is 1.95 V at -40 C, for hold.
LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v28.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.6

# Cells that the RTL places by hand
export POST_PDN_TCL = $(SPIREC_ROOT)/flow/keep_cells.tcl

# Slack at each corner after extraction
export POST_FINAL_REPORT_TCL = $(SPIREC_ROOT)/flow/slack.tcl
