# f0_meter through the stock ORFS flow, ihp-sg13g2
export DESIGN_NAME = f0_meter
export PLATFORM = ihp-sg13g2

export METER_FLOW = $(patsubst %/,%,$(dir $(DESIGN_CONFIG)))
export VERILOG_FILES = $(METER_FLOW)/../rtl/f0_meter.sv
export SDC_FILE = $(METER_FLOW)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# floorplan
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.6

# both Liberty corners, so that repair sees setup at slow and hold at fast
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# Liberty's fanout limit of 8 binds the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# tracks on the cells' grid
export MAKE_TRACKS = $(METER_FLOW)/tracks.tcl
export FASTROUTE_TCL = $(METER_FLOW)/fastroute.tcl

# Fill cells only. The platform's decap fill would add 60 to 140 nW of
# leakage at tt on the meter's rail (design review DR3).
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export NUM_CORES = 2
export OR_SEED = 42
