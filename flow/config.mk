project := $(abspath $(dir $(DESIGN_CONFIG))..)

export DESIGN_NAME = ratstrobe_logic
export PLATFORM = asap7

export VERILOG_FILES = $(filter-out %_cosim.sv,$(sort $(wildcard $(project)/rtl/*.sv)))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(project)/flow/ratstrobe_logic.sdc

# Corners
# Synthesis maps at the slow corner, and every repair after it sees both.
export CORNER = WC
export CORNERS = slow fast
export SLOW_LIB_FILES = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES = $(BC_NLDM_LIB_FILES)

# Cells
# The clk4 outputs have 200 ps from the clk4 pin, tree included, which RVT cells miss at the slow
# corner. The kit's fast RVT Liberty also differs from its slow one in the XOR arcs, and the LVT
# pair does not.
export ASAP7_USE_VT = LVT
export DONT_BUFFER_PORTS = 1

# Floorplan and placement
export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.50
# A free site each side of every cell keeps neighbouring pins apart, which cuts each pin access
# search to under half. The core has room for it.
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 1
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

# Clock tree, with a strong root for a short insertion delay
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -root_buf BUFx24_ASAP7_75t_L -buf_list BUFx12f_ASAP7_75t_L

# Repair, in ps
export HOLD_SLACK_MARGIN = 20

# Detailed routing
# The global routing step runs pin access and keeps the access points in the database, so the
# detailed router takes them rather than search again, with the same first pass. The other
# arguments are the flow's own defaults.
export DETAILED_ROUTE_ARGS = -droute_end_iter 64 -verbose 1 -drc_report_iter_step 5 -no_pin_access

export POST_FINAL_REPORT_TCL = $(project)/flow/corners.tcl
