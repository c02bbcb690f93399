# Self-test sequencer through the stock ORFS flow on ihp-sg13g2
GLACOL_FLOW := $(abspath $(dir $(DESIGN_CONFIG)))
GLACOL_ROOT := $(abspath $(GLACOL_FLOW)/..)
GLACOL_LIB := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

export DESIGN_NAME = glacol_seq
export DESIGN_NICKNAME = glacol_seq
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(GLACOL_ROOT)/rtl/glacol_seq.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(GLACOL_FLOW)/constraint.sdc

# The post-CTS hook reads the SDC again, and SDC_FILE is erased before that stage.
export GLACOL_SDC = $(GLACOL_FLOW)/constraint.sdc

# The kit's slow Liberty is characterised at 125 C, above the column's 85 C, and we keep it as margin.
export LIB_FILES = $(GLACOL_LIB)/sg13g2_stdcell_typ_1p20V_25C.lib
export SLOW_LIB_FILES = $(GLACOL_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(GLACOL_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export CORNERS = slow fast

# floorplan
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.60
export MAKE_TRACKS = $(GLACOL_FLOW)/make_tracks.tcl

# clock tree
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(GLACOL_FLOW)/post_cts.tcl

# The margins cover the gap between the flow's estimated parasitics and the extracted ones.
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# routing
export FASTROUTE_TCL = $(GLACOL_FLOW)/fastroute.tcl
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export PRE_DETAIL_ROUTE_TCL = $(GLACOL_FLOW)/fill.tcl
