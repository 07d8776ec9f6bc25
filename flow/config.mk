# ccii_mode through the stock OpenROAD flow on sky130hd

FLOW_ROOT := $(abspath $(dir $(DESIGN_CONFIG))..)
KIT_LIB := $(or $(PDK_ROOT),/opt/pdk)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = ccii_mode
export PLATFORM = sky130hd

export VERILOG_FILES = $(FLOW_ROOT)/rtl/ccii_mode.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_ROOT)/flow/ccii_mode.sdc

# The stock power grid needs about 100 um for its met4 and met5 straps, far more than the cells need.
export DIE_AREA = 0 0 100 100
export CORE_AREA = 10 10 90 90

# Timing and repair at the slow and fast ends of the supply and temperature ranges
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# writes reports/.../5_route_unrouted.rpt
export POST_DETAIL_ROUTE_TCL = $(FLOW_ROOT)/flow/unrouted.tcl
