#!/bin/sh
# Controller flow and its figures
set -e
flow=$(cd "$(dirname "$0")" && pwd)
root=$(dirname "$flow")
dest=${1:-${SIGNOFF_DIR:-$root/build/flow}}
mkdir -p "$dest"
work=$(cd "$dest" && pwd)
cores=${NUM_CORES:-2}
results=$work/results/ihp-sg13g2/cam_ctrl/base
logs=$work/logs/ihp-sg13g2/cam_ctrl/base
lib=$FLOW_HOME/platforms/ihp-sg13g2/lib
cells=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
sta=$work/sta
mkdir -p "$sta"

# Run the stock flow
echo "flow: cam_ctrl into $work on $cores cores"
cd "$work"
make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$flow/config.mk" WORK_HOME="$work" NUM_CORES="$cores" finish

# Simulate the routed netlist at one key an edge and with the clock running and no request
# Zero-delay gate simulation gives the toggles of every net, the gated clocks' included.
echo "flow: gate-level activity of the routed netlist"
if ! iverilog -g2012 -o "$sta/activity.vvp" "$cells/sg13g2_udp.v" "$cells/sg13g2_stdcell.v" \
        "$results/6_final.v" "$flow/activity_tb.sv" 2> "$sta/activity_compile.log"; then
    grep -v "sorry: ifnone" "$sta/activity_compile.log" >&2
    exit 1
fi
vvp -n "$sta/activity.vvp" +vcd="$sta/full.vcd" > "$sta/full_sim.log"
vvp -n "$sta/activity.vvp" +vcd="$sta/idle.vcd" +idle > "$sta/idle_sim.log"
cat "$sta/full_sim.log" "$sta/idle_sim.log"

# Time each library at each duty extreme alone
export CAM_RESULTS="$results" CAM_SDC="$flow/constraint.sdc"
for duty in 45 55; do
    CAM_CORNER=slow CAM_DUTY=$duty CAM_TIMING=1 CAM_LIBERTY=$lib/sg13g2_stdcell_slow_1p08V_125C.lib \
        openroad -no_init -exit -threads "$cores" "$flow/sta.tcl" > "$sta/slow_$duty.log"
    CAM_CORNER=fast CAM_DUTY=$duty CAM_TIMING=1 CAM_LIBERTY=$lib/sg13g2_stdcell_fast_1p32V_m40C.lib \
        openroad -no_init -exit -threads "$cores" "$flow/sta.tcl" > "$sta/fast_$duty.log"
done

# Take power, flip-flops and antennas at typical
typical=$lib/sg13g2_stdcell_typ_1p20V_25C.lib
CAM_CORNER=typ CAM_LIBERTY=$typical CAM_VCD=$sta/full.vcd CAM_SCOPE=activity_tb/dut CAM_COUNT=1 CAM_ANTENNA=1 \
    openroad -no_init -exit -threads "$cores" "$flow/sta.tcl" > "$sta/typ_full.log"
CAM_CORNER=typ CAM_LIBERTY=$typical CAM_VCD=$sta/idle.vcd CAM_SCOPE=activity_tb/dut \
    openroad -no_init -exit -threads "$cores" "$flow/sta.tcl" > "$sta/typ_idle.log"
echo "flow: timing and power reports in $sta"

# Read one figure, failing when it is missing
figure() {
    value=$(sed -n "s/^$1 = \([-+0-9.eE]*\)\$/\1/p" "$2" | tail -1)
    if [ -z "$value" ]; then
        echo "flow: no $1 in $2" >&2
        exit 1
    fi
    echo "$value"
}
metric() {
    python3 -c "import json, sys; print(json.load(open(sys.argv[1]))[sys.argv[2]])" "$1" "$2"
}
least() {
    awk 'BEGIN { m = ARGV[1]; for (i = 2; i < ARGC; i++) if (ARGV[i] + 0 < m + 0) m = ARGV[i]; printf "%.4f\n", m }' "$@"
}

drc=$(metric "$logs/5_2_route.json" detailedroute__route__drc_errors)
antennas=$(figure antenna_nets "$sta/typ_full.log")
area=$(metric "$logs/6_report.json" finish__design__instance__area__stdcell)
flip_flops=$(figure flip_flops "$sta/typ_full.log")
for library in slow fast; do
    for duty in 45 55; do
        setup=$(figure setup_slack_ns "$sta/${library}_$duty.log")
        hold=$(figure hold_slack_ns "$sta/${library}_$duty.log")
        eval "${library}_$duty=\$(least $setup $hold)"
    done
done
tree_slow=$(figure clock_tree_ns "$sta/slow_45.log")
tree_fast=$(figure clock_tree_ns "$sta/fast_45.log")
full=$(figure dynamic_w "$sta/typ_full.log")
idle=$(figure dynamic_w "$sta/typ_idle.log")
leakage=$(figure leakage_w "$sta/typ_full.log")

# Print the figures
# Power is at the typical library (1.2 V, 25 C) from the gate-level activity: full is a new key at
# every edge (400 Msearch/s), idle the clock running with no request. The switched capacitance is
# the full-rate dynamic power over VDD^2 and 200 MHz.
echo "violations = $((drc + antennas))"
echo "flip_flops = $flip_flops"
echo "area_um2 = $area"
echo "slack_slow_45_ns = $slow_45"
echo "slack_slow_55_ns = $slow_55"
echo "slack_fast_45_ns = $fast_45"
echo "slack_fast_55_ns = $fast_55"
echo "slack_slow_ns = $(least $slow_45 $slow_55)"
echo "slack_fast_ns = $(least $fast_45 $fast_55)"
echo "clock_tree_slow_ns = $tree_slow"
echo "clock_tree_fast_ns = $tree_fast"
awk -v p="$full" 'BEGIN { printf "power_full_mw = %.4f\n", p * 1e3 }'
awk -v p="$idle" 'BEGIN { printf "power_idle_mw = %.4f\n", p * 1e3 }'
awk -v p="$leakage" 'BEGIN { printf "leakage_uw = %.4f\n", p * 1e6 }'
awk -v p="$full" 'BEGIN { printf "switched_pf = %.3f\n", p / (1.2 * 1.2 * 200e6) * 1e12 }'
awk -v p="$idle" 'BEGIN { printf "switched_idle_pf = %.3f\n", p / (1.2 * 1.2 * 200e6) * 1e12 }'
