# ORFS design configuration of jetsam_block on ihp-sg13g2

export PLATFORM = ihp-sg13g2
export DESIGN_NAME = jetsam_block

JETSAM_BLOCK := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
JETSAM_ROOT := $(abspath $(JETSAM_BLOCK)/..)

# sources
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(sort $(wildcard $(JETSAM_BLOCK)/rtl/*.sv))
export SDC_FILE = $(JETSAM_BLOCK)/jetsam_block.sdc

# own cells
# The platform reads its Liberty from ADDITIONAL_TYP_LIBS. ADDITIONAL_LIBS only tells the slang
# frontend to keep every Liberty cell as a black box.
JETSAM_CELLS := jetsam_pufdff_1 jetsam_dff_1 jetsam_scanmux_1 jetsam_prbsfb_1 jetsam_spinedrv_4 jetsam_tapcap
export ADDITIONAL_LEFS = $(foreach cell,$(JETSAM_CELLS),$(JETSAM_ROOT)/build/lef/$(cell).lef)
export ADDITIONAL_GDS = $(foreach cell,$(JETSAM_CELLS),$(JETSAM_ROOT)/build/gds/$(cell).gds)
export ADDITIONAL_LIBS = $(JETSAM_ROOT)/lib/jetsam_typ_1p20V_25C.lib
export ADDITIONAL_TYP_LIBS = $(ADDITIONAL_LIBS)

# floorplan
export CORE_UTILIZATION = 35
export CORE_ASPECT_RATIO = 1
export PLACE_DENSITY = 0.60
export TAPCELL_TCL = $(JETSAM_BLOCK)/tapcell.tcl
export PDN_TCL = $(JETSAM_BLOCK)/pdn.tcl

# Decap cells of the kit can break M1.b, so the rows are filled with plain fill cells only.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
