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
sta=$work/sta
mkdir -p "$sta"

# Run the stock flow
echo "flow: cam_ctrl into $work on $cores cores"
cd "$work"
make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$flow/config.mk" WORK_HOME="$work" NUM_CORES="$cores" finish

# Simulate the RTL at one key an edge for its activity
echo "flow: activity of the RTL at 400 Msearch/s"
iverilog -g2012 -o "$sta/activity.vvp" "$root/rtl/cam_ctrl.sv" "$flow/activity_tb.sv"
vvp -n "$sta/activity.vvp" +vcd="$sta/activity.vcd"
python3 "$flow/activity.py" "$sta/activity.vcd" --scope activity_tb/dut --period 5e-9 --out "$sta/activity.txt"

# Time each corner alone, and take power and antennas at typical
export CAM_RESULTS="$results" CAM_SDC="$flow/constraint.sdc"
CAM_CORNER=slow CAM_LIBERTY=$lib/sg13g2_stdcell_slow_1p08V_125C.lib \
    openroad -no_init -exit -threads "$cores" "$flow/sta.tcl" > "$sta/slow.log"
CAM_CORNER=fast CAM_LIBERTY=$lib/sg13g2_stdcell_fast_1p32V_m40C.lib \
    openroad -no_init -exit -threads "$cores" "$flow/sta.tcl" > "$sta/fast.log"
CAM_CORNER=typ CAM_LIBERTY=$lib/sg13g2_stdcell_typ_1p20V_25C.lib CAM_ACTIVITY=$sta/activity.txt CAM_ANTENNA=1 \
    openroad -no_init -exit -threads "$cores" "$flow/sta.tcl" > "$sta/typ.log"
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

drc=$(metric "$logs/5_2_route.json" detailedroute__route__drc_errors)
antennas=$(figure antenna_nets "$sta/typ.log")
area=$(metric "$logs/6_report.json" finish__design__instance__area__stdcell)
slow_setup=$(figure setup_slack_ns "$sta/slow.log")
slow_hold=$(figure hold_slack_ns "$sta/slow.log")
fast_setup=$(figure setup_slack_ns "$sta/fast.log")
fast_hold=$(figure hold_slack_ns "$sta/fast.log")
dynamic=$(figure dynamic_w "$sta/typ.log")
leakage=$(figure leakage_w "$sta/typ.log")

# Print the figures
# Switched capacitance is the dynamic power at typical (1.2 V) over VDD^2 and 200 MHz, from the
# full-rate random keys of activity_tb.sv. Leakage is at the typical library.
echo "violations = $((drc + antennas))"
awk -v s="$slow_setup" -v h="$slow_hold" 'BEGIN { printf "slack_slow_ns = %.4f\n", (s < h ? s : h) }'
awk -v s="$fast_setup" -v h="$fast_hold" 'BEGIN { printf "slack_fast_ns = %.4f\n", (s < h ? s : h) }'
echo "area_um2 = $area"
awk -v p="$leakage" 'BEGIN { printf "leakage_uw = %.4f\n", p * 1e6 }'
awk -v p="$dynamic" 'BEGIN { printf "switched_pf = %.3f\n", p / (1.2 * 1.2 * 200e6) * 1e12 }'
