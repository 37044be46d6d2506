# the test-mode logic through the stock flow on ihp-sg13g2; LOGIC_HOME is set by run.sh
export DESIGN_NAME = ophrel_test
export DESIGN_NICKNAME = ophrel_test
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(LOGIC_HOME)/ophrel_test.sv
export SDC_FILE = $(LOGIC_HOME)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# both corners repaired and timed: slow 1.08 V 125 C, fast 1.32 V -40 C
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# about 50 flops: a small core, loosely placed
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.55

# liberty's fanout limit of 8 binds the clock tree
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# tracks on the cells' grid, lighter layer adjustment
export MAKE_TRACKS = $(LOGIC_HOME)/flow/tracks.tcl
export FASTROUTE_TCL = $(LOGIC_HOME)/flow/fastroute.tcl

# no decap cells in the fill
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# worst slack of each corner after extraction
export POST_FINAL_REPORT_TCL = $(LOGIC_HOME)/flow/corner_slack.tcl

# pins on the top and bottom edges: on the left and right ones they met the rails' via stacks
export PLACE_PINS_ARGS = -exclude left:* -exclude right:*
