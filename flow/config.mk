# Calibration controller on sky130hd

FLOW_CONFIG_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_DIR := $(abspath $(FLOW_CONFIG_DIR)/..)
CORNER_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = junctionref_cal
export PLATFORM = sky130hd

export VERILOG_FILES = $(PROJECT_DIR)/rtl/junctionref_cal.sv
export SDC_FILE = $(FLOW_CONFIG_DIR)/constraint.sdc

# Repair and time at a slow and a fast corner
# Both are at -40 C. At 1.60 V the ss view at -40 C is slower than the one at
# 100 C, and at 1.95 V the ff view at -40 C gives the least hold slack.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(CORNER_LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(CORNER_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Estimate the power at the typical corner, in the final timing session only
export TYPICAL_LIB_FILES = $(CORNER_LIB_DIR)/sky130_fd_sc_hd__tt_025C_1v80.lib
$(foreach library,$(SLOW_LIB_FILES) $(FAST_LIB_FILES) $(TYPICAL_LIB_FILES),$(if $(wildcard $(library)),,$(error no Liberty at $(library), check PDK_ROOT)))

# Repair hold 100 ps past zero, since the flow's parasitics and the final
# extraction differ by some tens of picoseconds
export HOLD_SLACK_MARGIN = 0.1

# Map for area, since the 1 MHz clock leaves three orders of magnitude of slack
export ABC_AREA = 1

# Give ABC the period in picoseconds
# The flow would otherwise take the SDC's period, which is in nanoseconds.
export ABC_CLOCK_PERIOD_IN_PS = 1000000

# Fix the floorplan
export DIE_AREA = 0 0 100 100
export CORE_AREA = 10 10 90 90
export PLACE_DENSITY = 0.5

export NUM_CORES = 2
