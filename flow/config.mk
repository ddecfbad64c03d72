export DESIGN_NAME = benga_ctrl
export PLATFORM = ihp-sg13g2

FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
PDK_ROOT ?= /opt/pdk
KIT_LIB_DIR = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

export VERILOG_FILES = $(abspath $(FLOW_DIR)/../rtl/benga_ctrl.sv)
export SDC_FILE = $(FLOW_DIR)/benga_ctrl.sdc
export SYNTH_HDL_FRONTEND = slang

# CORNERS
# The kit's own Liberty replaces the platform's older copies, whose delays
# differ, so that the flow repairs against the tables that sta_corner.tcl times.
export CORNERS = slow fast
export TYP_LIB_FILES = $(KIT_LIB_DIR)/sg13g2_stdcell_typ_1p20V_25C.lib
export SLOW_LIB_FILES = $(KIT_LIB_DIR)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(KIT_LIB_DIR)/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.05

# FLOORPLAN
# The platform's power ring needs a core of about 100 um with 20 um around it,
# which is far more than the dozen cells of the block need.
export DIE_AREA = 0 0 140 140
export CORE_AREA = 20 20 120 120

# FILL
# Decap cells break rule M1.b in the kit's KLayout deck.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
