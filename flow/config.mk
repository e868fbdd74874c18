# Phase accumulator on sg13g2_stdcell
flow_dir := $(abspath $(dir $(DESIGN_CONFIG)))

export DESIGN_NAME = pfm_accumulator
export PLATFORM = ihp-sg13g2
export VERILOG_FILES = $(flow_dir)/../rtl/pfm_accumulator.sv
export SDC_FILE = $(flow_dir)/pfm_accumulator.sdc
# SDC_FILE is unset after floorplan: the tree's step reads this name
export PORT_SDC = $(SDC_FILE)

# timing repair at both corners, hold with 0.1 ns to spare
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# ABC reads the period in ps
export ABC_CLOCK_PERIOD_IN_PS = 100000

# 2500 um2 of cells at 55% in a core of 140 sites by 18 rows, on the 0.48 x 0.42 um
# track grid, rows on the 3.78 um row pitch; the 18 um margin holds the supply ring
export DIE_AREA = 0 0 102.72 105.84
export CORE_AREA = 17.76 18.9 84.96 86.94
export PLACE_DENSITY = 0.65

# clock tree: Liberty's fanout of 8 binds the leaves and the root
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
# ports budgeted on the built tree, then repair
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(flow_dir)/post_cts.tcl

# tracks on the cells' grid, and less capacity for global routing
export MAKE_TRACKS = $(flow_dir)/tracks.tcl
export FASTROUTE_TCL = $(flow_dir)/fastroute.tcl

# fillers without decaps
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
