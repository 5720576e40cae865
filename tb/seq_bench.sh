#!/bin/sh
# ----------------------------------------------------------------------------
# seq_bench.sh           sequencer testbench, compiled and run in Icarus
# ----------------------------------------------------------------------------

set -eu

out=${1:-${SIGNOFF_DIR:?no output folder given}}
mkdir -p "$out"

# The bench comes first, so that its timescale covers the RTL.
"${IVERILOG:-iverilog}" -g2012 -Wall -s ldo_selftest_tb -o "$out/ldo_selftest_tb.vvp" \
    tb/ldo_selftest_tb.sv rtl/ldo_selftest.sv

"${VVP:-vvp}" -n "$out/ldo_selftest_tb.vvp"
