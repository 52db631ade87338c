#!/usr/bin/env bash
# usage: flow/run.sh [WORK_FOLDER], default build/flow
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
work=$(mkdir -p "${1:-$root/build/flow}" && cd "${1:-$root/build/flow}" && pwd)
flow_home=${FLOW_HOME:-/opt/orfs/flow}

# the stock flow is incremental, so every run starts from an empty folder
rm -rf "${work:?}"/{logs,objects,reports,results} "$work"/timing_*.log
orfs=(make -C "$work" -f "$flow_home/Makefile" DESIGN_CONFIG="$root/flow/config.mk"
      WORK_HOME="$work" NUM_CORES=1)
"${orfs[@]}" finish
"${orfs[@]}" drc

# sign-off timing, one Liberty corner a session
platform=$flow_home/platforms/ihp-sg13g2/lib
declare -A libs=(
  [slow]=$platform/sg13g2_stdcell_slow_1p08V_125C.lib
  [fast]=$platform/sg13g2_stdcell_fast_1p32V_m40C.lib
  [typical]=$platform/sg13g2_stdcell_typ_1p20V_25C.lib
)
for corner in slow fast typical; do
  TIMING_CORNER=$corner TIMING_LIBS=${libs[$corner]} PROJECT_ROOT=$root \
  RESULTS_DIR=$work/results/ihp-sg13g2/sar_logic/base \
    openroad -no_init -no_splash -threads 1 -exit "$root/flow/timing.tcl" > "$work/timing_$corner.log"
done
