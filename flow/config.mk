# ------------------------------------------------------------------------------
# config.mk    ORFS configuration of the Pitvane logic
# ------------------------------------------------------------------------------

PITVANE_FLOW := $(abspath $(dir $(DESIGN_CONFIG)))
PITVANE_ROOT := $(abspath $(PITVANE_FLOW)/..)

export DESIGN_NAME     = pitvane_logic
export DESIGN_NICKNAME = pitvane_logic
export PLATFORM        = ihp-sg13g2

# ------------------------------------------------------------------------------
# Sources and synthesis
# ------------------------------------------------------------------------------

export VERILOG_FILES      = $(sort $(wildcard $(PITVANE_ROOT)/rtl/*.sv))
export SDC_FILE           = $(PITVANE_FLOW)/pitvane_logic.sdc
export SYNTH_HDL_FRONTEND = slang

# ABC aims at FB, the fastest clock
export ABC_CLOCK_PERIOD_IN_PS = 5000

# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------

export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# ------------------------------------------------------------------------------
# Floorplan and placement
# ------------------------------------------------------------------------------

# Placement spreads the cells at 0.50 rather than packing them at 0.60, since
# the router mends fewer Metal2 conflicts beside the pins, for the same core
export CORE_UTILIZATION = 45
export PLACE_DENSITY    = 0.50
export MAKE_TRACKS      = $(PITVANE_FLOW)/make_tracks.tcl

# ------------------------------------------------------------------------------
# Clock tree and repair
# ------------------------------------------------------------------------------

# Liberty allows a fanout of 8, which binds the clock tree too. With 100 um
# between buffers the PCLK tree's root drove 16 buffers, so it is 50 um.
export CTS_CLUSTER_SIZE   = 8
export CTS_BUF_DISTANCE   = 50
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.05

# ------------------------------------------------------------------------------
# Routing and fill
# ------------------------------------------------------------------------------

export FASTROUTE_TCL        = $(PITVANE_FLOW)/fastroute.tcl
export PRE_DETAIL_ROUTE_TCL = $(PITVANE_FLOW)/pin_access.tcl

# no decap cells in the fill
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# detailed routing seed
export OR_SEED = 7

# ------------------------------------------------------------------------------
# Final report
# ------------------------------------------------------------------------------

# No IR drop analysis of the rails, which no figure reads
export PWR_NETS_VOLTAGES =
export GND_NETS_VOLTAGES =
