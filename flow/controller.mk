# ------------------------------------------------------------------------------
# controller.mk   hardened or flat controller in the byte
# ------------------------------------------------------------------------------
# hardened   dq_ctrl is a block of its own (dq_ctrl/config.mk), placed between
#            the two rows of slices: slice, controller and byte levels
# flat       the byte synthesises dq_ctrl from its source beside the eight
#            slice abstracts: slice and byte levels
#
# DQ_CONTROLLER in the environment takes precedence over this default.
# flow/config.mk includes this file, and run_flow.sh and the flow bench read
# the choice back through make from flow/config.mk, so all three agree.
DQ_CONTROLLER ?= hardened
export DQ_CONTROLLER

ifneq ($(words $(DQ_CONTROLLER))$(filter-out hardened flat,$(DQ_CONTROLLER)),1)
$(error DQ_CONTROLLER must be hardened or flat, not '$(DQ_CONTROLLER)')
endif
