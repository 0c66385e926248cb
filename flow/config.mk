export DESIGN_NAME = lesvane_qualifier
export DESIGN_NICKNAME = lesvane_qualifier
export PLATFORM = sky130hd

export VERILOG_FILES = $(LESVANE_ROOT)/rtl/lesvane_qualifier.sv
export SDC_FILE = $(LESVANE_ROOT)/flow/qualifier.sdc
export SYNTH_HDL_FRONTEND = slang

# CORNERS
# The kit has no hd views at -20 C, 1.62 V or 1.98 V. The slow view (-40 C, 1.60 V)
# lies beyond the slow extreme, and the fast view (-40 C, 1.95 V) is colder but
# 30 mV lower than the fast one.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# FLOORPLAN
# Room for one met4 and one met5 stripe of the stock grid.
export DIE_AREA = 0 0 50 50
export CORE_AREA = 5.52 5.44 44.62 43.52
