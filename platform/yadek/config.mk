export PROCESS = ihp-sg13g2

YADEK_ROOT := $(abspath $(PLATFORM_DIR)/../..)
KIT_STDCELL = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
KIT_KLAYOUT = $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech
YADEK_CELLS ?= yadek_inv_1 yadek_buf_4 yadek_nand2_1 yadek_nor2_1 yadek_tie_1 yadek_dfftspc_1 yadek_dffetspc_1 \
               yadek_div23pt_1 yadek_div23hd_1 yadek_tap_1 yadek_fill_1

# views
export TECH_LEF = $(KIT_STDCELL)/lef/sg13g2_tech.lef
export SC_LEF = $(YADEK_ROOT)/lef/yadek7t.lef
export ADDITIONAL_LEFS += $(foreach cell,$(YADEK_CELLS),$(YADEK_ROOT)/lef/$(cell).lef)
export TYP_LIB_FILES = $(YADEK_ROOT)/lib/yadek_typ_1p20V_25C.lib
export SLOW_LIB_FILES = $(YADEK_ROOT)/lib/yadek_slow_1p08V_125C.lib
export LIB_FILES = $(TYP_LIB_FILES)
export GDS_FILES = $(foreach cell,$(YADEK_CELLS),$(YADEK_ROOT)/build/gds/$(cell).gds)

include $(PLATFORM_DIR)/cells.mk
include $(PLATFORM_DIR)/klayout.mk

# floorplan
export PLACE_SITE = yadek7t
export MAKE_TRACKS = $(PLATFORM_DIR)/make_tracks.tcl
export TAPCELL_TCL = $(PLATFORM_DIR)/tapcell.tcl
export PDN_TCL = $(PLATFORM_DIR)/pdn.tcl
export IO_PLACER_H ?= Metal3
export IO_PLACER_V ?= Metal4
export PLACE_DENSITY ?= 0.60

# route
export MIN_ROUTING_LAYER ?= Metal2
export MAX_ROUTING_LAYER ?= Metal5
export FASTROUTE_TCL = $(PLATFORM_DIR)/fastroute.tcl
export SET_RC_TCL = $(PLATFORM_DIR)/setRC.tcl

# supplies
export PWR_NETS_VOLTAGES ?= VDD 1.2
export GND_NETS_VOLTAGES ?= VSS 0.0
export IR_DROP_LAYER ?= Metal1
