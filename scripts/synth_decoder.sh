#!/bin/sh
set -eu

if [ $# -ne 1 ]; then
    echo "usage: $0 OUTDIR" >&2
    exit 2
fi
out=$1
liberty=${PDK_ROOT:?PDK_ROOT is not set}/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
[ -f "$liberty" ] || { echo "missing Liberty file $liberty" >&2; exit 1; }
mkdir -p "$out"

# abc writes its scratch files under TMPDIR
TMPDIR=/tmp yosys -q -l "$out/synth.log" -p "
    read_liberty -lib $liberty
    read_slang rtl/alodac_decoder.sv
    synth -flatten -top alodac_decoder
    dfflibmap -liberty $liberty
    abc -liberty $liberty
    hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
    opt_clean -purge
    check -assert
    tee -o $out/stat.txt stat -liberty $liberty
    write_verilog -noattr $out/alodac_decoder.v
    write_json $out/alodac_decoder.json
"
