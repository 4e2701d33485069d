#!/bin/sh
# Controller directed test in Icarus
set -e
root=$(cd "$(dirname "$0")/../.." && pwd)
mkdir -p "$root/build"

# compile
echo "compiling cam_ctrl and its testbench"
iverilog -g2012 -o "$root/build/cam_ctrl_tb.vvp" \
    "$root/rtl/cam_ctrl.sv" "$root/tests/ctrl/cam_ctrl_tb.sv"

# run and keep the summary
echo "running"
vvp -n "$root/build/cam_ctrl_tb.vvp" | tee "$root/build/cam_ctrl_tb.log"
grep -q "^[0-9]* passed, 0 failed$" "$root/build/cam_ctrl_tb.log"
