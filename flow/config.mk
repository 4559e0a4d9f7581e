export DESIGN_NAME = nouread_seq
export DESIGN_NICKNAME = nouread_seq
export PLATFORM = sky130hd

export VERILOG_FILES = $(ROOT)/rtl/nouread_seq.sv
export SDC_FILE = $(ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# CORNERS
# The stock flow repairs one corner unless it is given both.
LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# FLOORPLAN
export DIE_AREA = 0 0 90 90
export CORE_AREA = 10 10 80 80
export PLACE_DENSITY = 0.5

# TIMING REPAIR
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# REPORTS
export POST_FINAL_REPORT_TCL = $(ROOT)/flow/corners.tcl
