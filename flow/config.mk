# saat_ctrl on sky130hd through the stock flow
export DESIGN_NAME = saat_ctrl
export DESIGN_NICKNAME = saat_ctrl
export PLATFORM = sky130hd

export VERILOG_FILES = $(SAAT_ROOT)/rtl/saat_ctrl.sv
export SDC_FILE = $(SAAT_ROOT)/flow/constraint.sdc
export VERILOG_INCLUDE_DIRS = $(SAAT_ROOT)/rtl
export SYNTH_HDL_FRONTEND = slang

# Placed loosely, because the detailed router's time grows with the violations of its first pass
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.45

# Repair at the cold libraries. At ss and 1.60 V they are slower than the 100 C ones, and at
# ff and 1.95 V they left less hold slack here. saat/flow.py times both temperatures.
KIT_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# antenna repair after detailed routing too
export MAX_REPAIR_ANTENNAS_ITER_DRT = 3

export OR_SEED = 1
