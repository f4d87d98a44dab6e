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

# no clock tree
# The seven flops sit within a few microns, and the stock tree put two levels of buf_2 (0.3 ns at the
# slow corner) into CLK to ADDR, which races WLEN in the replica timing, and added 0.13 pJ to every
# read. pre_cts.tcl takes the clock off before the tree builder runs, so it finds no clock net and the
# flops stay on the CLK pin. Liberty's fanout limit of 8 still holds on the pin's seven sinks.
export PRE_CTS_TCL = $(KOUSA_ROOT)/flow/pre_cts.tcl

# Timing repair runs in post_cts.tcl, once the SDC is read again with the clock propagated. SDC_FILE is unset by then, so the path goes under a name of our own.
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

# The decoder and the replica timing sit next to the outputs, and the read bench drives the inputs
# through kit buffers, so port buffers would only add a stage to CLK to ADDR and energy to each read.
export DONT_BUFFER_PORTS = 1
