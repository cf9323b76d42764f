export DESIGN_NAME = strake_ctrl
export DESIGN_NICKNAME = strake_ctrl
export PLATFORM = sky130hd

# SOURCES
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(STRAKE_ROOT)/rtl/strake_sync.sv \
                       $(STRAKE_ROOT)/rtl/strake_fb_counter.sv \
                       $(STRAKE_ROOT)/rtl/strake_ctrl.sv
export VERILOG_TOP_PARAMS = TRIM_FILE {"$(STRAKE_ROOT)/rtl/trim_table.mem"}
export SDC_FILE = $(STRAKE_ROOT)/flow/constraint.sdc
export SYNTH_ARGS = -noabc

# CORNERS
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib

# FLOORPLAN AND PLACEMENT
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.45
# Pins are kept four tracks apart. At the default two, met3 spacing markers next to the pins took detailed
# routing 16 iterations and 740 CPU-seconds to clear.
export PLACE_PINS_ARGS = -min_distance 4 -min_distance_in_tracks

# TIMING REPAIR
# The stock repair after the clock tree is skipped. POST_CTS_TCL reads the SDC again with the tree built,
# so that the clocks are propagated as at sign-off, and repairs from there.
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.05
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(STRAKE_ROOT)/flow/post_cts.tcl
export STRAKE_SDC = $(SDC_FILE)

# ROUTING
export OR_SEED = 7
