# Decimation filter through the kit's stock OpenROAD flow (run by benches/flow.py)
export DESIGN_NAME = decimator
export DESIGN_NICKNAME = decimator
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(SEIRO_ROOT)/rtl/decimator.sv
export SDC_FILE = $(SEIRO_ROOT)/flow/decimator/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# area mapping, because the BIST clock leaves about 30 ns of setup slack
export ABC_AREA = 1

# timing and repair at both corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.05

export CORE_UTILIZATION = 45
export PLACE_DENSITY = 0.65

# Liberty's fanout limit of 8 binds the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# tracks on the cells' grid, and decap cells left out of the fill
export MAKE_TRACKS = $(SEIRO_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(SEIRO_ROOT)/flow/fastroute.tcl
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
