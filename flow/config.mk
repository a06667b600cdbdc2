# Stock OpenROAD flow for the sequencer on sky130hd
FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
SKY130_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = odic_sequencer
export PLATFORM = sky130hd

export VERILOG_FILES = $(FLOW_DIR)/../rtl/odic_sequencer.sv
export SDC_FILE = $(FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang
export SYNTH_ARGS = -noabc

# Timing corners
# The kit has no view at 1.62 or 1.98 V. The slow corner is 1.60 V at -40 C, which is
# slower here than 1.60 V at 100 C. The fast corner is 1.95 V at -40 C, which gives less
# hold slack than 1.95 V at 100 C, and is 30 mV short of the top supply. From the 1.76 V
# view to this one the short paths lose 20 % of their delay, so the last 30 mV would
# take about 3 %, inside the 5 % early derate.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SKY130_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(SKY130_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.5

export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.6
export OR_SEED = 1

# The platform's copy of the cells' GDS predates the kit's fixes (clkdlybuf4s15_1 and
# buf_16 break licon.8a in it), so the kit's own GDS is merged instead
override export GDS_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds
