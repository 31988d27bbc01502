# Decimation filter through the kit's stock OpenROAD flow (run by benches/flow.py)
include $(SEIRO_ROOT)/flow/common.mk

export DESIGN_NAME = decimator
export DESIGN_NICKNAME = decimator

export VERILOG_FILES = $(SEIRO_ROOT)/rtl/decimator.sv
export SDC_FILE = $(SEIRO_ROOT)/flow/decimator/constraint.sdc

# area mapping, because the BIST clock leaves about 30 ns of setup slack
export ABC_AREA = 1

export CORE_UTILIZATION = 45
export PLACE_DENSITY = 0.65
