# ==============================================================================
# config.mk : OpenROAD flow settings of the controller
# ==============================================================================

PROJECT_DIR := $(abspath $(dir $(DESIGN_CONFIG))..)

# ---- Design ------------------------------------------------------------------
export DESIGN_NAME        = sugtar_ctrl
export PLATFORM           = sky130hd
export VERILOG_FILES      = $(PROJECT_DIR)/rtl/sugtar_ctrl.sv
export SDC_FILE           = $(PROJECT_DIR)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang
export VERILOG_TOP_PARAMS = CAL_AVG 8

# ABC takes picoseconds, while the SDC is in nanoseconds.
export ABC_CLOCK_PERIOD_IN_PS = 31250

# ---- Corners -----------------------------------------------------------------
# The controller shares the 1.62 to 1.98 V supply and the -40 to 85 C range of
# the analog core. The nearest slow view (ss, 1.60 V, -40 C) is a little slower
# than the slow corner. The nearest fast view (ff, 1.95 V, 100 C) is a little
# slower than the fast corner (1.98 V, 85 C), so hold is repaired to a margin.
LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES    = $(LIB_DIR)/sky130_fd_sc_hd__ff_100C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# ---- Floorplan and placement -------------------------------------------------
export CORE_UTILIZATION = 40
export PLACE_DENSITY    = 0.60
