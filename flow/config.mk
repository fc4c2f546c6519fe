# Frolt sequencer on sky130hd

SEQUENCER_FLOW := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
SEQUENCER_ROOT := $(patsubst %/,%,$(dir $(SEQUENCER_FLOW)))
SKY130HD_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = frolt_sequencer
export PLATFORM = sky130hd

# Synthesis
export VERILOG_FILES = $(SEQUENCER_ROOT)/rtl/frolt_sequencer.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(SEQUENCER_FLOW)/frolt_sequencer.sdc

# Map the counters to gates, because the kit's half-adder cells chain into a
# ripple that misses the slow corner
export ADDER_MAP_FILE :=

# The flow unsets SDC_FILE after synthesis, so the post-CTS script finds the SDC under this name
export SEQUENCER_SDC = $(SEQUENCER_FLOW)/frolt_sequencer.sdc

# Timing corners
# The nearest libraries outside the stage's 1.7 V to 1.9 V and -20 C to 85 C
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Floorplan
export CORE_UTILIZATION = 35
export IO_CONSTRAINTS = $(SEQUENCER_FLOW)/pins.tcl

# Timing repair
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(SEQUENCER_FLOW)/post_cts.tcl
export SETUP_SLACK_MARGIN = 0.1
export HOLD_SLACK_MARGIN = 0.1

# Tie cell padding
export PRE_DETAIL_PLACE_TCL = $(SEQUENCER_FLOW)/padding.tcl
export PRE_CTS_TCL = $(SEQUENCER_FLOW)/padding.tcl
export PRE_GLOBAL_ROUTE_TCL = $(SEQUENCER_FLOW)/padding.tcl
