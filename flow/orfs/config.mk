# =============================================================================
# config.mk  OpenROAD flow settings for rom_ctrl
# =============================================================================

FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(DESIGN_CONFIG))))
ROOT_DIR := $(abspath $(FLOW_DIR)/../..)

# -----------------------------------------------------------------------------
# Design
# -----------------------------------------------------------------------------
# The flow takes the project's own yosys netlist, the one that the transistor
# benches simulate, so ORFS synthesis is skipped.

export DESIGN_NAME         = rom_ctrl
export DESIGN_NICKNAME     = rom_ctrl
export PLATFORM            = ihp-sg13g2

export SYNTH_NETLIST_FILES = $(ROOT_DIR)/build/ctrl/rom_ctrl_syn.v
export SDC_FILE            = $(FLOW_DIR)/constraint.sdc

export CORNERS             = slow fast

# -----------------------------------------------------------------------------
# Floorplan and placement
# -----------------------------------------------------------------------------

export CORE_UTILIZATION    = 55
export PLACE_DENSITY       = 0.60

export PRE_FLOORPLAN_TCL   = $(FLOW_DIR)/preserve.tcl

# An input buffer costs 0.12 ns at the slow corner, which the 0.5 ns setup at
# the pins cannot spare with the decode ahead of the flops, so no port is
# buffered.
export DONT_BUFFER_PORTS   = 1

# -----------------------------------------------------------------------------
# Clock tree and repair
# -----------------------------------------------------------------------------
# The flops' clock latency sits between two limits: input setup wants it long,
# while the selects must settle before the first taps, which come straight from
# the CLK pin. buf_8 alone keeps the two-level tree near 0.25 ns at slow.

export CTS_CLUSTER_SIZE       = 8
export CTS_BUF_DISTANCE       = 100
export CTS_BUF_LIST           = sg13g2_buf_8

export PRE_CTS_TCL            = $(FLOW_DIR)/cts_pre.tcl
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(FLOW_DIR)/cts_post.tcl

export SETUP_SLACK_MARGIN     = 0.05
export HOLD_SLACK_MARGIN      = 0.05

# -----------------------------------------------------------------------------
# Routing and fill
# -----------------------------------------------------------------------------

export MAKE_TRACKS         = $(FLOW_DIR)/tracks.tcl
export FASTROUTE_TCL       = $(FLOW_DIR)/fastroute.tcl
export FILL_CELLS          = sg13g2_fill_1 sg13g2_fill_2
