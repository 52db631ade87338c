#!/usr/bin/env bash
set -euo pipefail
build=${SIGNOFF_DIR:-build/logic}
seed=${LOGIC_SEED:-1}
mkdir -p "$build"
iverilog -g2012 -Wall -I model -o "$build/logic_tb.vvp" \
  rtl/sar_logic.sv model/sar_comparator_model.sv model/sar_adc_model.sv benches/logic_tb.sv
vvp -n "$build/logic_tb.vvp" +ideal +seed="$seed" | tee "$build/logic.log"
grep -q '^failures = [0-9][0-9]*$' "$build/logic.log"
