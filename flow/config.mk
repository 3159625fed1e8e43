export DESIGN_NAME = bazot_trim
export DESIGN_NICKNAME = bazot_trim
export PLATFORM = sky130hd

FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
ROOT_DIR := $(patsubst %/,%,$(dir $(FLOW_DIR)))
KIT_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# SOURCES
export VERILOG_FILES = $(ROOT_DIR)/rtl/bazot_trim.sv
export SYNTH_HDL_FRONTEND = slang
export SYNTH_BLACKBOXES = sky130_fd_sc_hd__dlclkp_1

# The gate netlist runs in the macro's transistor testbenches, where every device costs memory, so
# synthesis maps for area and the ports are left unbuffered: the macro's own wires drive them.
export ABC_AREA = 1
export DONT_BUFFER_PORTS = 1
export SDC_FILE = $(FLOW_DIR)/bazot_trim.sdc

# CORNERS
# ss at 1.60 V and 100 C is the nearest view below the macro's 1.62 V and 105 C, and ff at 1.95 V and
# 100 C is faster than ff at -40 C, since these cells speed up with heat at high supply.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_100C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# FLOORPLAN
export CORE_UTILIZATION = 40
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 2
export PLACE_DENSITY = 0.55

# conb_1 beside some cells breaks npc.2 in the layout, so it is padded before every legalisation.
export PRE_DETAIL_PLACE_TCL = $(FLOW_DIR)/padding.tcl
export PRE_REPAIR_TIMING_POST_PLACE_TCL = $(FLOW_DIR)/padding.tcl
export PRE_CTS_TCL = $(FLOW_DIR)/padding.tcl
export PRE_GLOBAL_ROUTE_TCL = $(FLOW_DIR)/padding.tcl
