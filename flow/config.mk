# txclk_ctrl through the stock OpenROAD flow on the kit's sg13g2 cells; run by flow/flow.py
# every path absolute: the flow runs from its own folder
FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(DESIGN_CONFIG))))
RTL_DIR := $(abspath $(FLOW_DIR)/../rtl)
KIT_LIB := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

export PLATFORM = ihp-sg13g2
export DESIGN_NAME = txclk_ctrl
export DESIGN_NICKNAME = txclk_ctrl

# design
export VERILOG_FILES = $(addprefix $(RTL_DIR)/,$(shell cat $(RTL_DIR)/files.f))
export SYNTH_HDL_FRONTEND = slang
export VERILOG_TOP_PARAMS = $(TXCLK_TOP_PARAMS)
export SDC_FILE = $(FLOW_DIR)/txclk.sdc

# corners: the stock flow repairs only the corners it is given
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib

# two threads: the bench's share of the machine, as the DRC's two parts
export NUM_CORES = 2

# floorplan
export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.50
export PRE_FLOORPLAN_TCL = $(FLOW_DIR)/keep_delay.tcl

# tracks on the cells' grid, and the router's layer adjustment
export MAKE_TRACKS = $(FLOW_DIR)/tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# clock tree: Liberty's fanout limit of 8 binds the tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 50
export PRE_CTS_TCL = $(FLOW_DIR)/cts_release.tcl
export POST_CTS_TCL = $(FLOW_DIR)/keep_delay.tcl

# hold repaired with some margin over both corners
export HOLD_SLACK_MARGIN = 0.1

# slack at each corner on the extracted layout, after the flow's own final report
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/slack.tcl

# fill: no decap cells (placed before detailed routing, fill cells alone are clean)
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# metal fill on Metal1 to TopMetal2 for the global density rules (the platform's rules)
export USE_FILL = 1
