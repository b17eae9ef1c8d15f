# =============================================================================
# Makefile  benches, tests and sign-off of the quadrature tripler
# =============================================================================

PYTHON    ?= python3
CONFIG    ?= signoff/tripler.toml
CROSSINGS ?= signoff/crossings.toml
CORNER    ?= tt
SIGNOFF   ?= signoff
JOBS      ?= 2

BENCHES := chain quadrature flatness breakdown rest technique

.PHONY: all deps test signoff crossings pending $(BENCHES)

all: chain

# -----------------------------------------------------------------------------
# Set-up
# -----------------------------------------------------------------------------

deps: build/deps.stamp

build/deps.stamp: requirements.txt
	$(PYTHON) -m pip install -q -r requirements.txt
	mkdir -p build && touch $@

# -----------------------------------------------------------------------------
# One bench at one corner, schematic, no mismatch
# -----------------------------------------------------------------------------

$(BENCHES): deps
	$(SIGNOFF) sim $(CONFIG) $@ --corner $(CORNER) --samples 0

# -----------------------------------------------------------------------------
# Tests and sign-off
# -----------------------------------------------------------------------------

test: deps
	$(PYTHON) -m pytest -q tests

signoff: deps
	$(SIGNOFF) run $(CONFIG)

# The table is left in build/signoff/crossings/spec/table.md, misses included.
crossings: deps
	$(SIGNOFF) run $(CROSSINGS) -j $(JOBS)

pending:
	@cat signoff/pending
