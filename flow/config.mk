# ----------------------------------------------------------------------------
# config.mk  ORFS configuration of the loop logic on ASAP7
# ----------------------------------------------------------------------------
# Read by the stock flow through DESIGN_CONFIG. flow.sh sets PROJECT_ROOT and
# CLOCKGEN_SDC, the constraints with the derate that it applies.

export PLATFORM           = asap7
export DESIGN_NAME        = clockgen_ctrl
export DESIGN_NICKNAME    = clockgen_ctrl

export VERILOG_FILES      = $(sort $(wildcard $(PROJECT_ROOT)/rtl/*.sv))
export SDC_FILE           = $(CLOCKGEN_SDC)
export SYNTH_HDL_FRONTEND = slang

# ----------------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------------
# Synthesis maps to the slow library, and every repair step and the final
# report time both corners.
export CORNER             = WC
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES     = $(BC_NLDM_LIB_FILES)

# 20 ps over-fix of hold, so a hold path repaired to zero in the flow's
# estimate keeps margin after detailed routing
export HOLD_SLACK_MARGIN  = 20

# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------
export CORE_UTILIZATION   = 30
export CORE_ASPECT_RATIO  = 1
export CORE_MARGIN        = 1
export PLACE_DENSITY      = 0.50

# ----------------------------------------------------------------------------
# Reports
# ----------------------------------------------------------------------------
# per-corner slack, code skew and the derate measured on the routed block
export POST_FINAL_REPORT_TCL = $(PROJECT_ROOT)/flow/corner_report.tcl
