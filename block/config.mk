# ----------------------------------------------------------------------------
# config.mk: OpenROAD flow settings of evs_block on ihp-sg13g2
# ----------------------------------------------------------------------------
# EVSLICE is the project's root, given by its Makefile.

export DESIGN_NAME      = evs_block
export DESIGN_NICKNAME  = evs_block
export PLATFORM         = ihp-sg13g2

export VERILOG_FILES    = $(EVSLICE)/block/evs_block.v
export SDC_FILE         = $(EVSLICE)/block/constraint.sdc

# the slices: committed abstracts and Liberty, layouts as now drawn
ROW_CELLS              := $(shell cd $(EVSLICE) && build/venv/bin/python -m evslice.build --list --rows)
export ADDITIONAL_LEFS  = $(foreach cell,$(ROW_CELLS),$(EVSLICE)/lef/$(cell).lef)
export ADDITIONAL_TYP_LIBS  = $(EVSLICE)/lib/evslice_tt.lib
export ADDITIONAL_SLOW_LIBS = $(EVSLICE)/lib/evslice_ss.lib
export ADDITIONAL_GDS   = $(foreach cell,$(ROW_CELLS),$(EVSLICE)/build/gds/$(cell).gds)

# the power ring wants a core of 100 um or more, 20 um inside the die
export DIE_AREA         = 0 0 150 150
export CORE_AREA        = 20 20 130 130
export PLACE_DENSITY    = 0.30
export OR_SEED          = 1
