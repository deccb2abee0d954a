export DESIGN_NAME = voudac_seq
export PLATFORM    = sky130hd

FLOW_DIR    := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
PROJECT_DIR := $(patsubst %/,%,$(dir $(FLOW_DIR)))

export VERILOG_FILES = $(PROJECT_DIR)/rtl/voudac_seq.sv
export SDC_FILE      = $(FLOW_DIR)/constraint.sdc

# SYNTHESIS
export SYNTH_HDL_FRONTEND = slang
export SYNTH_ARGS         = -noabc

# The stock half-adder map turns the counters into a larger netlist with a tie cell (conb_1),
# and conb_1 beside some cells breaks npc.2, so the adders are left to ABC.
export ADDER_MAP_FILE :=

# CORNERS
LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export CORNERS         = slow fast
export SLOW_LIB_FILES  = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES  = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# FLOORPLAN AND PLACEMENT
export CORE_UTILIZATION = 40
export PLACE_DENSITY    = 0.60

# PINS
# The last met4 strap runs along the right edge, and its met3 via pads on the rails lie too close
# to a met3 pin placed there (the router left xfer's pin with three spacing violations), so that
# edge takes no pin.
export PLACE_PINS_ARGS = -exclude right:*

# TIMING REPAIR
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1

# RUN
export OR_SEED   = 1
export NUM_CORES = 1
