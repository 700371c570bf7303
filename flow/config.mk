# adc_seq on sky130hd
SEQ_FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
SEQ_PROJECT_DIR := $(patsubst %/,%,$(dir $(SEQ_FLOW_DIR)))
PDK_ROOT ?= /opt/pdk
SEQ_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = adc_seq
export PLATFORM = sky130hd

export VERILOG_FILES = $(SEQ_PROJECT_DIR)/rtl/adc_seq.sv
export SDC_FILE = $(SEQ_FLOW_DIR)/constraint.sdc
export ADC_SEQ_SDC := $(SEQ_FLOW_DIR)/constraint.sdc

# Synthesis
export SYNTH_ARGS = -noabc

# Floorplan and placement
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.55

# Routing, limited by iterations rather than time
export DETAILED_ROUTE_END_ITERATION = 20

# Repair at both corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SEQ_LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(SEQ_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# Repair after the tree in post_cts.tcl, with the SDC read again
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(SEQ_FLOW_DIR)/post_cts.tcl

# The stock 'make lvs' fails as installed, so run.py stops at 'finish' and
# LVS of the logic is not part of this flow.
