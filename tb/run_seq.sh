#!/usr/bin/env bash
# Sequencer bench around the front-end model
set -u

root=$(cd "$(dirname "$0")/.." && pwd)
out=${SIGNOFF_DIR:-$root/build/tb}
mkdir -p "$out"

# Compile
echo "compiling the sequencer bench into $out"
if ! iverilog -g2012 -Wall -I "$root/tb" -o "$out/seq.vvp" \
    "$root/rtl/cw_selftest.sv" "$root/tb/cw_frontend_model.sv" "$root/tb/tb_selftest.sv"; then
  echo "compilation failed"
  exit 1
fi

# Simulate
echo "running the sequencer bench"
if ! vvp -n "$out/seq.vvp" > "$out/seq.log" 2>&1; then
  cat "$out/seq.log"
  echo "simulation failed"
  exit 1
fi
grep -v '^counted = \|^failures = ' "$out/seq.log"

# Report the figures
status=0
for figure in counted failures; do
  line=$(grep -E "^$figure = [0-9]+$" "$out/seq.log" | tail -n 1)
  if [ -z "$line" ]; then
    echo "no $figure line in the log"
    status=1
  else
    echo "$line"
  fi
done
exit $status
