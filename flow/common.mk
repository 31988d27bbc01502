# Flow settings shared by the test logic and the decimation filter (included by their config.mk)
export PLATFORM = ihp-sg13g2
export SYNTH_HDL_FRONTEND = slang

# timing and repair at both corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.05

# Liberty's fanout limit of 8 binds the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# tracks on the cells' grid, and decap cells left out of the fill
export MAKE_TRACKS = $(SEIRO_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(SEIRO_ROOT)/flow/fastroute.tcl
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
