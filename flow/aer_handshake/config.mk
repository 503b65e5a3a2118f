# Address-event controller on sky130hd

AER_FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
AER_LIBS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = aer_handshake
export PLATFORM = sky130hd
export VERILOG_FILES = $(abspath $(AER_FLOW_DIR)/../../rtl/aer_handshake.sv)
export SDC_FILE = $(AER_FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# Give ABC the period in ps
# The flow otherwise reads the SDC's 100 (ns) as 100 ps.
export ABC_CLOCK_PERIOD_IN_PS = 100000

# Repair both corners
# The cold libraries are the worst of each pair on the routed controller.
# ss_n40C_1v60 left 3.85 ns of setup slack against 3.96 ns for
# ss_100C_1v60, and ff_n40C_1v95 left 0.157 ns of hold slack against
# 0.170 ns for ff_100C_1v95.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(AER_LIBS)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(AER_LIBS)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

export DIE_AREA = 0 0 60 60
export CORE_AREA = 5 5 55 55
export PLACE_DENSITY = 0.5
