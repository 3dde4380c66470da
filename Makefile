# Alodac: make runs the whole circuit at tt; make check runs the tests and the sign-off.

SHELL := /bin/bash
CONFIG := signoff/alodac.toml
PYTHON ?= python3
CORNER ?= tt
BENCH ?= function
export PDK_ROOT ?= /opt/pdk

DECODER := build/decoder/alodac_decoder.sp

.PHONY: all decoder decks test check sim blocks crossings va plots clean

# MAIN JOB
all: decoder
	signoff sim $(CONFIG) function --corner tt

# LOGIC
decoder: $(DECODER)

$(DECODER): rtl/alodac_decoder.sv scripts/synth_decoder.sh scripts/decoder_spice.py
	scripts/synth_decoder.sh build/decoder
	$(PYTHON) scripts/decoder_spice.py build/decoder/alodac_decoder.json $(DECODER)

# GENERATED SOURCES
# The array and the function deck are committed; this target rewrites them from their generators.
decks:
	$(PYTHON) scripts/gen_array.py circuits/alodac_array.sp
	$(PYTHON) scripts/gen_function_deck.py benches/function.sp

# TESTS AND SIGN-OFF
test:
	$(PYTHON) -m pytest -q tests

check: test decoder
	signoff run $(CONFIG)

# ONE BENCH AT ONE CORNER
sim: decoder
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
