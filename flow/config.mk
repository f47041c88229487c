# ----------------------------------------------------------------------------
# config.mk   dll_ctrl through the stock flow on sky130hd
# ----------------------------------------------------------------------------

FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
ROOT_DIR := $(abspath $(FLOW_DIR)/..)
LIB_DIR  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = dll_ctrl
export PLATFORM    = sky130hd

# design
export VERILOG_FILES      = $(ROOT_DIR)/rtl/dll_ctrl.sv
export SDC_FILE           = $(FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang
export SYNTH_ARGS         = -noabc

# floorplan and placement
# The die is set by hand to keep the met4 straps, whose vias land on met3,
# clear of the met3 pins on the east and west edges. Sized from utilisation,
# the die put a strap 2 um from its edge, and a spacing violation there held
# the detailed router for 15 iterations.
export DIE_AREA      = 0 0 100 100
export CORE_AREA     = 10 10 90 90
export PLACE_DENSITY = 0.60

# Repair against both corners of the final timing, so that hold is fixed at
# the fast library and setup at the slow one.
export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES    = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
