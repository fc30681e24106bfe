# ------------------------------------------------------------------------------
# config.mk   ORFS configuration of the bit slice block
# ------------------------------------------------------------------------------
BLOCK_DIR := $(patsubst %/,%,$(dir $(realpath $(lastword $(MAKEFILE_LIST)))))
FLOW_DIR  := $(patsubst %/,%,$(dir $(BLOCK_DIR)))
ROOT_DIR  := $(patsubst %/,%,$(dir $(FLOW_DIR)))

export PLATFORM            = asap7
export DESIGN_NAME         = dq_slice
# the byte's BLOCKS rule looks for the block under this name
export DESIGN_NICKNAME     = dq_byte_dq_slice

# floorplan
export CORE_UTILIZATION    = 35
export CORE_ASPECT_RATIO   = 1
export CORE_MARGIN         = 2
export PLACE_DENSITY       = 0.50

include $(FLOW_DIR)/block.mk
