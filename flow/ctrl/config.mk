# Kahlift ctrl on sky130hd

CTRL_FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
CTRL_ROOT := $(abspath $(CTRL_FLOW_DIR)/../..)
CTRL_LIB_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = ctrl
export DESIGN_NICKNAME = ctrl
export PLATFORM = sky130hd

export VERILOG_FILES = $(CTRL_ROOT)/rtl/ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(CTRL_FLOW_DIR)/constraint.sdc

# Corners
# The kit has no ss view at the 1.62 V floor of the logic supply, so the slow
# corner takes the 1.60 V view below it, where -40 C is slower than 100 C.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(CTRL_LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(CTRL_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Floorplan
export DIE_AREA = 0 0 60 60
export CORE_AREA = 10.12 10.88 49.68 48.96

# Timing repair
# Keep hold repair off dlygate4sd3_1, because ngspice 45 rejects the kit's ss
# model bin for its 0.42/0.5 um hvt PMOS and every slow-corner run then aborts.
export HOLD_SLACK_MARGIN = 0.1
export DONT_USE_CELLS += sky130_fd_sc_hd__dlygate4sd3_1

# Clock and ports
# CLK has two sinks, so its pin drives them without a tree (cts.tcl). Each
# input keeps a buf_1 next to its pin, because an unbuffered ABOVE route needs
# an antenna diode, and the kit's diode_2 subcircuit carries its area in units
# that pin ABOVE to ground in ngspice. The outputs drive level_up directly.
export BUFFER_PORTS_ARGS = -inputs -buffer_cell sky130_fd_sc_hd__buf_1
export PRE_CTS_TCL = $(CTRL_FLOW_DIR)/cts.tcl

# Kept cells
export PRE_FLOORPLAN_TCL = $(CTRL_FLOW_DIR)/keep.tcl
