#!/usr/bin/env bash
# Lockstep comparison of the controller with the one it replaced, in Icarus
set -u -o pipefail
root=$(cd "$(dirname "$0")/../.." && pwd)
out=${SIGNOFF_DIR:-$root/build/lockstep}
edges=${LOCKSTEP_EDGES:-1200000}
sources="rtl/cam_ctrl.sv tests/lockstep/cam_ctrl_before.sv tests/lockstep/lockstep_tb.sv"
mkdir -p "$out" || exit 1
cd "$root" || exit 1

# Compile
echo "compiling $sources"
if ! iverilog -g2012 -Plockstep_tb.EDGES="$edges" -o "$out/lockstep.vvp" $sources; then
  echo "lockstep: compilation failed"
  exit 1
fi

# Simulate, bounded by the edge count in the bench and by time here
echo "running $edges edges"
start=$(date +%s)
timeout 3600 vvp -n "$out/lockstep.vvp" 2>&1 | tee "$out/lockstep.log"
status=$?
echo "simulation took $(( $(date +%s) - start )) s"
if [ "$status" -ne 0 ]; then
  echo "lockstep: simulation failed with status $status"
  exit 1
fi

# Check that every figure was printed
missing=0
for name in lean_differences unexplained rp1_episodes write_rule_episodes edges; do
  if ! grep -Eq "^$name = [0-9]+$" "$out/lockstep.log"; then
    echo "lockstep: figure $name missing"
    missing=1
  fi
done
exit $missing
