# jdq_ctrl on sky130hd
JDQ_FLOW := $(abspath $(dir $(DESIGN_CONFIG)))
JDQ_ROOT := $(abspath $(JDQ_FLOW)/..)
JDQ_LIBS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = jdq_ctrl
export PLATFORM = sky130hd

# Sources, read by Yosys's built-in slang front end
export VERILOG_FILES = $(sort $(wildcard $(JDQ_ROOT)/rtl/*.sv))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(JDQ_SDC)
export ABC_CLOCK_PERIOD_IN_PS = 2000

# Slow and fast Liberty views
export CORNERS = slow fast
export SLOW_LIB_FILES = $(JDQ_LIBS)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(JDQ_LIBS)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Floorplan and placement
# Ports get buf_2: the stock choice, the smallest buffer, is a delay cell that takes much of rq's window
export BUFFER_PORTS_ARGS = -buffer_cell sky130_fd_sc_hd__buf_2
# 34% puts the last met4 strap about 12 um inside the right core edge. At 35% the grown logic put it at
# the edge, and its via stacks' met3 pads sat next to the met3 pins there (54 spacing violations that
# the detailed router could not clear)
export CORE_UTILIZATION = 34
export PLACE_DENSITY = 0.50
# Padding of two sites in global placement and one in detailed placement: the router's pin
# access then took 95 s in place of 387 s on 4 threads
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 2
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

# Routing: layer capacities for global routing
export FASTROUTE_TCL = $(JDQ_FLOW)/fastroute.tcl

# Antennas: the stock repair after global routing is skipped, because it uses jumpers, and
# flow/antennas.tcl places diodes with margin in its place. The repair after detailed routing may
# run twice: at 34% its first round left two nets over the side-area limit (clean-clone CI of f0a5858)
export SKIP_ANTENNA_REPAIR = 1
export POST_GLOBAL_ROUTE_TCL = $(JDQ_FLOW)/antennas.tcl
export MAX_REPAIR_ANTENNAS_ITER_DRT = 2

# Timing repair
# The tree's own repair is skipped, and flow/post_cts.tcl repairs after the SDC is read again
# with the tree built, so that port budgets follow the tree.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(JDQ_FLOW)/post_cts.tcl
export SETUP_SLACK_MARGIN = 0.05
export HOLD_SLACK_MARGIN = 0.1
export TNS_END_PERCENT = 100

# conb_1 beside some cells breaks npc.2, so it is padded before each legalisation
export PRE_DETAIL_PLACE_TCL = $(JDQ_FLOW)/padding.tcl
export PRE_CTS_TCL = $(JDQ_FLOW)/padding.tcl
export PRE_GLOBAL_ROUTE_TCL = $(JDQ_FLOW)/padding.tcl
export PRE_REPAIR_TIMING_POST_PLACE_TCL = $(JDQ_FLOW)/padding.tcl

# Threads and seed
export NUM_CORES ?= 2
export OR_SEED = 1
