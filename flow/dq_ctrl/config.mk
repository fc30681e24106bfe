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
# The controller sits in the middle of the band between the two rows of
# slices. A strip as wide as the four slices left its cells in the middle and
# its clock and host pins 90 um away on the short edges, so it is compact:
# 110 by 30 um, its cells (about 600 um2) a quarter of the core.
export DIE_AREA            = 0 0 110 30
export CORE_AREA           = 2 2.16 108 27.81
export PLACE_DENSITY       = 0.45

include $(FLOW_DIR)/block.mk
