# =============================================================================
# config.mk  ORFS design settings of mitrel_ctrl
# =============================================================================

export PLATFORM            = asap7
export DESIGN_NAME         = mitrel_ctrl
export DESIGN_NICKNAME     = mitrel_ctrl

export MITREL_ROOT        ?= $(abspath $(dir $(DESIGN_CONFIG))/..)
export VERILOG_FILES       = $(sort $(wildcard $(MITREL_ROOT)/rtl/*.sv))
export SDC_FILE            = $(MITREL_ROOT)/flow/mitrel_ctrl.sdc
export SYNTH_HDL_FRONTEND  = slang

# Corners
export CORNER              = WC
export CORNERS             = slow fast
export SLOW_LIB_FILES      = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES      = $(BC_NLDM_LIB_FILES)

# Floorplan
export CORE_UTILIZATION    = 40
export CORE_ASPECT_RATIO   = 1
export CORE_MARGIN         = 1
export PLACE_DENSITY       = 0.60

# Repair
export HOLD_SLACK_MARGIN   = 20
export SETUP_SLACK_MARGIN  = 20
