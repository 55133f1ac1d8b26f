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

# our cells and the clock nets of our drivers, dont_touch from the clock-tree step on
export EVSLICE_ROW_CELLS     := $(ROW_CELLS)
export EVSLICE_CLOCK_DRIVERS := $(shell cd $(EVSLICE) && build/venv/bin/python -m evslice.build --list --drivers)
export PRE_CTS_TCL      = $(EVSLICE)/block/pre_cts.tcl

# The clock-tree step builds trees only from the clock ports. The nets our
# tapers drive are the block's clock tree already, and a kit buffer
# inserted on them would break the match between CK and CKB.
export CTS_ARGS         = -clk_nets {ck ck_n} -sink_clustering_enable -repair_clock_nets

# the power ring wants a core of 100 um or more, 20 um inside the die
export DIE_AREA         = 0 0 150 150
export CORE_AREA        = 20 20 130 130
export PLACE_DENSITY    = 0.30
export OR_SEED          = 1
