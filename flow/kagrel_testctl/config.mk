export DESIGN_NAME = kagrel_testctl
export DESIGN_NICKNAME = kagrel_testctl
export PLATFORM = sky130hd

export PROJECT_ROOT := $(abspath $(dir $(DESIGN_CONFIG))/../..)
export VERILOG_FILES = $(PROJECT_ROOT)/rtl/kagrel_testctl.sv
export SDC_FILE = $(PROJECT_ROOT)/flow/kagrel_testctl/constraint.sdc
export POST_SYNTH_TCL = $(PROJECT_ROOT)/flow/kagrel_testctl/keep_select_drivers.tcl

# CORNERS
# The supply is 1.62 to 1.98 V from -40 to 85 C. At 1.60 V the kit's ss cells are slower cold
# than at 100 C (0.4 ns less setup slack on this block), so the slow corner is the -40 C view.
# The kit has no 1.98 V view, so the fast corner is the 1.95 V one at -40 C.
CELL_LIBS = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(CELL_LIBS)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(CELL_LIBS)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# FLOORPLAN
export DIE_AREA = 0 0 60 60
export CORE_AREA = 5.52 5.44 54.28 54.4
export PLACE_DENSITY = 0.5

# REPAIR
# With a hold margin of 0.1 ns the routed block kept only 0.09 ns of hold slack.
export HOLD_SLACK_MARGIN = 0.25
export SETUP_SLACK_MARGIN = 0.1
