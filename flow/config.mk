# ----------------------------------------------------------------------
# config.mk
# Stock flow settings of the calibration logic
# ----------------------------------------------------------------------

FLOW_FOLDER    := $(abspath $(dir $(DESIGN_CONFIG)))
PROJECT_ROOT   := $(abspath $(FLOW_FOLDER)/..)
LIBERTY_FOLDER := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# ----------------------------------------------------------------------
# Design
# ----------------------------------------------------------------------

CHANNELS ?= 1

export DESIGN_NAME        = cal_sar
export DESIGN_NICKNAME    = cal_sar
export PLATFORM           = sky130hd
export VERILOG_FILES      = $(PROJECT_ROOT)/rtl/cal_sar.sv
export VERILOG_TOP_PARAMS = CHANNELS $(CHANNELS)
export SDC_FILE           = $(FLOW_FOLDER)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# ----------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------

# The slow view at 1.60 V lies below the receiver's 1.71 V minimum, which
# outweighs its 100 C against the receiver's 105 C. The fast view at 1.95 V
# and -40 C lies beyond the receiver's fast end.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIBERTY_FOLDER)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_FOLDER)/sky130_fd_sc_hd__ff_n40C_1v95.lib

export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1

# ----------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------

# Two power stripe pitches of met4 and met5 in each direction for one
# channel, three for two
ifeq ($(CHANNELS),1)
export DIE_AREA  = 0 0 70 70
export CORE_AREA = 5 5 65 65
else ifeq ($(CHANNELS),2)
export DIE_AREA  = 0 0 97 97
export CORE_AREA = 5 5 92 92
else
$(error CHANNELS must be 1 or 2, not $(CHANNELS))
endif

export PLACE_DENSITY = 0.50
