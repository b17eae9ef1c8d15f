# =============================================================================
# Makefile  benches, tests and sign-off of the quadrature tripler
# =============================================================================

PYTHON       ?= python3
PYTHON_EXE   ?= /opt/eda/bin/python3
CONFIG       ?= signoff/tripler.toml
CROSSINGS    ?= signoff/crossings.toml
LOAD_RANGE   ?= signoff/load_range.toml
CORNER       ?= tt
SIGNOFF      ?= signoff
JOBS         ?= 2
CORNERS      ?= tt slow_cold slow_hot fast_hot fast_cold
PLOTS        ?= build/plots
RESPONSE     ?= build/signoff/response
LOAD_SWEEP   ?= build/signoff/load_sweep
LOAD_CORNERS ?= slow_hot slowhbt_fastrc_hot_low fast_hot
COIL_SWEEP   ?= build/signoff/coil_sweep
COIL_CORNERS ?= slow_hot slowhbt_fastrc_hot_low fast_hot
MODEL        ?= build/model
SEED         ?= 1
MISMATCH     ?= build/signoff/mismatch300_seed$(SEED)
SENSITIVITY  ?= build/signoff/sensitivity

comma := ,
empty :=
space := $(empty) $(empty)

BENCHES := chain quadrature flatness breakdown rest technique model power_down wake

.PHONY: all deps layout layout-image test signoff crossings load-range mismatch300 mismatch300-schematic pending
.PHONY: model-parameters sweep-phase sweep-amplitude response load-sweep coil-sweep sensitivity plot-runs plots load-plot model-plots $(BENCHES)

all: chain

# -----------------------------------------------------------------------------
# Set-up
# -----------------------------------------------------------------------------

deps: build/deps.stamp

build/deps.stamp: requirements.txt
	$(PYTHON) -m pip install -q -r requirements.txt
	mkdir -p build && touch $@

# -----------------------------------------------------------------------------
# Drawn blocks, GDS and their pictures
# -----------------------------------------------------------------------------

layout:
	$(PYTHON_EXE) layout/tripler_core.py build/gds/tripler_core.gds
	$(PYTHON_EXE) layout/bias_mirror.py build/gds/bias_mirror.gds

layout-image: layout
	$(PYTHON_EXE) layout/plot_layout.py build/gds/tripler_core.gds doc/tripler_core_layout.png
	$(PYTHON_EXE) layout/plot_layout.py build/gds/bias_mirror.gds doc/bias_mirror_layout.png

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

# Every row at 10 and 30 fF LO-line load; table in build/signoff/load_range/spec/table.md.
load-range: deps layout
	$(SIGNOFF) run $(LOAD_RANGE) -j $(JOBS)

# 300 mismatch samples of the chain at tt from seed SEED, drawn core and
# schematic, the schematic with the core's port wiring (core_wiring)
mismatch300: deps layout
	$(SIGNOFF) sim $(CONFIG) chain --corner tt --samples 300 --seed $(SEED) -j $(JOBS) --out $(MISMATCH)

mismatch300-schematic: deps
	$(SIGNOFF) sim $(CONFIG) chain --corner tt --samples 300 --seed $(SEED) --schematic --at core_wiring=1 -j $(JOBS) --out build/signoff/mismatch300_schematic

pending:
	@cat signoff/pending

# -----------------------------------------------------------------------------
# Model
# -----------------------------------------------------------------------------

# The model bench at every corner, its parameter files kept as
# model/parameters/CORNER.sv for the sweeps.
model-parameters: deps layout
	$(SIGNOFF) sim $(CONFIG) model --corner $(subst $(space),$(comma),$(strip $(CORNERS))) --samples 0 -j $(JOBS) --out build/model/runs
	mkdir -p model/parameters
	for corner in $(CORNERS); do \
	    sed '4a // Committed copy, made by make model-parameters.' \
	        build/model/runs/spec/model/$$corner/quad_tripler_parameters.sv > model/parameters/$$corner.sv || exit 1; \
	done

