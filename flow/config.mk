# boa_seq on sky130hd, for the stock OpenROAD flow

# run_flow.sh sets BOA_ROOT to the project's root
export DESIGN_NAME = boa_seq
export DESIGN_NICKNAME = boa_seq
export PLATFORM = sky130hd

export VERILOG_FILES = $(BOA_ROOT)/rtl/boa_seq.sv
export SDC_FILE = $(BOA_ROOT)/flow/constraint.sdc

# slow and fast corners, each repaired by the flow
# The kit's views at 1.60 and 1.95 V and -40 C bound the channel's 1.62 to 1.98 V and
# 0 to 70 C. At 1.60 V the cells are slower cold than hot, so the slow corner is cold too.
LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# floorplan
# The core holds two met4 and two met5 straps of the platform's grid.
export DIE_AREA = 0 0 60 60
export CORE_AREA = 10 10 50 50
export PLACE_DENSITY = 0.5
