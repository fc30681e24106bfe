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

# floorplan
# The controller fills the band between the two rows of slices in the byte:
# as wide as four slices with their gaps, and 45 um high. Its cells (about
# 1,170 um2) take a seventh of the core. A strip of 30 um, at a quarter,
# left 4,883 violations after the detailed router's first pass, most of them
# on M2, against 1,100 in the slice (doc/notes/flow.rst, section 8).
export DIE_AREA            = 0 0 196 45
export CORE_AREA           = 2 2.16 194 42.96
export PLACE_DENSITY       = 0.45

include $(FLOW_DIR)/block.mk
