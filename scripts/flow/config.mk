# ORFS settings of pulser_logic on sky130hd
FLOW_CONFIG_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PULSER_ROOT := $(abspath $(FLOW_CONFIG_DIR)/../..)
KIT_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = pulser_logic
export DESIGN_NICKNAME = pulser_logic
export PLATFORM = sky130hd

# ORFS's own synthesis, through the slang front end for the SystemVerilog
export VERILOG_FILES = $(PULSER_ROOT)/rtl/search.sv $(PULSER_ROOT)/rtl/pulser_logic.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_CONFIG_DIR)/constraints.sdc
export SYNTH_CANONICALIZE_TCL = $(FLOW_CONFIG_DIR)/async_load.tcl

# Adders are built from plain gates. The kit's full-adder cells are slow at the slow corner and
# double the router's pin-access time.
export ADDER_MAP_FILE :=

# Placement, tree and repair see the kit's slow and fast views, which bracket 1.7 to 1.9 V and
# 0 to 70 C. Hold is repaired to 100 ps, so the fast corner keeps a margin after routing.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# Standby leakage. Ports get the smallest plain buffer in place of the delay cell that
# buffer_ports picks, the tree is built of clkbuf_4 without dummy loads, and the inverters that
# the flow copies beside every flop after the clock gate are long-channel ones.
export BUFFER_PORTS_ARGS = -buffer_cell sky130_fd_sc_hd__buf_1
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -buf_list sky130_fd_sc_hd__clkbuf_4 -dont_use_dummy_load
export PRE_CTS_TCL = $(FLOW_CONFIG_DIR)/clock_tree.tcl

export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.6
export OR_SEED = 1
