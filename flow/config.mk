# ----------------------------------------------------------------------------
# config.mk  --  ORFS settings for the lane logic on ASAP7
# ----------------------------------------------------------------------------

FLOW_DIR := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))
ROOT_DIR := $(abspath $(FLOW_DIR)/..)

# ============================================================================
# Design
# ============================================================================

export PLATFORM           = asap7
export DESIGN_NAME        = rx_logic
export DESIGN_NICKNAME    = rx_logic
export VERILOG_FILES      = $(addprefix $(ROOT_DIR)/rtl/, rx_pkg.sv rx_reset_sync.sv rx_frontend.sv \
                            rx_sequencer.sv rx_trim.sv rx_agc.sv rx_levels.sv rx_eye_scan.sv \
                            rx_prbs_generator.sv rx_prbs_checker.sv rx_registers.sv rx_logic.sv)
export SDC_FILE           = $(FLOW_DIR)rx_logic.sdc
export SYNTH_HDL_FRONTEND = slang

# The kit's adder map gives ripple chains of its full and half adder cells,
# which ABC can't restructure. The PRBS checker's error count then took
# 2.5 ns at the slow corner against the 1 ns word clock, so the adders are
# left to ABC's own mapping.
export ADDER_MAP_FILE     =

# ============================================================================
# Corners
# ============================================================================

# Synthesis maps to the slow library, and every repair sees both corners.
# With regular-threshold cells the word clock's paths missed by 200 ps at the
# slow corner after the tree, and the repair was still at -75 ps after five
# minutes, so the low-threshold library is used throughout.
export ASAP7_USE_VT    = LVT
export CORNER          = WC
export CORNERS         = slow fast
export SLOW_LIB_FILES  = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES  = $(BC_NLDM_LIB_FILES)
export ABC_CLOCK_PERIOD_IN_PS = 500

# ============================================================================
# Floorplan and placement
# ============================================================================

export CORE_UTILIZATION = 50
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN      = 2
export PLACE_DENSITY    = 0.65

# Inputs only: a port buffer on word_clk makes the tree builder skip the net
# as one that already has its clock buffer
export BUFFER_PORTS_ARGS = -inputs

# ============================================================================
# Timing repair
# ============================================================================

export HOLD_SLACK_MARGIN  = 10
export SETUP_SLACK_MARGIN = 5

# The tree is built without repair, and the repair runs after the SDC is read
# again with clock_tree_built set, so that port delays follow the built tree
export SKIP_CTS_REPAIR_TIMING = 1
export PRE_CTS_TCL            = $(FLOW_DIR)pre_cts.tcl
export POST_CTS_TCL           = $(FLOW_DIR)post_cts.tcl
export LANE_SDC_FILE          = $(SDC_FILE)

export SKIP_LAST_GASP = 1

# The flow's own metrics took minutes a stage with the two corners, and the
# bench reads its figures from its own timing of each corner
export SKIP_REPORT_METRICS = 1

# Timing-driven global placement stops in the rebuffering of its timing
# pass (an assertion in OpenSTA's required-time search) with two corners
export GPL_TIMING_DRIVEN = 0
