# ------------------------------------------------------------------------------
# block.mk   ORFS settings that both hardened blocks share
# ------------------------------------------------------------------------------
# Included by flow/dq_slice/config.mk and flow/dq_ctrl/config.mk after they set
# BLOCK_DIR, FLOW_DIR and ROOT_DIR; each keeps its own names and floorplan.

# design
export VERILOG_FILES       = $(sort $(wildcard $(ROOT_DIR)/rtl/*.sv))
export SYNTH_HDL_FRONTEND  = slang
export SDC_FILE            = $(BLOCK_DIR)/constraint.sdc

# synthesis at the slow corner, repair at both
export CORNER              = WC
export ADDER_MAP_FILE      =
export CORNERS             = slow fast
export SLOW_LIB_FILES      = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES      = $(BC_NLDM_LIB_FILES)

# power grid and pins
export PDN_TCL             = $(PLATFORM_DIR)/openRoad/pdn/BLOCK_grid_strategy.tcl
export IO_CONSTRAINTS      = $(BLOCK_DIR)/io.tcl
# M6 and above belong to the byte's power grid and its routes over the block
export MAX_ROUTING_LAYER   = M5

# timing repair after the tree, with port budgets taken from it
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL        = $(FLOW_DIR)/post_cts.tcl
export DQ_SDC_FILE         = $(SDC_FILE)
export HOLD_SLACK_MARGIN   = 10
# Repair after the tree aims 40 ps past zero, because the detailed routes cost
# the slice up to 46 ps against the estimate that the repair sees.
export SETUP_SLACK_MARGIN  = 40

# run time
# One free site on each side of every cell cut the slice's pin access of
# global and detailed routing from 290 to 47 CPU seconds.
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 1
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1
export REMOVE_ABC_BUFFERS     = 1
export GPL_TIMING_DRIVEN      = 0
export GPL_ROUTABILITY_DRIVEN = 0
export SKIP_LAST_GASP         = 1
export SKIP_REPORT_METRICS    = 1
export TNS_END_PERCENT        = 5
