# Trim sequencer flow settings

FLOW_ROOT := $(abspath $(dir $(DESIGN_CONFIG))/..)

export DESIGN_NAME = trim_sar
export PLATFORM    = sky130hd
export WORK_HOME  ?= $(FLOW_ROOT)/build/flow

export VERILOG_FILES      = $(FLOW_ROOT)/rtl/trim_sar.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FLOW_ROOT)/flow/constraint.sdc

# Repair corners
KIT_LIB_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES    = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.15

# Keep out cells whose kit layout fails licon.8a
# Magic's full deck flags the poly overlap of a contact in each of these
# cells, so a routed block that uses one fails DRC.
export DONT_USE_CELLS += \
    sky130_fd_sc_hd__a2111oi_0 \
    sky130_fd_sc_hd__buf_16 \
    sky130_fd_sc_hd__clkdlybuf4s15_1 \
    sky130_fd_sc_hd__clkdlybuf4s18_1

# Buffer the ports with a plain buffer
# Left to itself, buffer_ports picks a clkdlybuf4s delay cell, which adds
# about 0.5 ns to every port path at the slow corner.
export BUFFER_PORTS_ARGS = -buffer_cell sky130_fd_sc_hd__buf_2

# Floorplan
export CORE_UTILIZATION = 50
export PLACE_DENSITY    = 0.65

export NUM_CORES = 2
