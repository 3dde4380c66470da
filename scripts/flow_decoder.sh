#!/bin/sh
set -eu

root=$(pwd)
out=$(mkdir -p "${SIGNOFF_DIR:-build/flow}" && cd "${SIGNOFF_DIR:-build/flow}" && pwd)
work=$out/orfs

# The flow's WORK_HOME is emptied first, so that an old result is never read as this one.
rm -rf "$work"
flow=${FLOW_HOME:?FLOW_HOME is not set}
: "${PDK_ROOT:?PDK_ROOT is not set}"

# FLOW
make -C "$flow" NUM_CORES=1 DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" ALODAC_ROOT="$root" \
    finish > "$out/flow.log" 2>&1 || { tail -40 "$out/flow.log" >&2; echo "the flow stopped" >&2; exit 1; }

results=$work/results/ihp-sg13g2/alodac_decoder/base
logs=$work/logs/ihp-sg13g2/alodac_decoder/base
for file in 6_final.odb 6_final.sdc 6_final.spef; do
    [ -s "$results/$file" ] || { echo "the flow wrote no $file" >&2; exit 1; }
done

# SLACK
kit_lib=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
RESULTS=$results REPORTS=$out \
SLOW_LIB_FILES=$kit_lib/sg13g2_stdcell_slow_1p08V_125C.lib \
FAST_LIB_FILES=$kit_lib/sg13g2_stdcell_fast_1p32V_m40C.lib \
    openroad -no_init -no_splash -threads 1 -exit "$root/flow/report_slack.tcl" > "$out/slack.log" 2>&1 \
    || { cat "$out/slack.log" >&2; echo "the slack report failed" >&2; exit 1; }

# FIGURES
python3 -m alodac_meas.flow "$out" "$logs/5_2_route.log"
