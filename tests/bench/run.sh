#!/usr/bin/env bash
# Scoreboard tests: known answers from the ideal macro
set -u
cd "$(dirname "$0")/../.."
out=build/test_bench
mkdir -p "$out"
passed=0
failed=0

# run NAME SCENARIO PARAMETERS... : compile and simulate one case, leaving its log
run() {
  local name=$1 scenario=$2
  shift 2
  mkdir -p "$out/$name"
  if ! python3 tools/scenario.py "$scenario" --out "$out/$name" >/dev/null 2>"$out/$name/scenario.err"; then
    echo "(scenario refused)" > "$out/$name/log"
    return
  fi
  iverilog -g2012 -I "$out/$name" "$@" -o "$out/$name/t.vvp" benches/cam_bench.sv tests/bench/ideal_macro.sv tests/bench/top.sv \
    && vvp -n "$out/$name/t.vvp" > "$out/$name/log" 2>&1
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

# absent NAME FIGURE
absent() {
  if [ "$(figure "$1" "$2")" = none ]; then
    echo "pass  $1: no $2 printed"
    passed=$((passed + 1))
  else
    echo "FAIL  $1: $2 printed for an unreadable input"
    failed=$((failed + 1))
  fi
}

# The ideal macro answers slow keys later than the controller, so its searches wait longer at the end.
sed 's/^end .*/end 24/' tests/cases/search.txt > "$out/search.txt"

echo "scoreboard: clean search sequence"
run clean "$out/search.txt"
expect clean correct 16 16
expect clean errors 0 0
expect clean slow_keys 4 4
expect clean fast_msps 399.9 400.1

echo "scoreboard: faster clock doubles nothing but the rate"
run fast_clock "$out/search.txt" -Ptop.HALF_PS=2000
expect fast_clock fast_msps 499.9 500.1
expect fast_clock correct 16 16

echo "scoreboard: one wrong vector"
run corrupt "$out/search.txt" -Ptop.CORRUPT=5
expect corrupt correct 15 15
expect corrupt errors 1 1

echo "scoreboard: one answer missing"
run drop "$out/search.txt" -Ptop.DROP=7
expect drop errors 1 16

echo "scoreboard: one strobe too many"
run extra "$out/search.txt" -Ptop.EXTRA=3
expect extra errors 1 16

echo "scoreboard: wake latency, worst of two wakes in either order"
run wake_ab tests/cases/scoreboard/wake_ab.txt
run wake_ba tests/cases/scoreboard/wake_ba.txt
expect wake_ab correct 2 2
expect wake_ab first_cycles 3.03 3.05
expect wake_ba first_cycles 3.03 3.05

echo "scoreboard: clock stopped low and high, restarted in phase"
run stop tests/cases/scoreboard/stop.txt
expect stop correct 7 7
expect stop errors 0 0
expect stop stop_cycles 6 6
expect stop fast_msps 399.9 400.1
expect stop clock_phase_errors 0 0
expect stop clock_low_max_ps 22500 22500
expect stop clock_high_max_ps 12500 12500

echo "scoreboard: clock stop with no time, refused by the compiler"
run stop_garbled tests/cases/scoreboard/stop_garbled.txt
absent stop_garbled correct
absent stop_garbled errors

echo "scoreboard: unreadable scenario"
run garbled tests/cases/scoreboard/garbled.txt
absent garbled correct
absent garbled errors

echo "scoreboard: command it cannot read"
mkdir -p "$out/unread"
cp tests/cases/scoreboard/unread.svh "$out/unread/scenario.svh"
iverilog -g2012 -I "$out/unread" -o "$out/unread/t.vvp" benches/cam_bench.sv tests/bench/ideal_macro.sv tests/bench/top.sv \
  && vvp -n "$out/unread/t.vvp" > "$out/unread/log" 2>&1
absent unread correct
absent unread errors

echo "scoreboard: clock stop it cannot read"
mkdir -p "$out/stop_unread"
cp tests/cases/scoreboard/stop_unread.svh "$out/stop_unread/scenario.svh"
iverilog -g2012 -I "$out/stop_unread" -o "$out/stop_unread/t.vvp" benches/cam_bench.sv tests/bench/ideal_macro.sv tests/bench/top.sv \
  && vvp -n "$out/stop_unread/t.vvp" > "$out/stop_unread/log" 2>&1
absent stop_unread correct
absent stop_unread errors

echo "$passed passed, $failed failed"
[ "$failed" -eq 0 ]
