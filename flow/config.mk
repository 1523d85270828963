flow_dir := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME = controller
export PLATFORM    = ihp-sg13g2

export VERILOG_FILES = $(flow_dir)/../rtl/controller.sv
export SDC_FILE      = $(flow_dir)/controller.sdc

# the stock Verilog reader stops at the function's return
export SYNTH_HDL_FRONTEND = slang

# both corners in every repair
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# floorplan: the cells fill 60 % of the core, and the power ring needs 20 um around it
export DIE_AREA  = 0 0 170 170
export CORE_AREA = 20 20 150 150
export PLACE_DENSITY = 0.6
export IO_CONSTRAINTS = $(flow_dir)/pins.tcl

# Liberty's fanout limit of 8 holds on the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 50

# fill cells only, since the kit's decap cells have been seen to break its rule M1.b
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export OR_SEED = 1

# routing tracks on the cells' grid
export MAKE_TRACKS   = $(flow_dir)/tracks.tcl
export FASTROUTE_TCL = $(flow_dir)/fastroute.tcl
