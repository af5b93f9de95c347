export DESIGN_NAME = vco_seq
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(PROJECT_DIR)/rtl/vco_seq.sv
export SDC_FILE = $(PROJECT_DIR)/flow/vco_seq.sdc
export SYNTH_HDL_FRONTEND = slang

# repair at both Liberty corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# the power ring needs a core of 100 um, 20 um inside the die; the core is on the site grid
export DIE_AREA = 0 0 141.12 145.74
export CORE_AREA = 20.16 22.68 120.96 124.74
export PLACE_DENSITY = 0.4

export MAKE_TRACKS = $(PROJECT_DIR)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(PROJECT_DIR)/flow/fastroute.tcl

# the Liberty fanout limit of 8 binds the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# a tree on the gated clock alone: buffers on CLK would toggle in power-down
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -clk_nets gated_clock \
	-sink_clustering_size $(CTS_CLUSTER_SIZE) -distance_between_buffers $(CTS_BUF_DISTANCE)

export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
