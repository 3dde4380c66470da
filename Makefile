SHELL := /bin/bash
CONFIG := signoff/alodac.toml
VENV := build/venv
PYTHON := $(VENV)/bin/python
CORNER ?= tt
BENCH ?= function
export PDK_ROOT ?= /opt/pdk

DECODER := build/decoder/alodac_decoder.sp

# The sign-off runs the measurement scripts with the first python3 on PATH.
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

ARRAY_GDS := build/layout/alodac_array.gds

.PHONY: all decoder decks generated test check sim blocks va rules clean

# MAIN JOB
all: $(VENV) decoder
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

# GENERATED SOURCES
# The array and the function deck are committed. generated writes fresh copies under build/
# for the sign-off to compare, and decks copies them over the committed ones.
generated: | $(VENV)
	mkdir -p build/generated
	$(PYTHON) scripts/gen_array.py build/generated/alodac_array.sp
	$(PYTHON) scripts/gen_function_deck.py build/generated/function.sp

decks: generated
	cp build/generated/alodac_array.sp circuits/alodac_array.sp
	cp build/generated/function.sp benches/function.sp

# TESTS AND SIGN-OFF
test: | $(VENV)
	$(PYTHON) -m pytest -q tests

check: test decoder generated
	signoff run $(CONFIG)

# LAYOUT RULES
# The venv has no klayout, so the script runs under the Python named by PYTHON_EXE.
rules: layout
	$(or $(PYTHON_EXE),$(error PYTHON_EXE must name a Python with klayout.db)) scripts/layout_rules.py $(ARRAY_GDS) alodac_array

# ONE BENCH AT ONE CORNER
sim: $(VENV) decoder
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# BLOCK BENCHES AND SWEEPS
blocks:
	for bench in ref_block bias_block array_block range_block driver_block; do \
	  for corner in tt slow_cold fast_hot; do signoff sim $(CONFIG) $$bench --corner $$corner || exit 1; done; \
	done

va:
	for corner in tt slow_cold fast_hot; do signoff sim $(CONFIG) kit_va --corner $$corner || exit 1; done

clean:
	rm -rf build
