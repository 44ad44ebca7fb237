# ----------------------------------------------------------------------------
# config.mk : OpenROAD flow settings for phy_byte
# ----------------------------------------------------------------------------

FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
ROOT_DIR := $(abspath $(FLOW_DIR)/..)

export DESIGN_NAME     = phy_byte
export DESIGN_NICKNAME = phy_byte
export PLATFORM        = ihp-sg13g2

# ============================================================================
# Synthesis
# ============================================================================

export VERILOG_FILES      = $(sort $(wildcard $(ROOT_DIR)/rtl/*.sv))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FLOW_DIR)/phy_byte.sdc
export PHY_BYTE_SDC       = $(FLOW_DIR)/phy_byte.sdc
export PHY_BYTE_FLOW      = $(FLOW_DIR)
export POST_SYNTH_TCL     = $(FLOW_DIR)/clock_root.tcl

# ABC's delay script keeps a 2:1 multiplexer as one cell where its area script
# splits it into three, and this logic is mostly multiplexers (register holds,
# FIFO write enables, the APB read select): 13,898 routed cells against 15,701.
export ABC_AREA           = 0

# The SDC's period is a variable, which the platform's scan for it misses.
export ABC_CLOCK_PERIOD_IN_PS = 5000

# ============================================================================
# Corners
# ============================================================================

export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# ============================================================================
# Floorplan and placement
# ============================================================================

export CORE_UTILIZATION = 50
export PLACE_DENSITY    = 0.60
export MAKE_TRACKS      = $(FLOW_DIR)/make_tracks.tcl

# The block's ports drive the lane's static codes and the controller's own
# registers, so they get no buffers of their own. The buffers that ABC puts
# in are removed, and placement's repair then buffers only the nets over the
# liberty's fanout limit of 8.
export DONT_BUFFER_PORTS  = 1
export REMOVE_ABC_BUFFERS = 1

# ============================================================================
# Clock tree and timing repair
# ============================================================================

# The liberty's fanout limit of 8 holds on clock nets too.
export CTS_CLUSTER_SIZE       = 8
export CTS_BUF_DISTANCE       = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(FLOW_DIR)/post_cts.tcl
export HOLD_SLACK_MARGIN      = 0.05
export SETUP_SLACK_MARGIN     = 0.05

# The per-stage metrics doubled floorplan and placement time on this block.
export SKIP_REPORT_METRICS    = 1

# ============================================================================
# Routing and fill
# ============================================================================

export FASTROUTE_TCL        = $(FLOW_DIR)/fastroute.tcl
export PRE_GLOBAL_ROUTE_TCL = $(FLOW_DIR)/route_setup.tcl
export DETAILED_ROUTE_ARGS  = -min_access_points 1 -drc_report_iter_step 5 -verbose 1
export FILL_CELLS           = sg13g2_fill_1 sg13g2_fill_2
