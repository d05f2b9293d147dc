export DESIGN_NAME = coulna_ctrl
export DESIGN_NICKNAME = coulna_ctrl
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(COULNA_ROOT)/rtl/coulna_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(COULNA_ROOT)/flow/constraint.sdc

# about 9200 um2 of logic and as much again of hold delay cells, which are
# inserted after placement, so the logic is spread to leave them room
export DIE_AREA = 0 0 230 230
export CORE_AREA = 20 20 210 210
export PLACE_DENSITY = 0.3

# repair against both corners, as the rows are judged
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1
export PRE_CTS_TCL = $(COULNA_ROOT)/flow/repair_budget.tcl
export PRE_GLOBAL_ROUTE_TCL = $(COULNA_ROOT)/flow/repair_budget.tcl

# fanout limit of 8 in the liberty binds the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# decap cells break rule M1.b
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export USE_FILL = 1
export OR_SEED = 7
