export DESIGN_NAME = tolrow_seq
export DESIGN_NICKNAME = tolrow_seq
export PLATFORM = sky130hd

export VERILOG_FILES = $(TOLROW_ROOT)/rtl/tolrow_seq.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(TOLROW_ROOT)/flow/tolrow_seq.sdc
export LOOP_DELAYS = $(TOLROW_ROOT)/flow/loop_delays.tcl

LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.6
export HOLD_SLACK_MARGIN = 0.15

# placement that does not follow the slack, so that new loop delays leave the layout as it is
export GPL_TIMING_DRIVEN = 0

export OR_SEED = 7
export NUM_CORES = 2

# the tree's non-default rule stops repair_timing after CTS with ODB-0445
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -apply_ndr none
