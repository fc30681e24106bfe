# ------------------------------------------------------------------------------
# config.mk   ORFS configuration of the controller block
# ------------------------------------------------------------------------------
BLOCK_DIR := $(patsubst %/,%,$(dir $(realpath $(lastword $(MAKEFILE_LIST)))))
FLOW_DIR  := $(patsubst %/,%,$(dir $(BLOCK_DIR)))
ROOT_DIR  := $(patsubst %/,%,$(dir $(FLOW_DIR)))

export PLATFORM            = asap7
export DESIGN_NAME         = dq_ctrl
# the byte's BLOCKS rule looks for the block under this name
export DESIGN_NICKNAME     = dq_byte_dq_ctrl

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

# floorplan
# The controller fills the band between the two rows of slices in the byte:
# as wide as four slices with their gaps, and 45 um high. Its cells (about
# 1,170 um2) take a seventh of the core. A strip of 30 um, at a quarter,
# left 4,883 violations after the detailed router's first pass, most of them
# on M2, against 1,100 in the slice (doc/notes/flow.rst, section 8).
export DIE_AREA            = 0 0 196 45
export CORE_AREA           = 2 2.16 194 42.96
export PLACE_DENSITY       = 0.45
export PDN_TCL             = $(PLATFORM_DIR)/openRoad/pdn/BLOCK_grid_strategy.tcl
export IO_CONSTRAINTS      = $(BLOCK_DIR)/io.tcl
# M6 and above belong to the byte's power grid and its routes over the block
export MAX_ROUTING_LAYER   = M5

# timing repair after the tree, with port budgets taken from it
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL        = $(FLOW_DIR)/post_cts.tcl
export DQ_SDC_FILE         = $(SDC_FILE)
export HOLD_SLACK_MARGIN   = 10

# run time, as in the slice block
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 1
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1
export REMOVE_ABC_BUFFERS     = 1
export GPL_TIMING_DRIVEN      = 0
export GPL_ROUTABILITY_DRIVEN = 0
export SKIP_LAST_GASP         = 1
export SKIP_REPORT_METRICS    = 1
export TNS_END_PERCENT        = 5
