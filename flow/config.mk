export DESIGN_NAME = adc_logic
export DESIGN_NICKNAME = adc_logic
export PLATFORM = sky130hd

export VERILOG_FILES = $(LOGIC_ROOT)/rtl/adc_logic.sv
export SDC_FILE = $(LOGIC_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# the 200 ns period would let ABC read 200 ps; the cells are far faster than needed anyway
export ABC_CLOCK_PERIOD_IN_PS = 10000
export ABC_AREA = 1

# SLOW AND FAST CORNERS
# Both lie outside the converter's 1.7 to 1.9 V and -20 to 85 C.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# FLOORPLAN
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.6

# HOOKS
export POST_GLOBAL_ROUTE_TCL = $(LOGIC_ROOT)/flow/clock.tcl
export PRE_FINAL_REPORT_TCL = $(LOGIC_ROOT)/flow/activity.tcl
export POST_FINAL_REPORT_TCL = $(LOGIC_ROOT)/flow/slack.tcl
