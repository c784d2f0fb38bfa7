#!/usr/bin/env bash
# ------------------------------------------------------------------------------------------
# calbench.sh - calibration logic on the model, in Icarus
# ------------------------------------------------------------------------------------------
# Run from the project's root. Prints the bench's failing cases and 'failures = N'; exits
# non-zero on a compile or simulation error or a missing figure. Optional argument: the
# offset sweep step in uV (default 1000; 10 for the long sweep).
set -euo pipefail

sweep_uv=${1:-1000}
out=${SIGNOFF_DIR:-build/calbench}
mkdir -p "$out"

iverilog -g2012 -Wall -Wno-timescale -Pcalbench.SWEEP_UV="$sweep_uv" -s calbench \
    -o "$out/calbench.vvp" bench/calbench.sv rtl/calibration.sv model/mindal_model.sv
vvp -n "$out/calbench.vvp" > "$out/calbench.log" 2>&1 || {
    cat "$out/calbench.log"; echo "calbench: simulation stopped" >&2; exit 1; }
cat "$out/calbench.log"

n=$(grep -cE '^failures = [0-9]+$' "$out/calbench.log" || true)
[ "$n" = 1 ] || { echo "calbench: no single 'failures = N' line" >&2; exit 1; }
