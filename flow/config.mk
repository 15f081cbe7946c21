# =============================================================================
# config.mk  Stock OpenROAD flow settings for the conversion logic
# =============================================================================

FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
ROOT_DIR := $(abspath $(FLOW_DIR)/..)

export DESIGN_NAME     = sirca_logic
export DESIGN_NICKNAME = sirca_logic
export PLATFORM        = ihp-sg13g2

# -----------------------------------------------------------------------------
# Sources and constraints
# -----------------------------------------------------------------------------
export VERILOG_FILES      = $(ROOT_DIR)/rtl/sirca_ctrl.sv \
                            $(ROOT_DIR)/rtl/sirca_decode.sv \
                            $(ROOT_DIR)/rtl/sirca_logic.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FLOW_DIR)/sirca_logic.sdc

# -----------------------------------------------------------------------------
# Corners
# -----------------------------------------------------------------------------
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1

# -----------------------------------------------------------------------------
# Floorplan and placement
# -----------------------------------------------------------------------------
export CORE_UTILIZATION = 40
export PLACE_DENSITY    = 0.60

# The platform's tracks miss the cell grid
export MAKE_TRACKS   = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# -----------------------------------------------------------------------------
# Clock tree
# -----------------------------------------------------------------------------
# Liberty's fanout limit of 8 binds the tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# -----------------------------------------------------------------------------
# Fill
# -----------------------------------------------------------------------------
# Decap cells placed as fill break detailed routing
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
