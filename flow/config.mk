# ------------------------------------------------------------------------------
# config.mk   ORFS configuration of the byte logic
# ------------------------------------------------------------------------------
FLOW_DIR := $(patsubst %/,%,$(dir $(realpath $(lastword $(MAKEFILE_LIST)))))
ROOT_DIR := $(patsubst %/,%,$(dir $(FLOW_DIR)))

export PLATFORM            = asap7
export DESIGN_NAME         = dq_byte
export DESIGN_NICKNAME     = dq_byte

include $(FLOW_DIR)/controller.mk

# design
export SYNTH_HDL_FRONTEND  = slang
export SDC_FILE            = $(FLOW_DIR)/constraint.sdc

# The slice is hardened once (dq_slice/config.mk) and placed eight times.
# Slang takes every block from its abstract's Liberty, so no block's own top
# may be among the sources: read and blackboxed there, its instances would
# carry localparams that the abstract lacks. A flat controller is read from
# its sources, and the slice's submodules, which nothing else instantiates,
# are read but not elaborated.
ifeq ($(DQ_CONTROLLER),hardened)
export BLOCKS              = dq_slice dq_ctrl
export VERILOG_FILES       = $(ROOT_DIR)/rtl/dq_byte.sv
else
export BLOCKS              = dq_slice
export VERILOG_FILES       = $(filter-out $(ROOT_DIR)/rtl/dq_slice.sv,$(sort $(wildcard $(ROOT_DIR)/rtl/*.sv)))
endif

# synthesis at the slow corner, repair at both, slices by their abstracts
export CORNER              = WC
export ADDER_MAP_FILE      =
export CORNERS             = slow fast
export SLOW_LIB_FILES      = $(WC_NLDM_LIB_FILES) $(ADDITIONAL_SLOW_LIBS)
export FAST_LIB_FILES      = $(BC_NLDM_LIB_FILES) $(ADDITIONAL_FAST_LIBS)

# floorplan
# Two rows of four slices of about 55 um, each 5.4 um off the core edge, and
# the controller between them, as a block of 196 by 24 um in the middle of the
# band or as cells placed around them.
export DIE_AREA            = 0 0 250 170
export CORE_AREA           = 4 4 246 166
export PLACE_DENSITY       = 0.50
export MACRO_PLACEMENT_TCL = $(FLOW_DIR)/macros.tcl
export MACRO_PLACE_HALO    = 2 2
# The byte's pins meet the slices' own port buffers, a few microns away.
export DONT_BUFFER_PORTS   = 1

# timing repair after the tree, with port budgets taken from it
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL        = $(FLOW_DIR)/post_cts.tcl
export DQ_SDC_FILE         = $(SDC_FILE)
export HOLD_SLACK_MARGIN   = 10

# run time
# The floorplan's repair only meets the reset net, which has no buffers until
# placement, so it is replaced by removing the synthesis buffers.
export REMOVE_ABC_BUFFERS     = 1
# a free site beside every cell, for the pin access of both routers
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 1
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1
export GPL_TIMING_DRIVEN      = 0
export GPL_ROUTABILITY_DRIVEN = 0
export SKIP_LAST_GASP         = 1
export SKIP_REPORT_METRICS    = 1
export TNS_END_PERCENT        = 5
