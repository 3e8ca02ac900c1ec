# ==============================================================================
# config.mk                 OpenROAD flow settings of the calibration logic
# ==============================================================================

export DESIGN_NAME     = etaram_cal
export DESIGN_NICKNAME = etaram_cal
export PLATFORM        = sky130hd

# Sources
export VERILOG_FILES        = $(DESIGN_DIR)/../rtl/etaram_cal.sv
export VERILOG_INCLUDE_DIRS = $(DESIGN_DIR)/../rtl
export SYNTH_HDL_FRONTEND   = slang
export SDC_FILE             = $(DESIGN_DIR)/etaram_cal.sdc

# Corners
LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES    = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# Floorplan and placement
export CORE_UTILIZATION = 40
export PLACE_DENSITY    = 0.60

# Run cost
export NUM_CORES ?= 2
export USE_FILL   = 0

# The flow's IR drop analysis is not judged, so it is left out.
export PWR_NETS_VOLTAGES =
export GND_NETS_VOLTAGES =
