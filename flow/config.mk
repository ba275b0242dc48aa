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
# Placement density stays at the platform's 0.60. On the same logic a density of 0.50
# left 1481 violations after the router's first pass against 1437 at 0.60 (c52c087
# against 8415f74), so it does not ease routing.
export PLACE_DENSITY       = 0.60

# Cell padding
# One site each side keeps neighbouring cells' pins apart, so the pin access patterns of a
# row stop interacting. Pin access took 38 s of CPU with it against 267 s without (b3f03ae
# against 8415f74), and the router's first pass left 1481 violations against 1437.
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 1
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

# Synthesis and placement
export ABC_AREA            = 1
export GPL_TIMING_DRIVEN   = 0

# Repair
export HOLD_SLACK_MARGIN   = 20
export SETUP_SLACK_MARGIN  = 20

# Routing
# Signals stop at M5, which the router reads from the floorplan's routing layers. M6 and M7
# carried 0.2% of the global route's demand, and without their tracks every router tile has
# a smaller grid. On the padded placement of b3f03ae the first pass took 787 s of CPU up to
# M7 and 533 s up to M5, leaving 1481 and 1505 violations.
export MAX_ROUTING_LAYER       = M5
# The detailed router takes the access points that global routing found, because
# computing them again doubles the CPU of routing. No instance may be added after
# them, so the repair after global routing is skipped.
export SKIP_INCREMENTAL_REPAIR = 1
export DETAILED_ROUTE_ARGS     = -no_pin_access -drc_report_iter_step 5 -verbose 1

# Reports
export SKIP_REPORT_METRICS = 1
export PWR_NETS_VOLTAGES   =
export GND_NETS_VOLTAGES   =
