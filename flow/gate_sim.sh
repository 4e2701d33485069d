#!/bin/sh
# Routed controller in the directed test
# The netlist runs with zero delay: the cell models' specify blocks are left out, so the test
# checks function and reset only, not timing.
set -e
flow=$(cd "$(dirname "$0")" && pwd)
root=$(dirname "$flow")
netlist=${1:-$root/build/flow/results/ihp-sg13g2/cam_ctrl/base/6_final.v}
work=${2:-$root/build/flow/gate_sim}
cells=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
mkdir -p "$work"

# Compile the netlist with the kit's cell models
echo "gate_sim: compiling $netlist"
test -f "$netlist"
# Icarus notes every specify path it skips, so its messages go to a log that is shown on failure
if ! iverilog -g2012 -o "$work/cam_ctrl_gate.vvp" "$cells/sg13g2_udp.v" "$cells/sg13g2_stdcell.v" \
        "$netlist" "$root/tests/ctrl/cam_ctrl_tb.sv" 2> "$work/compile.log"; then
    grep -v "sorry: ifnone" "$work/compile.log" >&2
    exit 1
fi

# Run and keep the summary
echo "gate_sim: running the controller test"
vvp -n "$work/cam_ctrl_gate.vvp" | tee "$work/cam_ctrl_gate.log"
grep -q "^[0-9]* passed, 0 failed$" "$work/cam_ctrl_gate.log"
echo "gate_sim: passed"
