#!/bin/sh
set -eu

# Runs from the project's root, so that the benches find the characterisation under tests/cases.
out=${SIGNOFF_DIR:-build/logic}
mkdir -p "$out"

# SELF-CHECKING BENCH
iverilog -g2012 -o "$out/bench.vvp" rtl/alodac_decoder.sv rtl/alodac_model.sv tb/alodac_logic_tb.sv
vvp -n "$out/bench.vvp" > "$out/bench.log"
cat "$out/bench.log"

# RESET TEST
iverilog -g2012 -o "$out/reset.vvp" rtl/alodac_decoder.sv tb/alodac_reset_tb.sv
vvp -n "$out/reset.vvp" > "$out/reset.log"
cat "$out/reset.log"

# A bench that stopped before its figure fails the run, never reads as zero.
grep -q '^bench_failures = [0-9][0-9]*$' "$out/bench.log" || { echo "logic bench printed no figure" >&2; exit 1; }
grep -q '^reset_unknowns = [0-9][0-9]*$' "$out/reset.log" || { echo "reset test printed no figure" >&2; exit 1; }
