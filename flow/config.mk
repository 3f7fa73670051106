# Soard decoder on sky130hd

export DESIGN_NAME     = soard_decoder
export DESIGN_NICKNAME = soard_decoder
export PLATFORM        = sky130hd

# Sources
export VERILOG_FILES        = $(SOARD_ROOT)/rtl/soard_decoder.sv
export VERILOG_INCLUDE_DIRS = $(SOARD_ROOT)/rtl
export SYNTH_HDL_FRONTEND   = slang
export SDC_FILE             = $(SOARD_ROOT)/flow/constraint.sdc

# Give ABC the period in picoseconds. The stock rule scrapes it from the SDC's text, where it is a variable in nanoseconds.
export ABC_CLOCK_PERIOD_IN_PS = 20000

# Floorplan
# The core is wider than the met4 strap pitch of 27.14 um so that the grid has stripes to land on.
export DIE_AREA      = 0 0 70 70
export CORE_AREA     = 10 10 60 60
export PLACE_DENSITY = 0.5

# Library corners
SOARD_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(SOARD_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SOARD_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Port buffers
# Buffer the inputs only. Every decoder output already drives a buf_2 of its own in soard's top level.
export BUFFER_PORTS_ARGS = -inputs

# Timing repair
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1
export TNS_END_PERCENT = 100

# Port delays count from the built tree, so repair after the tree runs in our own hook.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(SOARD_ROOT)/flow/post_cts.tcl
export SOARD_SDC    = $(SOARD_ROOT)/flow/constraint.sdc
