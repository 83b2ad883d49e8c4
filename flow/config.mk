export DESIGN_NAME = dac8_ctrl
export DESIGN_NICKNAME = dac8_ctrl
export PLATFORM = sky130hd

FLOW_SOURCE_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
export VERILOG_FILES = $(abspath $(FLOW_SOURCE_DIR)/../rtl/dac8_ctrl.sv)
export SDC_FILE = $(FLOW_SOURCE_DIR)/constraint.sdc

# abc's target is in ps; taken from the SDC it would be the period in ns
export ABC_CLOCK_PERIOD_IN_PS = 20000

# slow and fast corners; at 1.60 V the cold ss file is slower than the hot one
# (temperature inversion), and it matches the cold slow corner of the analog rows
KIT_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# floorplan
export DIE_AREA = 0 0 60 60
export CORE_AREA = 5.52 5.44 54.28 54.4

export OR_SEED = 1

# timing repair
export HOLD_SLACK_MARGIN = 0.1
export TNS_END_PERCENT = 100

# port delays count from the built tree, so the CTS stage reads the SDC again
# and repairs there instead of in its own step; SDC_FILE is unset by then
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_SOURCE_DIR)/post_cts.tcl
export DAC8_CTRL_SDC = $(SDC_FILE)

# extraction rules of the timing check after the flow, max RC at the slow corner
RCX_RULE_DIR = $(PDK_ROOT)/sky130A/libs.tech/openlane
export SLOW_RCX_RULES = $(RCX_RULE_DIR)/rules.openrcx.sky130A.max.calibre
export FAST_RCX_RULES = $(RCX_RULE_DIR)/rules.openrcx.sky130A.min.calibre
