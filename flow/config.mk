# ----------------------------------------------------------------------------
# config.mk   OpenROAD flow settings of the trim search
# ----------------------------------------------------------------------------

ORCETTE_ROOT ?= $(abspath $(dir $(DESIGN_CONFIG))/..)
PDK_ROOT     ?= /opt/pdk
LIB_DIR      := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# Design
export DESIGN_NAME        = orcette_search
export DESIGN_NICKNAME    = orcette_search
export PLATFORM           = sky130hd
export VERILOG_FILES      = $(ORCETTE_ROOT)/rtl/orcette_search.sv
export SDC_FILE           = $(ORCETTE_ROOT)/flow/orcette_search.sdc
export SYNTH_HDL_FRONTEND = slang

# Corners
# The slow view is the kit's -40 C one at 1.60 V, which is slower here than
# its 100 C one, and stands for the LNA's ss corners at 1.62 V. The fast
# view at -40 C and 1.95 V is the nearest to its ff corner (1.98 V, -40 C).
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Floorplan
export DIE_AREA      = 0 0 80 80
export CORE_AREA     = 10 10 70 70
export PLACE_DENSITY = 0.50

# Timing repair
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.2
