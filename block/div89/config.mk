export DESIGN_NAME = yadek_div89
export DESIGN_NICKNAME = div89
export PLATFORM = yadek

BLOCK_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
export PLATFORM_DIR = $(abspath $(BLOCK_DIR)/../../platform/yadek)

# the structural netlist goes straight to the floorplan
export VERILOG_FILES = $(BLOCK_DIR)/div89.v
export SYNTH_NETLIST_FILES = $(BLOCK_DIR)/div89.v
export SDC_FILE = $(BLOCK_DIR)/div89.sdc
export PRE_FLOORPLAN_TCL = $(BLOCK_DIR)/keep.tcl
export SKIP_REPAIR_TIE_FANOUT = 1
export SKIP_CTS_REPAIR_TIMING = 1
export SKIP_INCREMENTAL_REPAIR = 1
export SKIP_LAST_GASP = 1
export SKIP_ANTENNA_REPAIR = 1
export GPL_TIMING_DRIVEN = 0

# The clock reaches each divider's CK through yadek_inv_1 and one yadek_buf_4. Naming the input net alone,
# which has one sink, leaves clock tree synthesis nothing to buffer.
export CTS_ARGS = -clk_nets CK

# die and core on the template's grid: origin at multiples of 0.48 in x and of the row height in y, 56 sites by 6 rows
export DIE_AREA = 0 0 36.48 29.40
export CORE_AREA = 4.80 5.88 31.68 23.52

export OR_SEED = 1
