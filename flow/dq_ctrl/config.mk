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
# The controller sits in the band between the two rows of slices, as wide as
# four slices with their gaps, so that each bit's pins lie under or over its
# slice. Its cells (about 600 um2) take about a sixth of the core.
export DIE_AREA            = 0 0 196 24
export CORE_AREA           = 2 2.16 194 21.6
export PLACE_DENSITY       = 0.45

include $(FLOW_DIR)/block.mk
