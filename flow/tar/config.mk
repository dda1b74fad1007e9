export DESIGN_NAME = bgr_tar
export DESIGN_NICKNAME = bgr_tar
export PLATFORM = sky130hd

TAR_FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
TAR_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export VERILOG_FILES = $(TAR_FLOW_DIR)/../../rtl/bgr_tar.sv
export SDC_FILE = $(TAR_FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# FLOORPLAN
export DIE_AREA = 0 0 60 60
export CORE_AREA = 5.52 5.44 54.28 54.4
export PLACE_DENSITY = 0.45

# CORNERS
# At 1.60 V the kit's ss tables are slower at -40 C than at 100 C, so the cold library is the slow corner.
# The kit has no library at 1.62 or 1.98 V, so we take 1.60 V and its highest supply, 1.95 V.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(TAR_LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(TAR_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# REPAIR
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1
export TNS_END_PERCENT = 100
