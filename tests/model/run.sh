#!/usr/bin/env bash
# Measurement tests of the real-number model
set -u
cd "$(dirname "$0")/../.."
out=build/test_model
mkdir -p "$out"
failed=0

# compile NAME PARAMETERS...: the model with fixed figures, m = 3 unless a test sets TPREC
compile() {
  local name=$1
  shift
  echo "compiling $name $*"
  iverilog -g2012 "$@" -o "$out/$name.vvp" model/cam_model.sv model/cam_model_tb.sv || { failed=$((failed + 1)); return 1; }
}

# expect NAME VVP TRACE FIGURE VALUE: the figure printed within 0.01 of the value
expect() {
  local name=$1 vvp=$2 trace=$3 figure=$4 value=$5 got
  vvp -n "$out/$vvp.vvp" +random="$trace" +repeat="$trace" > "$out/$name.log" 2>&1
  got=$(sed -n "s/^$figure = //p" "$out/$name.log" | tail -n 1)
  if [ -n "$got" ] && python3 -c "import sys; sys.exit(abs(float('$got') - $value) > 0.01)"; then
    echo "pass $name: $figure = $got"
  else
    echo "FAIL $name: $figure = ${got:-none}, expected $value"
    failed=$((failed + 1))
  fi
}

# refuse NAME VVP TRACE: the model must stop with an error
refuse() {
  local name=$1 vvp=$2 trace=$3
  if vvp -n "$out/$vvp.vvp" +random="$trace" +repeat="$trace" > "$out/$name.log" 2>&1; then
    echo "FAIL $name: the model ran on $trace"
    failed=$((failed + 1))
  else
    echo "pass $name: refused ($(grep -m1 -o 'cam_model_tb: .*' "$out/$name.log"))"
  fi
}

compile m3 -Pcam_model_tb.T2ND=3.0 -Pcam_model_tb.TPREC=1.0
compile m4 -Pcam_model_tb.T2ND=3.0 -Pcam_model_tb.TPREC=2.6

# every key in fast mode: one search a transition of 2.5 ns
expect cycle m3 tests/cases/model/cycle.txt throughput_random_msps 400.0

# every key in slow mode: one search every 1 + m transitions
expect same_m3 m3 tests/cases/model/same.txt throughput_random_msps 100.0
expect same_m4 m4 tests/cases/model/same.txt throughput_random_msps 80.0
expect m_derived m4 tests/cases/model/same.txt m 4

# one slow key among 32: 31 gaps, one of them four transitions long
expect one_slow m3 tests/cases/model/one_slow.txt throughput_random_msps 364.706

# Eq. 1 for k = 4 and m = 3 at 2.5 ns
expect eq1 m3 tests/cases/model/cycle.txt eq1_msps 261.767

# missing and garbled traces
refuse missing m3 "$out/no_such_trace.txt"
refuse garbled m3 tests/cases/model/garbled.txt

if [ "$failed" -ne 0 ]; then
  echo "model measurement tests: $failed failed"
  exit 1
fi
echo "model measurement tests: all passed"
