export DESIGN_NAME = kerquad_sar
export DESIGN_NICKNAME = kerquad_sar
export PLATFORM = ihp-sg13g2

KERQUAD_FLOW := $(abspath $(dir $(DESIGN_CONFIG)))

# SOURCES
export VERILOG_FILES = $(abspath $(KERQUAD_FLOW)/../rtl/kerquad_sar.sv)
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(KERQUAD_FLOW)/kerquad_sar.sdc
export KERQUAD_SDC = $(SDC_FILE)

# CORNERS
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# FLOORPLAN AND PLACEMENT
export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.6
export MAKE_TRACKS = $(KERQUAD_FLOW)/make_tracks.tcl

# CLOCK TREE
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
# Timing is repaired in post_cts.tcl instead, once the SDC has been read again over the built tree.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(KERQUAD_FLOW)/post_cts.tcl

# ROUTING AND FILL
export FASTROUTE_TCL = $(KERQUAD_FLOW)/fastroute.tcl
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
