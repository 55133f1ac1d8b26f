# ----------------------------------------------------------------------------
# Makefile: slices, views, tests and sign-off of evslice
# ----------------------------------------------------------------------------

VENV      := build/venv
PYTHON    := $(VENV)/bin/python
SIGNOFF   := signoff/evslice.toml

export PDK       := ihp-sg13g2
export PDK_ROOT  ?= /opt/pdk
export FLOW_HOME ?= /opt/orfs/flow

CORNERS   := tt ss
JOBS      ?= $(shell nproc)

.PHONY: all venv gds lef extract char lib verilog compare views update-views block block-timing block-antenna taper-cells taper-sweep clkmux glitch signoff test clean

all: signoff

# ---- Python environment ----------------------------------------------------

venv: $(VENV)/.installed

$(VENV)/.installed: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# ---- layouts and views -----------------------------------------------------

# The drawing and the extraction are stamped, so that a later target finds
# them made and does not make them again.
SOURCES   := $(shell find evslice -name '*.py') $(wildcard cells/*.cdl)
DRAWN     := build/gds/.drawn
EXTRACTED := build/extracted/.extracted

gds: $(DRAWN)

$(DRAWN): $(VENV)/.installed $(SOURCES)
	$(PYTHON) -m evslice.build --out build/gds
	touch $@

lef: gds
	@for cell in $$($(PYTHON) -m evslice.build --list --rows); do \
	    $(PYTHON) -m evslice.lef build/gds/$$cell.gds $$cell cells/$$cell.cdl build/lef/$$cell.lef || exit 1; \
	done

# ---- characterisation on the extracted netlists ----------------------------

extract: $(EXTRACTED)

$(EXTRACTED): $(DRAWN) $(SIGNOFF) signoff/evslice.limits.toml
	signoff extract $(SIGNOFF)
	touch $@

char: extract venv
	$(PYTHON) -m evslice.characterise --jobs $(JOBS)

lib: char lef
	@for corner in $(CORNERS); do $(PYTHON) -m evslice.liberty $$corner || exit 1; done
	$(PYTHON) -m evslice.ledger build/char

# Verilog and the kit comparison read the committed Liberty, so that they
# are rebuilt exactly wherever CI runs.
verilog: venv
	$(PYTHON) -m evslice.verilog lib/evslice_tt.lib

compare: venv
	$(PYTHON) -m evslice.compare --lib lib --out build/doc/kit_comparison.md

views: lef lib verilog compare

# Copies the views just built over the committed ones, to be committed.
update-views: views
	cp build/lef/*.lef lef/
	cp build/lib/*.lib lib/
	$(MAKE) verilog compare
	cp build/verilog/*.v verilog/
	cp build/doc/kit_comparison.md doc/

# ---- taper sweep -----------------------------------------------------------

# Buffers of each swept taper and a lone inverter, drawn to build/taper and
# extracted to build/extracted beside the library's cells.
taper-cells: venv
	$(PYTHON) -m evslice.taper_sweep --out build/taper
	signoff extract signoff/taper_sweep.toml

# Stage delay against taper at each corner, with the row cell's ln(CL/Cin)
# from the taper bench, to build/taper/sweep_*.csv, sweep.svg and sweep.rst.
taper-sweep: gds taper-cells
	@for corner in $(CORNERS); do \
	    signoff sim $(SIGNOFF) taper --corner $$corner --out build/sim_$$corner || exit 1; \
	done
	$(PYTHON) benches/taper_sweep.py $(CORNERS)

# ---- clock mux bench -------------------------------------------------------

# The clkmux bench of signoff/evslice.toml at tt and ss. No specification
# row reads its figures, so signoff run leaves it out and it runs here.
clkmux: gds
	@for corner in $(CORNERS); do \
	    signoff sim $(SIGNOFF) clkmux --corner $$corner --out build/clkmux_$$corner || exit 1; \
	done

# ---- clock gate glitch sweep -----------------------------------------------

# EN's edge at 20 points of a CK period, at tt and ss, on the extracted
# clock gate. A failing case fails unless signoff/pending lists it as
# miss:clkgate_glitch:extracted:CORNER:STEP:EDGE.
glitch: extract venv
	$(PYTHON) -m evslice.glitch --netlist build/extracted/evs_clkgate.spice --out build/glitch \
	    --pending signoff/pending --liberty lib/evslice_CORNER.lib

# ---- routed block ----------------------------------------------------------

block: gds
	rm -rf build/block
	$(MAKE) -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=$(CURDIR)/block/config.mk WORK_HOME=$(CURDIR)/build/block \
	    EVSLICE=$(CURDIR) NUM_CORES=$(JOBS)

# Times the routed block at each corner with the one extraction, then fails
# on an unclocked pin, an unconstrained endpoint, an untimed cell, a slew
# past max_transition or an unlisted CK to CKB skew.
block-timing: venv
	rm -f build/block/timing.txt
	@for corner in $(CORNERS); do \
	    CORNER=$$corner EVSLICE_ROW_CELLS="$$($(PYTHON) -m evslice.build --list --rows)" \
	        openroad -no_init -no_splash -exit block/sta.tcl || exit 1; \
	done
	$(PYTHON) -m evslice.blocktiming $(foreach corner,$(CORNERS),build/block/timing_$(corner).txt) --out build/block/timing.txt

# The kit's antenna deck on the routed block's GDS, one thread. A violation
# fails unless signoff/pending lists its net as miss:block_antenna:NET.
block-antenna: venv
	$(PYTHON) -m evslice.antenna build/block/results/$(PDK)/evs_block/base/6_final.gds --top evs_block \
	    --run-dir build/block/antenna --out build/block/antenna.txt --pending signoff/pending

# ---- sign-off --------------------------------------------------------------

signoff: views block
	signoff run $(SIGNOFF)

# ---- tests -----------------------------------------------------------------

test: venv extract
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf build
