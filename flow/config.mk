export DESIGN_NAME = cal
export DESIGN_NICKNAME = cal
export PLATFORM = sky130hd

# SOURCES
export VERILOG_FILES = $(CAL_ROOT)/rtl/cal.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(CAL_ROOT)/flow/constraint.sdc

# CORNERS
# The stock flow repairs one corner unless both are named. The kit's nearest supplies are
# 1.60 V and 1.95 V, and at both ends -40 C is the worse temperature (the slow cells are
# slower cold at 1.6 V).
export SKY130_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SKY130_LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(SKY130_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# FLOORPLAN
export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.55
