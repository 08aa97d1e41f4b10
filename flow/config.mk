# SAR control on sky130hd

# Project paths
# DESIGN_CONFIG is given as an absolute path by flow/run.tcl, so the project lies one folder above it.
export PROJECT_ROOT := $(abspath $(dir $(DESIGN_CONFIG))..)
export KIT_LIBERTY = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# Design
export DESIGN_NAME = sar_control
export PLATFORM = sky130hd
export VERILOG_FILES = $(PROJECT_ROOT)/rtl/sar_control.sv
export SDC_FILE = $(PROJECT_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# Timing corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIBERTY)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIBERTY)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# Floorplan and placement
export CORE_UTILIZATION = 50
export PLACE_DENSITY = 0.7

# Run settings
export OR_SEED = 7
export NUM_CORES = 2
