export DESIGN_NAME = lah_ctrl
export DESIGN_NICKNAME = lah_ctrl
export PLATFORM = sky130hd

LAH_FLOW_DIR := $(realpath $(dir $(DESIGN_CONFIG)))
export VERILOG_FILES = $(LAH_FLOW_DIR)/../rtl/lah_ctrl.sv
export SDC_FILE = $(LAH_FLOW_DIR)/lah_ctrl.sdc
export SYNTH_HDL_FRONTEND = slang

export CORE_UTILIZATION = 40
# The platform's 0.60 packs the cells under the met4 straps, where the detailed router could
# not clear the spacing to the straps' via stacks (doc/notes/flow_strap_spacing.md).
export PLACE_DENSITY = 0.45
export NUM_CORES = 2

# TIMING CORNERS
# The kit's slow and fast libraries at the edges of the 1.8 V rail, the same pair that signoff
# takes for sky130hd. The flow repairs both, and the timing figures come from the same two.
SKY130_HD_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SKY130_HD_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SKY130_HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Hold is repaired to 0.1 ns to cover the difference between the flow's two-corner session
# and each corner timed alone.
export HOLD_SLACK_MARGIN = 0.1