# Model alone, from the committed parameters; tables in build/model/.
sweep-phase sweep-amplitude: sweep-%:
	mkdir -p build/model
	for corner in $(CORNERS); do \
	    iverilog -g2012 -o build/model/sweep_$$corner.vvp model/parameters/$$corner.sv \
	        model/quad_tripler.sv model/quad_tripler_sweep.sv || exit 1; \
	    vvp -n build/model/sweep_$$corner.vvp +sweep=$* +corner=$$corner \
	        > build/model/sweep_$*_$$corner.txt || exit 1; \
	    tail -n 1 build/model/sweep_$*_$$corner.txt; \
	done

# -----------------------------------------------------------------------------
# Datasheet curves
# -----------------------------------------------------------------------------

# Input frequency from 7.6 to 8.4 GHz at every corner, drawn core extracted.
# sweeps/ is not signed off, so this never runs in CI.
response: deps layout
	$(SIGNOFF) sim sweeps/response.toml response --corner $(subst $(space),$(comma),$(strip $(CORNERS))) --samples 0 -j $(JOBS) --out $(RESPONSE)

# LO-line load from 10 to 40 fF at LOAD_CORNERS, drawn core extracted.
# sweeps/ is not signed off, so this never runs in CI.
load-sweep: deps layout
	$(SIGNOFF) sim sweeps/load.toml load --corner $(subst $(space),$(comma),$(strip $(LOAD_CORNERS))) --samples 0 -j $(JOBS) --out $(LOAD_SWEEP)

# Each coil's own capacitance from 0 to 2 times its estimate at COIL_CORNERS,
# drawn core extracted. sweeps/ is not signed off, so this never runs in CI.
coil-sweep: deps layout
	$(SIGNOFF) sim sweeps/coil.toml coil --corner $(subst $(space),$(comma),$(strip $(COIL_CORNERS))) --samples 0 -j $(JOBS) --out $(COIL_SWEEP)

# Quadrature-spread term of each I-channel device group at CORNER, from
# copies of one chain run, drawn core extracted, JOBS copies at once. The
# table is left in $(SENSITIVITY)/table.txt. sweeps/ is not signed off, so
# this never runs in CI. signoff sim exits 1 when a row of the chain misses at
# CORNER, so its status is left to the script, which fails without a run.
sensitivity: deps layout
	rm -rf $(SENSITIVITY)/run
	-$(SIGNOFF) sim $(CONFIG) chain --corner $(CORNER) --samples 0 -j 1 --out $(SENSITIVITY)/run
	$(PYTHON) sweeps/sensitivity.py $(SENSITIVITY)/run --work $(SENSITIVITY)/copies --jobs $(JOBS) --table $(SENSITIVITY)/table.txt

# The technique bench runs four ngspice workers of its own.
plot-runs: deps layout
	$(SIGNOFF) sim $(CONFIG) chain --corner tt --samples 0 -j 1 --out $(PLOTS)/chain
	$(SIGNOFF) sim $(CONFIG) technique --corner tt --samples 0 -j 1 --out $(PLOTS)/technique
	$(SIGNOFF) sim $(CONFIG) wake --corner tt --samples 0 -j 1 --out $(PLOTS)/wake

# Draws from the runs of make plot-runs (chain, technique and wake at tt), make
# response (every corner) and make mismatch300, all with the core extracted.
plots: deps
	$(PYTHON) doc/plots.py spectrum $(PLOTS)/chain/spec/chain/tt --out doc/output_spectrum.png
	$(PYTHON) doc/plots.py response $(addprefix $(RESPONSE)/spec/response/,$(CORNERS)) --out doc/frequency_response.png
	$(PYTHON) doc/plots.py technique $(PLOTS)/technique/spec/technique/tt --out doc/technique_sweep.png
	$(PYTHON) doc/plots.py mismatch $(MISMATCH) --out doc/mismatch_histogram.png
	$(PYTHON) doc/plots.py wake $(PLOTS)/wake/spec/wake/tt --out doc/wake.png

# Draws from the runs of make load-sweep.
load-plot: deps
	$(PYTHON) doc/plots.py load $(addprefix $(LOAD_SWEEP)/spec/load/,$(LOAD_CORNERS)) --out doc/load_range.png

# Draws the model's phase and amplitude sweeps, one table per corner.
model-plots: deps
	$(PYTHON) doc/plots.py model-phase $(MODEL) --out doc/model_phase_sweep.png
	$(PYTHON) doc/plots.py model-amplitude $(MODEL) --out doc/model_amplitude_sweep.png
