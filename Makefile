# =============================================================================
# Makefile  benches, tests and sign-off of the quadrature tripler
# =============================================================================

PYTHON     ?= python3
PYTHON_EXE ?= /opt/eda/bin/python3
CONFIG     ?= signoff/tripler.toml
CROSSINGS  ?= signoff/crossings.toml
CORNER     ?= tt
SIGNOFF    ?= signoff
JOBS       ?= 2

BENCHES := chain quadrature flatness breakdown rest technique

.PHONY: all deps layout layout-image test signoff crossings mismatch300 mismatch300-schematic pending $(BENCHES)

all: chain

# -----------------------------------------------------------------------------
# Set-up
# -----------------------------------------------------------------------------

deps: build/deps.stamp

build/deps.stamp: requirements.txt
	$(PYTHON) -m pip install -q -r requirements.txt
	mkdir -p build && touch $@

# -----------------------------------------------------------------------------
# Drawn core, GDS and its picture
# -----------------------------------------------------------------------------

layout:
	$(PYTHON_EXE) layout/tripler_core.py build/gds/tripler_core.gds

layout-image: layout
	$(PYTHON_EXE) layout/plot_layout.py build/gds/tripler_core.gds doc/tripler_core_layout.png

# -----------------------------------------------------------------------------
# One bench at one corner, no mismatch
# -----------------------------------------------------------------------------

$(BENCHES): deps layout
	$(SIGNOFF) sim $(CONFIG) $@ --corner $(CORNER) --samples 0

# -----------------------------------------------------------------------------
# Tests and sign-off
# -----------------------------------------------------------------------------

test: deps
	$(PYTHON) -m pytest -q tests

signoff: deps layout
	$(SIGNOFF) run $(CONFIG)

# The table is left in build/signoff/crossings/spec/table.md, misses included.
crossings: deps layout
	$(SIGNOFF) run $(CROSSINGS) -j $(JOBS)

# 300 fixed-seed mismatch samples of the chain at tt, drawn core and schematic
mismatch300: deps layout
	$(SIGNOFF) sim $(CONFIG) chain --corner tt --samples 300 -j $(JOBS) --out build/signoff/mismatch300

mismatch300-schematic: deps
	$(SIGNOFF) sim $(CONFIG) chain --corner tt --samples 300 --schematic -j $(JOBS) --out build/signoff/mismatch300_schematic

pending:
	@cat signoff/pending
