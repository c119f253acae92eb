# dilvox_ctrl on sky130hd with the stock OpenROAD flow
export DESIGN_NAME = dilvox_ctrl
export DESIGN_NICKNAME = dilvox_ctrl
export PLATFORM = sky130hd

FLOW_DIR := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))
PROJECT_DIR := $(abspath $(FLOW_DIR)..)

export VERILOG_FILES = $(PROJECT_DIR)/rtl/dilvox_reset_sync.sv \
                       $(PROJECT_DIR)/rtl/dilvox_divider.sv \
                       $(PROJECT_DIR)/rtl/dilvox_phases.sv \
                       $(PROJECT_DIR)/rtl/dilvox_ctrl.sv
export SDC_FILE = $(FLOW_DIR)constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# slow and fast corners, both repaired
KIT_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# The NOR pairs and their delay chains set the chopper dead time, so the
# resizer and buffer removal must leave them exactly as the RTL places them.
export PRE_FLOORPLAN_TCL = $(FLOW_DIR)dont_touch.tcl

# Ports are buffered once, after floorplan, with drivers sized for the phase
# lines. Timing-driven placement would first strip every buffer again, and at a
# 100 us period it has nothing to gain.
export DONT_BUFFER_PORTS = 1
export POST_FLOORPLAN_TCL = $(FLOW_DIR)ports.tcl
export GPL_TIMING_DRIVEN = 0

# 56 cells and 15 pins once buffered
export CORE_UTILIZATION = 25
export PLACE_DENSITY = 0.60

# routing seed
export OR_SEED = 17

# The NOR gates are freed for the tree builder alone, so timing repair moves
# after the hook that fixes them again.
export SKIP_CTS_REPAIR_TIMING = 1

# The tree builder crashed (signal 11) while balancing the latency of clk, and
# completes without the insertion-delay model. Dummy loads are left out because
# their floating outputs have no place in the SPICE netlist.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -no_insertion_delay -dont_use_dummy_load
export PRE_CTS_TCL = $(FLOW_DIR)pre_cts.tcl
export POST_CTS_TCL = $(FLOW_DIR)post_cts.tcl
