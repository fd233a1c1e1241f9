CONFIG_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
LIB_DIR    := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = vga_cal
export PLATFORM    = sky130hd

export VERILOG_FILES = $(CONFIG_DIR)/../rtl/vga_cal.sv
export SDC_FILE      = $(CONFIG_DIR)/constraint.sdc

# SYNTHESIS
# The flow would hand the SDC's period in ns to ABC as picoseconds, so the
# period is set here instead.
export ABC_AREA               = 1
export ABC_CLOCK_PERIOD_IN_PS = 100000

# FLOORPLAN
export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.60

# CORNERS
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# TIMING REPAIR
# Port budgets count from the registers' mean clock arrival, which exists only
# once the tree is built. Repair after CTS therefore runs in post_cts.tcl, after
# the SDC is read again. The flow has unset SDC_FILE by then, so the path is
# passed as VGA_CAL_SDC.
export HOLD_SLACK_MARGIN      = 0.1
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(CONFIG_DIR)/post_cts.tcl
export VGA_CAL_SDC            = $(SDC_FILE)

# RUN
export NUM_CORES = 2
export OR_SEED   = 1
