export DESIGN_NAME = lace_encoder
export PLATFORM = sky130hd

export VERILOG_FILES = $(LACE_ROOT)/rtl/lace_encoder.sv
export SDC_FILE = $(LACE_ROOT)/flow/constraint.sdc

# the default frontend is read_verilog, which knows only part of SystemVerilog
export SYNTH_HDL_FRONTEND = slang

# ORFS would pass the SDC's period in ns to abc, which reads its target in ps
export ABC_CLOCK_PERIOD_IN_PS = 6670

# timing corners
SKY130HD_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SKY130HD_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SKY130HD_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# floorplan
export DIE_AREA = 0 0 60 60
export CORE_AREA = 5 5 55 55
export PLACE_DENSITY = 0.5

# repair
export SETUP_SLACK_MARGIN = 0.05
export HOLD_SLACK_MARGIN = 0.1

# power report only
export TYPICAL_LIB_FILES = $(SKY130HD_LIB_DIR)/sky130_fd_sc_hd__tt_025C_1v80.lib
