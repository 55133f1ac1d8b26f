# ----------------------------------------------------------------------------
# Makefile: slices, views, tests and sign-off of evslice
# ----------------------------------------------------------------------------

VENV      := build/venv
PYTHON    := $(VENV)/bin/python
SIGNOFF   := signoff/evslice.toml

export PDK      := ihp-sg13g2
export PDK_ROOT ?= /opt/pdk

.PHONY: all venv gds lef views update-views extract signoff test clean

all: signoff

# ---- Python environment ----------------------------------------------------

venv: $(VENV)/.installed

$(VENV)/.installed: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# ---- layouts and views -----------------------------------------------------

gds: venv
	$(PYTHON) -m evslice.build --out build/gds

lef: gds
	@for cell in $$($(PYTHON) -m evslice.build --list --rows); do \
	    $(PYTHON) -m evslice.lef build/gds/$$cell.gds $$cell cells/$$cell.cdl build/lef/$$cell.lef || exit 1; \
	done

views: lef

# Copies the views just built over the committed ones, to be committed.
update-views: views
	cp build/lef/*.lef lef/

# ---- extraction and sign-off -----------------------------------------------

extract: gds
	signoff extract $(SIGNOFF)

signoff: views
	signoff run $(SIGNOFF)

# ---- tests -----------------------------------------------------------------

test: venv
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf build
