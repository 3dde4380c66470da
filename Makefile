SHELL := /bin/bash
CONFIG := signoff/alodac.toml
VENV := build/venv
PYTHON := $(VENV)/bin/python
CORNER ?= tt
BENCH ?= function
export PDK_ROOT ?= /opt/pdk

DECODER := build/decoder/alodac_decoder.sp
LAYOUT := build/layout/alodac_array.gds
CONFIGS := signoff/alodac_array.toml signoff/alodac.toml

# The layout scripts run in the machine's KLayout python, which has the kit's PCells; the venv has no klayout.
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),$(error PYTHON_EXE must name a Python with klayout.db))

# The sign-off runs the measurement scripts with the first python3 on PATH.
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all decoder logic flow layout picture rules decks generated test check sim crossings glitch-corners yield va plots clean

# Every input that a bench of the sign-off needs built: the venv, the decoder's netlist, the
# array's layout (through generated) and the generated decks. The main job, one bench, the
# crossings and the whole check all take this one list, so a new input is added once.
BENCH_INPUTS := $(VENV) decoder generated

# Before each long simulation, one line with what runs and how long it took in the last
# clean-clone CI run (doc/run_times.tsv).
SAY := $(PYTHON) scripts/run_times.py say

# MAIN JOB
all: $(BENCH_INPUTS)
	@$(SAY) all
	signoff sim $(CONFIG) function --corner tt

# PYTHON
$(VENV): requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q --disable-pip-version-check -r requirements.txt
	touch $(VENV)

# LOGIC
decoder: $(DECODER)

$(DECODER): rtl/alodac_decoder.sv scripts/synth_decoder.sh scripts/decoder_spice.py | $(VENV)
	scripts/synth_decoder.sh build/decoder
	$(PYTHON) scripts/decoder_spice.py build/decoder/alodac_decoder.json $(DECODER)

# The decoder's own benches: the Icarus bench and reset test, and the OpenROAD flow.
logic:
	signoff sim $(CONFIG) logic --corner tt

flow: | $(VENV)
	signoff sim $(CONFIG) flow --corner tt

# LAYOUT
# The array's GDS is built, never committed. Its supply mesh netlist comes out beside it.
layout: $(LAYOUT)

$(LAYOUT): scripts/layout_array.py scripts/array_placement.py
	$(KLAYOUT_PYTHON) scripts/layout_array.py $(LAYOUT) --mesh build/generated/alodac_array_mesh.sp

picture: scripts/layout_array.py scripts/array_placement.py
	$(KLAYOUT_PYTHON) scripts/layout_array.py build/layout/picture/alodac_array.gds --png doc/alodac_array.png

# GENERATED SOURCES
# The array, its mesh and the function deck are committed. generated writes fresh copies
# under build/ for the sign-off to compare, and decks copies them over the committed ones.
# It also writes the core with an ammeter on every cell, which the linearity bench includes
# and which is never committed.
generated: $(LAYOUT) | $(VENV)
	mkdir -p build/generated
	$(PYTHON) scripts/gen_array.py build/generated/alodac_array.sp
	$(PYTHON) scripts/gen_function_deck.py build/generated/function.sp
	$(PYTHON) -m alodac_meas.probed circuits/alodac_core.sp build/generated/alodac_core_probed.sp

decks: generated
	cp build/generated/alodac_array.sp circuits/alodac_array.sp
	cp build/generated/alodac_array_mesh.sp circuits/alodac_array_mesh.sp
	cp build/generated/function.sp benches/function.sp

# TESTS AND SIGN-OFF
test: | $(VENV)
	$(PYTHON) -m pytest -q tests

# The own rule script runs beside the sign-off, since a command bench there must read a netlist.
# It is called here, not through a second make, so that make -n check runs nothing.
check: test $(BENCH_INPUTS)
	@$(SAY) check
	status=0; $(RULES) || status=1; \
	for config in $(CONFIGS); do $(SAY) config $$config; signoff run $$config || status=1; done; exit $$status

# LAYOUT RULES
RULES = $(KLAYOUT_PYTHON) scripts/layout_rules.py $(LAYOUT) alodac_array

rules: $(LAYOUT)
	$(RULES)

# ONE BENCH AT ONE CORNER
sim: $(BENCH_INPUTS)
	@$(SAY) sim $(BENCH) $(CORNER)
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# CROSSINGS AND SWEEPS
# Outside CI: every transient of the whole circuit and each block's shortest bench once
# at every crossing of process, temperature and supply that the ranges allow.
JOBS ?= 4
crossings: $(BENCH_INPUTS)
	$(PYTHON) scripts/crossings.py --jobs $(JOBS) --log build/crossings --note doc/crossings.md

# GLITCH AT THE SLOW AND FAST CORNERS
# Outside CI: the glitch bench at slow_cold and fast_hot, side by side, against the plan's
# goals there (20 pVs at every code change, 40 ps of skew), written to doc/glitch_corners.md.
glitch-corners: $(BENCH_INPUTS)
	$(PYTHON) scripts/glitch_corners.py --log build/glitch_corners --note doc/glitch_corners.md

# MODEL YIELD
# Outside CI: 200 mismatch samples of the block at each corner through the model.
yield: $(LAYOUT) | $(VENV)
	$(PYTHON) scripts/model_yield.py --jobs $(JOBS) --note doc/yield.md

va:
	for corner in tt slow_cold fast_hot; do signoff sim $(CONFIG) kit_va --corner $$corner || exit 1; done

# DATASHEET PLOTS
# One tt run of each bench that the datasheet plots, outside CI, with the commit it started from.
# The linearity bench takes two samples, the fewest that signoff sim runs, and sample 1 is plotted.
PLOT_RUNS := build/datasheet/linearity.commit build/datasheet/settle.commit build/datasheet/glitch.commit build/datasheet/range_change.commit

build/datasheet/%.commit: $(LAYOUT) | $(VENV) generated
	mkdir -p build/datasheet
	git describe --always --dirty --abbrev=7 > $@.started
	signoff sim $(CONFIG) $* --corner tt $(if $(filter linearity,$*),--samples 2) -j 1 --out build/datasheet/$* > build/datasheet/$*.log
	mv $@.started $@

plots: $(PLOT_RUNS) | $(VENV)
	$(PYTHON) scripts/datasheet_plots.py build/datasheet doc

clean:
	rm -rf build
