export DESIGN_NAME = encoder
export DESIGN_NICKNAME = encoder
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(CLOMOD_ROOT)/rtl/encoder.sv
export SDC_FILE = $(CLOMOD_ROOT)/flow/encoder.sdc
export SYNTH_HDL_FRONTEND = slang

# CORNERS
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# TIMING REPAIR
export SETUP_SLACK_MARGIN = 0.02
export HOLD_SLACK_MARGIN = 0.03

# write_sdc drops the derate, so every step that times applies it again.
DERATE = $(CLOMOD_ROOT)/flow/derate.tcl
export PRE_FLOORPLAN_TCL = $(DERATE)
export PRE_GLOBAL_PLACE_TCL = $(DERATE)
export PRE_RESIZE_TCL = $(DERATE)
export PRE_REPAIR_TIMING_POST_PLACE_TCL = $(DERATE)
export PRE_DETAIL_PLACE_TCL = $(DERATE)
export PRE_CTS_TCL = $(DERATE)
export PRE_GLOBAL_ROUTE_TCL = $(DERATE)
export PRE_DETAIL_ROUTE_TCL = $(DERATE)
export PRE_FINAL_REPORT_TCL = $(DERATE)

# POWER
# The outputs drive lane inputs a short wire away, so they take no port buffers, and the
# registers keep the single-drive flop.
export DONT_BUFFER_PORTS = 1
export DONT_USE_CELLS += sg13g2_dfrbpq_2

# HOLD REPAIR
# The inputs need hold fix at the slow corner, where the clock tree adds about 0.16 ns. The
# repair reaches first for dlygate4sd3 (0.54 ns there), which leaves no setup margin through
# mode_q's OR, and then leaves the violation, so the shorter delay cells serve.
export DONT_USE_CELLS += sg13g2_dlygate4sd3_1

# FLOORPLAN
# The platform's power grid puts its TopMetal straps 13.6 um into the core and needs 40 um
# beyond them, more than the cells need, so the core is set by size rather than by utilization.
export DIE_AREA = 0 0 94.5 94.5
export CORE_AREA = 17.5 17.5 77.0 77.0
export PLACE_DENSITY = 0.6

# CLOCK TREE
# The Liberty fanout limit of 8 holds on the clock nets too, so one buf_2 drives the six
# registers. TritonCTS builds a level of leaves below its root whatever the sink count, and
# flow/clock_root.tcl merges them into the root before the hold repair.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export CTS_BUF_LIST = sg13g2_buf_2
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(CLOMOD_ROOT)/flow/clock_root.tcl

# ROUTING
export MAKE_TRACKS = $(CLOMOD_ROOT)/flow/tracks.tcl
export FASTROUTE_TCL = $(CLOMOD_ROOT)/flow/fastroute.tcl

# No decap: the fill cells are the kit's empty fillers only.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
