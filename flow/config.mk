# NIARA logic on ASAP7

FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
NIARA_ROOT := $(abspath $(FLOW_DIR)/..)

export PLATFORM           = asap7
export DESIGN_NAME        = niara_logic
export DESIGN_NICKNAME    = niara_logic

export VERILOG_FILES      = $(sort $(wildcard $(NIARA_ROOT)/rtl/*.sv))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FLOW_DIR)/niara_logic.sdc

# map at the slow corner, repair at both
export CORNER             = WC
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES     = $(BC_NLDM_LIB_FILES)

# floorplan and placement
export CORE_UTILIZATION   = 45
export CORE_ASPECT_RATIO  = 1
export CORE_MARGIN        = 1
export PLACE_DENSITY      = 0.60

# One free site on each side of every cell keeps the pin-access patterns of neighbours apart.
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 1
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

# Hold is repaired with 20 ps to spare because sign-off times each corner alone and the flow's
# two-corner session can mix their clock latencies.
export HOLD_SLACK_MARGIN  = 20
export SETUP_SLACK_MARGIN = 10

export OR_SEED            = 1

# run cost
export SKIP_REPORT_METRICS     = 1
export GPL_TIMING_DRIVEN       = 1
export GPL_ROUTABILITY_DRIVEN  = 0
export SKIP_INCREMENTAL_REPAIR = 1

# Detailed routing reuses the access points that global routing stored. This is only exact
# while nothing is placed between the two steps, which SKIP_INCREMENTAL_REPAIR ensures.
export DETAILED_ROUTE_ARGS     = -or_seed $(OR_SEED) -droute_end_iter 64 -verbose 1 -no_pin_access
