# ------------------------------------------------------------------------------
# cells.mk   ORFS set-up for counting a module's cells
# ------------------------------------------------------------------------------
FLOW_DIR := $(patsubst %/,%,$(dir $(realpath $(lastword $(MAKEFILE_LIST)))))
ROOT_DIR := $(patsubst %/,%,$(dir $(FLOW_DIR)))

export PLATFORM               = asap7
export DESIGN_NICKNAME        = $(DESIGN_NAME)
export VERILOG_FILES          = $(sort $(wildcard $(ROOT_DIR)/rtl/*.sv))
export SYNTH_HDL_FRONTEND     = slang
export SDC_FILE               = $(FLOW_DIR)/cells.sdc

# synthesis as the flow runs it, keeping each module for its own count
export CORNER                 = WC
export ADDER_MAP_FILE         =
export SYNTH_HIERARCHICAL     = 1
export SYNTH_MINIMUM_KEEP_SIZE = 1
export REMOVE_ABC_BUFFERS     = 1
export CORE_UTILIZATION       = 35
export PLACE_DENSITY          = 0.50
