#!/usr/bin/env bash
# Sequencer reset test
set -u

root=$(cd "$(dirname "$0")/.." && pwd)
out=${SIGNOFF_DIR:-$root/build/tb}
mkdir -p "$out"

# Compile
echo "compiling the reset test into $out"
if ! iverilog -g2012 -Wall -o "$out/reset.vvp" \
    "$root/rtl/cw_selftest.sv" "$root/tb/tb_reset.sv"; then
  echo "compilation failed"
  exit 1
fi

# Simulate
echo "running the reset test"
if ! vvp -n "$out/reset.vvp" > "$out/reset.log" 2>&1; then
  cat "$out/reset.log"
  echo "simulation failed"
  exit 1
fi
grep -v '^unknown_outputs = ' "$out/reset.log"

# Report the figure
line=$(grep -E '^unknown_outputs = [0-9]+$' "$out/reset.log" | tail -n 1)
if [ -z "$line" ]; then
  echo "no unknown_outputs line in the log"
  exit 1
fi
echo "$line"
