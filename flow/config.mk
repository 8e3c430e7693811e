# ---------------------------------------------------------------------------
# config.mk    ORFS design configuration of the training logic
# ---------------------------------------------------------------------------

export PLATFORM            = asap7
export DESIGN_NAME         = rx_logic
export DESIGN_NICKNAME     = rx_logic

export VERILOG_FILES       = $(sort $(wildcard rtl/*.sv))
export SYNTH_HDL_FRONTEND  = slang
export SDC_FILE            = flow/constraint.sdc

# Adders go to ABC as plain logic, because the platform's full-adder cells
# make a ripple carry that misses 1 GHz at the slow corner.
export ADDER_MAP_FILE      =

# Low-VT cells beside the regular ones, for the repair's VT swaps
export ASAP7_USE_VT        = RVT LVT

# Corners
# Synthesis maps at the slow corner, and every repair sees both.
export CORNER              = WC
export CORNERS             = slow fast
export SLOW_LIB_FILES      = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES      = $(BC_NLDM_LIB_FILES)

# Floorplan and placement
export CORE_UTILIZATION    = 30
export CORE_ASPECT_RATIO   = 1
export CORE_MARGIN         = 1
export PLACE_DENSITY       = 0.40

# Repair margins in ps
export HOLD_SLACK_MARGIN   = 10
export SETUP_SLACK_MARGIN  = 10

# Per-corner worst slack, written after the final extraction
export POST_FINAL_REPORT_TCL = flow/corner_slack.tcl
