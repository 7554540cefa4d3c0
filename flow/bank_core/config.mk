# kuio_bank_core ORFS configuration

BANK_CORE_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
KUIO_ROOT := $(abspath $(BANK_CORE_DIR)/../..)

export DESIGN_NAME = kuio_bank_core
export DESIGN_NICKNAME = kuio_bank_core
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(KUIO_ROOT)/rtl/kuio_bank_core.v
export SDC_FILE = $(BANK_CORE_DIR)/constraint.sdc

# add the row cells as drawn now: committed LEF and Liberty, freshly built GDS
KUIO_ROW_CELLS = kuio_pre_nand2 kuio_pre_nor2
export ADDITIONAL_LEFS = $(foreach cell,$(KUIO_ROW_CELLS),$(KUIO_ROOT)/lef/$(cell).lef)
export ADDITIONAL_TYP_LIBS = $(KUIO_ROOT)/lib/kuio_tt.lib
export ADDITIONAL_SLOW_LIBS = $(KUIO_ROOT)/lib/kuio_ss.lib
export ADDITIONAL_GDS = $(foreach cell,$(KUIO_ROW_CELLS),$(KUIO_ROOT)/build/gds/$(cell).gds)

# keep the predrivers out of synthesis and resizing; the RTL places them by name
export DONT_USE_CELLS += $(KUIO_ROW_CELLS)

# buffer the inputs only, so that the predrivers drive pgate and ngate themselves
export BUFFER_PORTS_ARGS = -inputs

# fill with plain fill cells, because the kit's decap cells break rule M1.b
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export USE_FILL = 1

# leave room for the platform's power ring, which needs a core of about 100 um
export DIE_AREA = 0 0 150 150
export CORE_AREA = 20 20 130 130
export PLACE_DENSITY = 0.60
export TNS_END_PERCENT = 100

# fix the router's seed so that two runs give the same layout
export OR_SEED = 1
