export DESIGN_NAME = test_sequencer
export PLATFORM = sky130hd

SEQUENCER_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
SEQUENCER_ROOT := $(abspath $(SEQUENCER_FLOW)/..)

export WORK_HOME = $(SEQUENCER_ROOT)/build/flow
export NUM_CORES ?= 2

# SYNTHESIS
export VERILOG_FILES = $(SEQUENCER_ROOT)/rtl/test_sequencer.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(SEQUENCER_FLOW)/constraint.sdc
export ABC_AREA = 1
# The flow reads -period from the SDC as picoseconds, but the SDC is in ns.
export ABC_CLOCK_PERIOD_IN_PS = 20000

# LIBRARY CORNERS
# The kit has no ss or ff Liberty at the macro's supply limits (1.71 V at
# 85 C and -40 C slow, 1.89 V at -40 C fast), so each corner takes the
# nearest view beyond its limit. At 1.60 V the cells are slower cold than hot
# (paths about 5 % longer in ss_n40C_1v60 than in ss_100C_1v60 on this block),
# and ff_n40C_1v95 is the fastest view of the kit.
SEQUENCER_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SEQUENCER_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(SEQUENCER_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# FLOORPLAN
# With the stock 1 um margin, a pin on met3 can land beside the via stack of a
# met4 strap at the core's edge, a spacing error that the router can't move.
export CORE_UTILIZATION = 30
export CORE_MARGIN = 4
export PLACE_DENSITY = 0.55

# PORT BUFFERS
# Left to itself, buffer_ports picks clkdlybuf4s15_1, whose edges into the
# output loads take about 1 ns. buf_2 is also the pin buffer of the
# sequencer's model in the transistor decks.
export BUFFER_PORTS_ARGS = -buffer_cell sky130_fd_sc_hd__buf_2

# ROUTING
# A clean route here converges within a few iterations. A stuck one fails
# either way, and the stock limit of 64 would keep CI waiting for it.
export DETAILED_ROUTE_END_ITERATION = 20

# TIMING REPAIR
# The port budgets count from the mean clock arrival, so the stock repair after
# the tree is skipped and done again once the SDC has been read on the tree.
# SDC_FILE is erased before CTS, hence a name of our own.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(SEQUENCER_FLOW)/post_cts.tcl
export SEQUENCER_SDC = $(SDC_FILE)

# Hold is repaired with nominal RC at both corners, so it keeps a margin for
# the minimum RC that the fast corner is judged with.
export HOLD_SLACK_MARGIN = 0.1

# LEGALISATION
export PRE_DETAIL_PLACE_TCL = $(SEQUENCER_FLOW)/padding.tcl
export PRE_CTS_TCL = $(SEQUENCER_FLOW)/padding.tcl
export PRE_GLOBAL_ROUTE_TCL = $(SEQUENCER_FLOW)/padding.tcl
