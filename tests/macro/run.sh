#!/usr/bin/env bash
# Logic-level macro test: every scenario with the controller and the core model
set -u
cd "$(dirname "$0")/../.."
out=build/test_macro
mkdir -p "$out"
passed=0
failed=0

# run NAME SCENARIO PARAMETERS... : compile and simulate one case, leaving its log
run() {
  local name=$1 scenario=$2 dir
  shift 2
  dir=$out/$(basename "$scenario" .txt)
  mkdir -p "$out/$name"
  echo "case $name: $scenario $*"
  if ! python3 tools/scenario.py "$scenario" --out "$dir" >/dev/null 2>"$out/$name/scenario.err"; then
    echo "(scenario refused)" > "$out/$name/log"
    return
  fi
  if ! iverilog -g2012 -I "$dir" "$@" -o "$out/$name/t.vvp" benches/cam_bench.sv benches/cam_ctrl_cosim.sv \
      rtl/cam_ctrl.sv tests/macro/core_model.sv tests/macro/top.sv 2>"$out/$name/compile.err"; then
    echo "(compile failed)" > "$out/$name/log"
    cat "$out/$name/compile.err"
    return
  fi
  vvp -n "$out/$name/t.vvp" > "$out/$name/log" 2>&1
  grep -E "^(cam_bench|core_model):" "$out/$name/log" | head -n 10 | sed 's/^/    /'
  grep -E " = " "$out/$name/log" | sed 's/^/    /'
}

# figure NAME FIGURE: the value printed, or "none"
figure() {
  local value
  value=$(sed -n "s/^$2 = //p" "$out/$1/log" | tail -n 1)
  echo "${value:-none}"
}

# expect NAME FIGURE LOW HIGH
expect() {
  local value
  value=$(figure "$1" "$2")
  if [ "$value" != none ] && awk -v v="$value" -v lo="$3" -v hi="$4" 'BEGIN { exit !(v >= lo && v <= hi) }'; then
    echo "pass  $1: $2 = $value"
    passed=$((passed + 1))
  else
    echo "FAIL  $1: $2 = $value, expected $3 to $4"
    failed=$((failed + 1))
  fi
}

# strobe NAME NUMBER: the time of that strobe, or "none"
strobe() {
  local value
  value=$(sed -n "s/^strobe $2 at \([0-9]*\) ps.*/\1/p" "$out/$1/log")
  echo "${value:-none}"
}

run search tests/cases/search.txt
expect search correct 16 16
expect search errors 0 0
expect search slow_keys 4 4
expect search fast_msps 399.9 400.1
expect search model_violations 0 0

run search_4ns tests/cases/search.txt -Ptop.HALF_PS=2000
expect search_4ns correct 16 16
expect search_4ns errors 0 0
expect search_4ns slow_keys 4 4
expect search_4ns fast_msps 499.9 500.1
expect search_4ns model_violations 0 0

run hazard tests/cases/hazard.txt
expect hazard correct 16 16
expect hazard errors 0 0
expect hazard model_violations 0 0

run wake tests/cases/wake.txt
expect wake correct 16 16
expect wake errors 0 0
expect wake first_cycles 0 4
expect wake model_violations 0 0
expect wake clkg_runts 0 0
grep -E "^wake [0-9]" "$out/wake/log" | sed 's/^/    /'

run withdraw tests/cases/withdraw.txt
expect withdraw correct 16 16
expect withdraw errors 0 0
expect withdraw model_violations 0 0
expect withdraw clkg_runts 0 0

# The drain of four slow keys and a write takes 8 cycles from sleep, within the bound of the
# controller test, and the clock must stop only once the macro is powered down.
run drain tests/cases/drain.txt
expect drain correct 10 10
expect drain errors 0 0
expect drain slow_keys 3 3
expect drain drain_cycles 8 8
expect drain stop_cycles 4 4
expect drain clock_stops 1 1
expect drain stops_awake 0 0
expect drain first_cycles 0 4
expect drain model_violations 0 0
expect drain clkg_runts 0 0
grep -E "^(sleep|power-down|clock stopped|wake [0-9])" "$out/drain/log" | sed 's/^/    /'

run power tests/cases/power.txt
expect power correct 48 48
expect power errors 0 0
expect power model_violations 0 0
echo "    measured keys: first strobe $(strobe power 9) ps, last strobe $(strobe power 48) ps"

echo "$passed passed, $failed failed"
[ "$failed" -eq 0 ]
