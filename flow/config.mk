export DESIGN_NAME = st_sequencer
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(DESIGN_DIR)/../rtl/st_sequencer.sv
export SDC_FILE = $(DESIGN_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# corners
export CORNERS = slow fast
export STDCELL_LIB_DIR = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
export SLOW_LIB_FILES = $(STDCELL_LIB_DIR)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(STDCELL_LIB_DIR)/sg13g2_stdcell_fast_1p32V_m40C.lib

# floorplan
export CORE_UTILIZATION = 25
export PLACE_DENSITY = 0.5

# tracks on the cells' grid, from the Tcl hooks that flow/run.sh writes into FLOW_HOOKS
export MAKE_TRACKS = $(FLOW_HOOKS)/tracks.tcl
export FASTROUTE_TCL = $(FLOW_HOOKS)/fastroute.tcl

# The Liberty fanout limit of 8 holds on the clock net too, so the leaves are clustered by 8 at most.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Port delays count from the tree's mean arrival, so timing is repaired in the hook, after the
# SDC is read again, instead of in the stock step. SDC_FILE is unset by then.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_HOOKS)/post_cts.tcl
export SEQUENCER_SDC = $(SDC_FILE)

# Hold is repaired 0.1 ns beyond zero with both corners in one session, which leaves room for
# the derated one-corner timing that follows the flow.
export HOLD_SLACK_MARGIN = 0.1

# fillers only, no decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
