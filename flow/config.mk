# The BAUM sequencer in the stock OpenROAD flow, sky130hd (bench seq_flow)
BAUM_FLOW := $(abspath $(dir $(DESIGN_CONFIG)))
BAUM_CELLS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME     = baum_seq
export DESIGN_NICKNAME = baum_seq
export PLATFORM        = sky130hd

export VERILOG_FILES      = $(BAUM_FLOW)/../rtl/baum_seq.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(BAUM_FLOW)/constraint.sdc

# Timing corners: the FAST range's slow and fast ends
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(BAUM_CELLS)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(BAUM_CELLS)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1

# The tree's repair runs in POST_CTS_TCL, after the SDC is read again with the tree in place. SDC_FILE is unset by
# that step, so the path goes under a name of our own.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(BAUM_FLOW)/post_cts.tcl
export SEQ_SDC                = $(SDC_FILE)

# Floorplan
export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.65
# The pins on met3 keep clear of the grid's VDD shapes at the core's edge (a 1 um margin gave 12 met3 spacing errors)
export CORE_MARGIN      = 4
