#!/usr/bin/env bash
# cw_selftest through the stock flow
set -u

root=$(cd "$(dirname "$0")/.." && pwd)
out=${SIGNOFF_DIR:-$root/build/flow}
out=$(mkdir -p "$out" && cd "$out" && pwd)
: "${FLOW_HOME:?FLOW_HOME is not set}"

export CW_ROOT=$root
export WORK_HOME=$out
export NUM_CORES=2
config=$root/flow/config.mk

# Place and route
echo "running the flow into $out"
if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$config" WORK_HOME="$out" > "$out/flow.log" 2>&1; then
  tail -n 30 "$out/flow.log"
  echo "flow failed"
  exit 1
fi
results=$out/results/ihp-sg13g2/cw_selftest/base
logs=$out/logs/ihp-sg13g2/cw_selftest/base
echo "flow finished"

# Count routing violations
violations=$(grep -h 'Number of violations' "$logs"/5_2_route.log 2>/dev/null | tail -n 1 \
  | sed -nE 's/.*Number of violations = ([0-9]+)\.?$/\1/p')
if [ -z "$violations" ]; then
  echo "no violation count in the routing log"
  exit 1
fi

# Time the routed block at each corner
echo "timing the routed block"
if ! openroad -no_init -exit "$root/flow/slack.tcl" > "$out/slack.log" 2>&1 <<< ""; then
  cat "$out/slack.log"
  echo "timing failed"
  exit 1
fi
status=0
for corner in slow fast; do
  line=$(grep -E "^slack_${corner}_ns = -?[0-9.]+$" "$out/slack.log" | tail -n 1)
  if [ -z "$line" ]; then
    echo "no $corner slack in the timing log"
    status=1
  else
    echo "$line"
  fi
done
echo "route_violations = $violations"
exit $status
