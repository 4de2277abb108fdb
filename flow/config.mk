# ORFS configuration of cfia_seq; SEQ_ROOT is the project's root
export DESIGN_NAME = cfia_seq
export DESIGN_NICKNAME = cfia_seq
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(SEQ_ROOT)/rtl/cfia_seq.sv $(SEQ_ROOT)/rtl/cfia_lo.sv
export SDC_FILE = $(SEQ_ROOT)/flow/cfia_seq.sdc
export SEQ_SDC = $(SEQ_ROOT)/flow/cfia_seq.sdc
export SYNTH_HDL_FRONTEND = slang

# The flop without Q_N is kept out, as in rtl/cfia_seq.tcl, so that pad_req comes
# from a Q_N pin and not through an inverter.
export DONT_USE_CELLS += sg13g2_dfrbpq_1 sg13g2_dfrbpq_2

# timing corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# floorplan
# The core is sized for the power grid's TopMetal straps (40 um of strap at an
# offset of 13.6 um), not for the cells, which fill about an eighth of it.
export DIE_AREA = 0 0 95 95
export CORE_AREA = 17.5 17.5 77.5 77.5
export PLACE_DENSITY = 0.6

# The tree is built first and the SDC read again before repair, so that port
# budgets see the tree's latency.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(SEQ_ROOT)/flow/post_cts.tcl

# the LO nets stay out of port buffering
export PRE_GLOBAL_PLACE_TCL = $(SEQ_ROOT)/flow/pre_place.tcl

# Liberty's fanout limit of 8 binds the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# routing
export MAKE_TRACKS = $(SEQ_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(SEQ_ROOT)/flow/fastroute.tcl

# fill, without the platform's decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# per-corner slack beside the final report
export POST_FINAL_REPORT_TCL = $(SEQ_ROOT)/flow/final_corners.tcl
