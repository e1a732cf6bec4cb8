export DESIGN_NAME = dwa
export PLATFORM = sky130hd

DWA_FLOW := $(abspath $(dir $(DESIGN_CONFIG)))
export VERILOG_FILES = $(abspath $(DWA_FLOW)/../../rtl/dwa.sv)
export SDC_FILE = $(DWA_FLOW)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# Otherwise the flow passes the SDC's period, in nanoseconds, to ABC as picoseconds.
export ABC_CLOCK_PERIOD_IN_PS = 31250

# FLOORPLAN
# The die is larger than the cells need, so that two stripes of the power grid cross the core.
export DIE_AREA = 0 0 70 70
export CORE_AREA = 10 10 60 60
export PLACE_DENSITY = 0.4

# CORNERS
LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
