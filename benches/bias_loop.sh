#!/usr/bin/env bash
# The loops are opened at the ports of bias_open, which no plain deck can instantiate, since a deck
# must instantiate its cells by name. This wraps benches/bias_loop.sp with the corner's header and netlist.
set -euo pipefail
deck="$SIGNOFF_DIR/bias_loop.sp"
log="$SIGNOFF_DIR/bias_loop.log"
{
  head -n 1 benches/bias_loop.sp
  echo ".include $SIGNOFF_HEADER"
  echo ".include $SIGNOFF_NETLIST"
  tail -n +2 benches/bias_loop.sp
} > "$deck"
cd "$SIGNOFF_DIR"
status=0
ngspice -b bias_loop.sp > "$log" 2>&1 || status=$?
cat "$log"
if [ "$status" -ne 0 ] || grep -qi "error" "$log"; then
  echo "ngspice failed in $log" >&2
  exit 1
fi
