# Test logic through the kit's stock OpenROAD flow (run by benches/flow.py)
include $(SEIRO_ROOT)/flow/common.mk

export DESIGN_NAME = bist
export DESIGN_NICKNAME = bist

export VERILOG_FILES = $(SEIRO_ROOT)/rtl/bist.sv
export SDC_FILE = $(SEIRO_ROOT)/flow/constraint.sdc

export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.6
