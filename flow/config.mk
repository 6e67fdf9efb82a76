# =============================================================================
# config.mk                 Maglo logic top, stock flow settings
# =============================================================================
HERE := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

# -----------------------------------------------------------------------------
# Design
# -----------------------------------------------------------------------------
export DESIGN_NAME        = maglo_ctrl
export DESIGN_NICKNAME    = maglo_ctrl
export PLATFORM           = ihp-sg13g2

export VERILOG_FILES      = $(abspath $(addprefix $(HERE)/../rtl/,maglo_seq.sv maglo_ret.sv maglo_ctrl.sv))
export SDC_FILE           = $(HERE)/maglo_ctrl.sdc
export SYNTH_HDL_FRONTEND = slang

# POST_CTS_TCL sources the constraints again, and SDC_FILE is unset by then.
export MAGLO_SDC_FILE     = $(SDC_FILE)

# Mapping for area at 10 MHz
export ABC_AREA           = 1

# -----------------------------------------------------------------------------
# Corners
# -----------------------------------------------------------------------------
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# -----------------------------------------------------------------------------
# Floorplan and placement
# -----------------------------------------------------------------------------
export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.60
export MAKE_TRACKS      = $(HERE)/make_tracks.tcl

# -----------------------------------------------------------------------------
# Clock tree and timing repair
# -----------------------------------------------------------------------------
# Liberty's fanout limit of 8 holds on the clock tree too.
export CTS_CLUSTER_SIZE       = 8
export CTS_BUF_DISTANCE       = 100

# Hold is repaired 100 ps past zero, so the slack stays positive after
# extraction and on a timer that reads one corner at a time.
export HOLD_SLACK_MARGIN      = 0.1

# Repair once the port budgets follow the tree
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(HERE)/post_cts.tcl

# -----------------------------------------------------------------------------
# Routing and fill
# -----------------------------------------------------------------------------
export FASTROUTE_TCL = $(HERE)/fastroute.tcl

# Fill without decap cells
export FILL_CELLS    = sg13g2_fill_1 sg13g2_fill_2
