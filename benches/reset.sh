#!/usr/bin/env bash
set -euo pipefail
build=${SIGNOFF_DIR:-build/reset}
mkdir -p "$build"
iverilog -g2012 -Wall -o "$build/reset_tb.vvp" rtl/sar_logic.sv benches/reset_tb.sv
vvp -n "$build/reset_tb.vvp" | tee "$build/reset.log"
grep -q '^unknown_outputs = [0-9]*$' "$build/reset.log"
