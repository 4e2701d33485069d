#!/usr/bin/env bash
# Measurement tests of the real-number model
set -u
cd "$(dirname "$0")/../.."
out=build/test_model
mkdir -p "$out"
sources="rtl/cam_ctrl.sv benches/cam_ctrl_cosim.sv model/cam_model.sv model/cam_model_tb.sv"
failed=0
missed=0

# Listed misses: expected values that the controller does not give, counted apart (none now)
misses=""

listed() {
  case "$misses" in *" $1 "*) return 0 ;; esac
  return 1
}

# compile NAME PARAMETERS...: the controller and the model with fixed figures
compile() {
  local name=$1
  shift
  echo "compiling $name $*"
  iverilog -g2012 "$@" -o "$out/$name.vvp" $sources || { failed=$((failed + 1)); return 1; }
}

# verdict NAME OK TEXT: count the result, a listed miss apart
verdict() {
  local name=$1 ok=$2 text=$3
  if [ "$ok" -eq 1 ]; then
    echo "pass $name: $text"
    if listed "$name"; then echo "note: $name is a listed miss and passes; take it off the list"; fi
  elif listed "$name"; then
    echo "miss $name (listed): $text"
    missed=$((missed + 1))
  else
    echo "FAIL $name: $text"
    failed=$((failed + 1))
  fi
}

# expect NAME VVP TRACE FIGURE VALUE [FIGURE VALUE ...]: a completed run, each figure within
# 0.01 of its value
expect() {
  local name=$1 vvp=$2 trace=$3 ok=1 text="" got
  shift 3
  if ! vvp -n "$out/$vvp.vvp" +random="$trace" +repeat="$trace" > "$out/$name.log" 2>&1 \
      || ! grep -q "^model run complete" "$out/$name.log"; then
    verdict "$name" 0 "the run did not complete, see $out/$name.log"
    return
  fi
  while [ $# -ge 2 ]; do
    got=$(sed -n "s/^$1 = //p" "$out/$name.log" | tail -n 1)
    if [ -z "$got" ] || ! python3 -c "import sys; sys.exit(abs(float('$got') - $2) > 0.01)"; then
      ok=0
      text="$text $1 = ${got:-none} (expected $2)"
    else
      text="$text $1 = $got"
    fi
    shift 2
  done
  verdict "$name" $ok "${text# }"
}

# refuse NAME VVP TRACE: the model must stop with an error
refuse() {
  local name=$1 vvp=$2 trace=$3
  if vvp -n "$out/$vvp.vvp" +random="$trace" +repeat="$trace" > "$out/$name.log" 2>&1; then
    verdict "$name" 0 "the model ran on $trace"
  else
    verdict "$name" 1 "refused ($(grep -m1 -o 'cam_model_tb: .*' "$out/$name.log"))"
  fi
}

# Array figures: m = 3, then a precharge past its transition (m = 4), a second segment past its
# answer edge and a first segment past its setup
compile m3 -Pcam_model_tb.T2ND=3.0 -Pcam_model_tb.TPREC=1.0
compile m4 -Pcam_model_tb.T2ND=3.0 -Pcam_model_tb.TPREC=2.6
compile late_second -Pcam_model_tb.T2ND=5.3 -Pcam_model_tb.TPREC=1.0
compile late_first -Pcam_model_tb.T2ND=3.0 -Pcam_model_tb.TPREC=1.0 -Pcam_model_tb.T_COMPARE=1.9

# every key in fast mode: one search a transition of 2.5 ns, four times the 1 + m = 4
# transitions of a search that waits for the word pipeline
expect cycle m3 tests/cases/model/cycle.txt throughput_random_msps 400.0 conventional_msps 100.0 speedup 4.0 \
  violations 0 answer_errors 0

# every key in slow mode: one search every 1 + m transitions
expect same m3 tests/cases/model/same.txt throughput_random_msps 100.0 violations 0 answer_errors 0

# the second key waits for the first to leave its word: 31 gaps, one of them four transitions
expect one_slow m3 tests/cases/model/one_slow.txt throughput_random_msps 364.706

# key 9 launches with keys 10 and 11 queued and key 12 accepted at that edge, so it goes slow:
# 31 gaps, two of them four transitions (key 1 and key 10), in 37 transitions
expect third_follower m3 tests/cases/model/third_follower.txt throughput_random_msps 335.135

# Eq. 1 for k = 4 and m = 3 at 2.5 ns
expect eq1 m3 tests/cases/model/cycle.txt eq1_msps 261.767

# The model runs the trace given as +random and then as +repeat, so the totals count it twice.

# m = 4 in the array while the controller keeps m = 3: the rate stays, each of the 31 reuses
# of word 15 (nibble 3) comes before its precharge ends and answers x
expect same_m4 m4 tests/cases/model/same.txt m 4 throughput_random_msps 100.0 conventional_msps 80.0 \
  violations_random 31 violations_precharge 62 violations 62 answer_errors 62

# every search of word 15 ends its second segment after the answer edge
expect same_late_second late_second tests/cases/model/same.txt violations_random 32 violations_second 64 \
  answer_errors 64

# every first segment ends after its setup
expect same_late_first late_first tests/cases/model/same.txt violations_random 32 violations_first 64 \
  answer_errors 64

# missing and garbled traces
refuse missing m3 "$out/no_such_trace.txt"
refuse garbled m3 tests/cases/model/garbled.txt

echo "model measurement tests: $failed failed, $missed listed misses"
if [ "$failed" -ne 0 ]; then
  exit 1
fi
