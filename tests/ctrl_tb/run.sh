#!/usr/bin/env bash
# Controller testbench with the core model in Icarus
set -u -o pipefail
root=$(cd "$(dirname "$0")/../.." && pwd)
out=${SIGNOFF_DIR:-$root/build/ctrl_tb}
sources="rtl/cam_ctrl.sv benches/cam_ctrl_cosim.sv model/cam_model.sv tests/ctrl_tb/ctrl_tb.sv"
mkdir -p "$out" || exit 1
cd "$root" || exit 1

# Compile
for file in $sources; do
  if [ ! -f "$file" ]; then
    echo "ctrl_tb: $file is missing"
    exit 1
  fi
done
echo "compiling $sources"
if ! iverilog -g2012 -o "$out/ctrl_tb.vvp" $sources; then
  echo "ctrl_tb: compilation failed"
  exit 1
fi

# Simulate, bounded in time
echo "running ctrl_tb"
start=$(date +%s)
timeout 1200 vvp -n "$out/ctrl_tb.vvp" 2>&1 | tee "$out/ctrl_tb.log"
status=$?
echo "simulation took $(( $(date +%s) - start )) s"
if [ "$status" -ne 0 ]; then
  echo "ctrl_tb: simulation failed with status $status"
  exit 1
fi

# Check that every figure was printed
missing=0
for name in checked failures x_outputs drain_cycles ready_low_edges write_resets; do
  if ! grep -Eq "^$name = [0-9]+$" "$out/ctrl_tb.log"; then
    echo "ctrl_tb: figure $name missing"
    missing=1
  fi
done
for name in wake_cycles wake_ready_cycles; do
  if ! grep -Eq "^$name = [0-9]+\.[0-9]+$" "$out/ctrl_tb.log"; then
    echo "ctrl_tb: figure $name missing"
    missing=1
  fi
done
exit $missing
