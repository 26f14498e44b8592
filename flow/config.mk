# OpenROAD flow configuration of the sequencer on sky130hd

FLOW_CONFIG_DIR := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME = adc_sequencer
export DESIGN_NICKNAME = adc_sequencer
export PLATFORM = sky130hd

export VERILOG_FILES = $(FLOW_CONFIG_DIR)../rtl/adc_sequencer.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_CONFIG_DIR)constraints.sdc

# slow and fast corners
# The slow corner is the converter's slow_cold (ss, 1.62 V, -40 C). No ff view at 125 C exists, and
# at 1.95 V the cold ff view is the faster one, so it takes the fast corner for hold.
SKY130_HD_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SKY130_HD_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(SKY130_HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# floorplan
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.55

# Control outputs come straight from their flip-flops, because a port buffer adds 0.3 ns to the
# CLK-to-output delay at the slow corner.
export DONT_BUFFER_PORTS = 1

# repair
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1
