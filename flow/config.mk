export DESIGN_NAME = coulna_ctrl
export DESIGN_NICKNAME = coulna_ctrl
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(COULNA_ROOT)/rtl/coulna_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(COULNA_ROOT)/flow/constraint.sdc

# about 9200 um2 of cells, half of them registers, at 40 % of the core
export DIE_AREA = 0 0 190 190
export CORE_AREA = 20 20 170 170
export PLACE_DENSITY = 0.5

# repair against both corners, as the rows are judged
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1

# fanout limit of 8 in the liberty binds the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# decap cells break rule M1.b
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export USE_FILL = 1
export OR_SEED = 7
