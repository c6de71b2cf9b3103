export DESIGN_NAME = pumrange_control
export DESIGN_NICKNAME = pumrange_control
export PLATFORM = sky130hd

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/pumrange_control.sv
export SDC_FILE = $(PROJECT_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# Without -noabc the generic synthesis pass turns the counters' adders into ripple chains before the platform's adder map sees them
export SYNTH_ARGS = -noabc

# CORNERS
# The supply runs from 1.62 to 1.98 V over 0 to 100 C. At 1.6 V the cells are slowest cold (temperature
# inversion), so both corners take the -40 C views.
LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# FLOORPLAN AND PLACEMENT
export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.6

# CLOCK TREE
# The default buffer list put clkbuf_16 on a tree of 41 flip-flops, which took 13.8 of the logic's
# 31.6 uW at tt. Six clkbuf_4 take 9.0 of 26.7 uW (power bench, tt), with setup slack to spare at 8 MHz.
export CTS_BUF_LIST = sky130_fd_sc_hd__clkbuf_2 sky130_fd_sc_hd__clkbuf_4

# TIE CELL PADDING
export PRE_DETAIL_PLACE_TCL = $(PROJECT_ROOT)/flow/tie_padding.tcl
export PRE_CTS_TCL = $(PROJECT_ROOT)/flow/tie_padding.tcl
export PRE_GLOBAL_ROUTE_TCL = $(PROJECT_ROOT)/flow/tie_padding.tcl
export PRE_DETAIL_ROUTE_TCL = $(PROJECT_ROOT)/flow/tie_padding.tcl
