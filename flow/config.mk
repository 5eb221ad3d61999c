# trim_sar on sky130hd
WEIRBOOST_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
WEIRBOOST_ROOT := $(abspath $(WEIRBOOST_FLOW)/..)

export DESIGN_NAME = trim_sar
export PLATFORM = sky130hd

export VERILOG_FILES = $(WEIRBOOST_ROOT)/rtl/trim_sar.sv
export SDC_FILE = $(WEIRBOOST_FLOW)/trim_sar.sdc
export SYNTH_HDL_FRONTEND = slang

# time the logic at both ends of VOUT (1.40 to 1.70 V)
# At 1.40 V the cold slow library is slower than the hot one, so both corners are cold.
WEIRBOOST_LIBERTY := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(WEIRBOOST_LIBERTY)/sky130_fd_sc_hd__ss_n40C_1v40.lib
export FAST_LIB_FILES = $(WEIRBOOST_LIBERTY)/sky130_fd_sc_hd__ff_n40C_1v76.lib
export HOLD_SLACK_MARGIN = 0.1

# floorplan
export DIE_AREA = 0 0 50 50
export CORE_AREA = 5 5 45 45
export PLACE_DENSITY = 0.5
