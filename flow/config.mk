export DESIGN_NAME     = dpc_logic
export DESIGN_NICKNAME = dpc_logic
export PLATFORM        = ihp-sg13g2

DPC_FLOW := $(abspath $(dir $(DESIGN_CONFIG)))
DPC_ROOT := $(abspath $(DPC_FLOW)/..)

export VERILOG_FILES      = $(sort $(wildcard $(DPC_ROOT)/rtl/*.sv))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(DPC_FLOW)/constraint.sdc

# synthesis aims at the shortest fb period
export ABC_CLOCK_PERIOD_IN_PS = 7552

# both corners repaired
export CORNERS           = slow fast
export HOLD_SLACK_MARGIN = 0.05

export CORE_UTILIZATION = 35
export PLACE_DENSITY    = 0.6

# the Liberty fanout limit of 8 holds on the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# tracks on the cell grid
export MAKE_TRACKS   = $(DPC_FLOW)/make_tracks.tcl
export FASTROUTE_TCL = $(DPC_FLOW)/fastroute.tcl

# decaps left out of the fill
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
