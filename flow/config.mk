# Sequencer on sky130hd

FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
KIT_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = seq
export PLATFORM = sky130hd

export VERILOG_FILES = $(FLOW_DIR)/../rtl/seq.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/seq.sdc

# Time the slow and fast corners
# Both are taken cold, where the chain and the flops are slowest at ss and
# fastest at ff. The kit has no view at 1.62 V or 1.98 V, so the slow one is
# at 1.60 V and the fast one at 1.95 V, the highest there is.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# Leave dlygate4sd3 out of hold repair
# Its long-channel pfet fails the BSIM4 check at ss, so a routed netlist that
# contains it cannot be simulated there.
export DONT_USE_CELLS += sky130_fd_sc_hd__dlygate4sd3_1

# Keep the delay chain
export POST_SYNTH_TCL = $(FLOW_DIR)/dont_touch.tcl

# Size the die
# The core holds one met4 and one met5 strap of each supply, 27 um apart.
export DIE_AREA = 0 0 50 50
export CORE_AREA = 5.52 5.44 44.62 43.52

# Run on one thread
export NUM_CORES = 1
