# galram_seq on sky130hd, for the stock ORFS flow (flow/flow.py runs it)

FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))

export DESIGN_NAME = galram_seq
export PLATFORM    = sky130hd

export VERILOG_FILES      = $(FLOW_DIR)/../rtl/galram_seq.sv
export SDC_FILE           = $(FLOW_DIR)/galram_seq.sdc
export SYNTH_HDL_FRONTEND = slang
export ABC_CLOCK_PERIOD_IN_PS = 25000

# Timing corners
# The slow corner is the kit's 1.44 V Liberty, below the macro's lowest
# supply of 1.5 V, so that one check covers every 1.5 V corner.
KIT_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v44.lib
export FAST_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN  = 0.05
export SETUP_SLACK_MARGIN = 0.05

# The port delays follow the clock tree, so CTS skips its own repair and
# POST_CTS_TCL (written by flow.py) sources the SDC again once the tree is
# built, then repairs. ORFS has unset SDC_FILE by then.
export SKIP_CTS_REPAIR_TIMING = 1
export SEQ_SDC_FILE = $(SDC_FILE)
export POST_CTS_TCL = $(WORK_HOME)/post_cts.tcl

# Every output is driven straight from its register or gate, because a port
# buffer costs 0.4-0.7 ns of the 1.8 ns budget at the slow corner.
export DONT_BUFFER_PORTS = 1

# Floorplan
export CORE_UTILIZATION = 25
export PLACE_DENSITY    = 0.55
