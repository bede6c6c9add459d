FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_DIR := $(abspath $(FLOW_DIR)/..)
SKY130_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = wake_sequencer
export DESIGN_NICKNAME = wake_sequencer
export PLATFORM = sky130hd

export VERILOG_FILES = $(PROJECT_DIR)/rtl/wake_sequencer.sv
export SDC_FILE = $(FLOW_DIR)/wake_sequencer.sdc
export SYNTH_HDL_FRONTEND = slang

# ORFS would take the SDC's period in ns as picoseconds
export ABC_CLOCK_PERIOD_IN_PS = 50000

# FLOORPLAN
# A fixed die keeps the pins where the macro's straps expect them. The core is
# 146 sites by 24 rows, about 40% used.
export DIE_AREA = 0 0 69.92 70.72
export CORE_AREA = 1.38 2.72 68.54 68.00
export PLACE_DENSITY = 0.60
export IO_CONSTRAINTS = $(FLOW_DIR)/pins.tcl

# SUPPLIES
# The block's 1.8 V grid is the macro's VDDL.
export PDN_TCL = $(FLOW_DIR)/pdn.tcl
export PWR_NETS_VOLTAGES = VDDL 1.8
export GND_NETS_VOLTAGES = VSS 0.0

# OUTPUT DRIVERS
export BUFFER_PORTS_ARGS = -buffer_cell sky130_fd_sc_hd__buf_2
export POST_GLOBAL_PLACE_TCL = $(FLOW_DIR)/output_cells.tcl

# CORNERS
# ss at 1.60 V and -40 C is the slowest Liberty at or below the 1.71 V logic
# supply, and ff at 1.95 V and -40 C the fastest at or above 1.89 V.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SKY130_LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(SKY130_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# CLOCK TREE
# The tree is built on the gated clock alone. Left to itself, CTS splits CLK into a tree for the
# AND and one for the latch and balances them with delay buffers, eight clkbuf_16 in all that
# toggle with the gate closed and drew about 15 uA from VDDL in READY.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -clk_nets gated_clock

# TIMING REPAIR AFTER THE TREE
# SDC_FILE is unset by the CTS step, so the post-CTS hook reads it under its own name.
export SKIP_CTS_REPAIR_TIMING = 1
export SEQUENCER_SDC = $(SDC_FILE)
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl
