# ---------------------------------------------------------------------------
# config.mk    ORFS design configuration of the training logic
# ---------------------------------------------------------------------------

export PLATFORM            = asap7
export DESIGN_NAME         = rx_logic
export DESIGN_NICKNAME     = rx_logic

export VERILOG_FILES       = $(sort $(wildcard rtl/*.sv))
export SYNTH_HDL_FRONTEND  = slang
export SDC_FILE            = flow/constraint.sdc

# ABC maps for clk1g, which clocks all but the deserialiser's capture
# flops. Left to itself the flow takes the first period in the SDC, clk2g's.
export ABC_CLOCK_PERIOD_IN_PS = 1000

# Adders go to ABC as plain logic, because the platform's full-adder cells
# make a ripple carry that misses 1 GHz at the slow corner.
export ADDER_MAP_FILE      =

# Low-VT cells alone. Every stage then reads 10 Liberty files in place of 20,
# and regular-VT cells alone leave the PRBS counters short at the slow corner.
export ASAP7_USE_VT        = LVT

# The platform's list, and the cells whose closely spaced pins drew most of
# detailed routing's first-pass end-of-line violations on M2. The platform
# sets its list after this file, hence the override.
override export DONT_USE_CELLS = *x1p*_ASAP7* *xp*_ASAP7* SDF* ICG* \
    AO221x*_ASAP7* AO222x2_ASAP7* AO32x*_ASAP7* AOI22x1_ASAP7* OA211x2_ASAP7* \
    OA222x2_ASAP7* OA22x2_ASAP7* AND4x*_ASAP7* AND5x*_ASAP7* NAND3x*_ASAP7* OR5x*_ASAP7*

# Corners
# Synthesis maps at the slow corner, and every repair sees both.
export CORNER              = WC
export CORNERS             = slow fast
export SLOW_LIB_FILES      = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES      = $(BC_NLDM_LIB_FILES)

# Floorplan and placement
# Detailed routing's violations come from pin access, not congestion, so
# the core is filled to 60%, which also needs fewer tap cells.
export CORE_UTILIZATION    = 60
export CORE_ASPECT_RATIO   = 1
export CORE_MARGIN         = 1
export PLACE_DENSITY       = 0.70

# One free site each side of every cell in detailed placement. Pin access
# then solves each cell alone instead of each row of touching cells, in
# about 35 CPU seconds in place of 250.
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

# Repair margins in ps
export HOLD_SLACK_MARGIN   = 10
export SETUP_SLACK_MARGIN  = 10

# Per-corner worst slack after global routing and after the final extraction
export POST_GLOBAL_ROUTE_TCL = flow/global_route_slack.tcl
export POST_FINAL_REPORT_TCL = flow/final_slack.tcl

# Detailed routing takes the pin access that global routing left in the
# database instead of working it out again, which saves about four CPU
# minutes. The other arguments are the flow's own defaults.
export DETAILED_ROUTE_ARGS = -droute_end_iter 64 -verbose 1 -drc_report_iter_step 5 -no_pin_access

# The final report skips the IR drop analysis, which no row reads. The
# platform sets both lists after this file, so empty here means none.
export PWR_NETS_VOLTAGES   =
export GND_NETS_VOLTAGES   =
