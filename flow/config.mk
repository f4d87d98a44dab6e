# rom_ctrl on the stock ORFS flow, platform ihp-sg13g2
KOUSA_ROOT := $(abspath $(dir $(DESIGN_CONFIG))..)

export DESIGN_NAME = rom_ctrl
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(KOUSA_ROOT)/rtl/rom_ctrl.sv
export SDC_FILE = $(KOUSA_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# The kit's own Liberty, the same release as the SPICE models of the transistor read. The platform
# carries an older copy.
KIT_LIB := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export TYP_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_typ_1p20V_25C.lib
export LIB_FILES = $(TYP_LIB_FILES)

# floorplan
# The core sits on the routing grid below (0.48 um by 0.42 um) and holds sixteen rows of 3.78 um. The
# 17.6 um around it takes the platform's supply ring.
export DIE_AREA = 0 0 96.00 95.76
export CORE_AREA = 17.76 17.64 78.24 78.12
export PLACE_DENSITY = 0.40
export IO_CONSTRAINTS = $(KOUSA_ROOT)/flow/io.tcl

# clock tree
# Liberty's fanout limit of 8 binds the tree, so a leaf buffer drives eight flops at most. These are
# the stock arguments without the dummy load that balances the two leaves. On seven flops that load
# (a buf_8 input) only added energy to every cycle of the read.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -sink_clustering_size $(CTS_CLUSTER_SIZE) \
  -distance_between_buffers $(CTS_BUF_DISTANCE) -dont_use_dummy_load

# Timing repair after the tree runs in post_cts.tcl, once the SDC is read again with the tree
# propagated. SDC_FILE is unset by then, so the path goes under a name of our own.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(KOUSA_ROOT)/flow/post_cts.tcl
export KOUSA_SDC = $(SDC_FILE)
export HOLD_SLACK_MARGIN = 0.05
export SETUP_SLACK_MARGIN = 0.02

# routing
# The platform's tracks miss the cells' pin grid, so the first five metals get the cells' pitches.
export MAKE_TRACKS = $(KOUSA_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(KOUSA_ROOT)/flow/fastroute.tcl

# fillers only, no decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
