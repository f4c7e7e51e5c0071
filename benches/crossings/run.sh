#!/bin/sh
config=benches/crossings/crossings.toml
benches="pump clamp_step clamp_loop startup loop"
failed=""

run() {
  name=$1
  shift
  echo "== $name"
  # A missed row fails the target only after the last crossing has run.
  signoff sim -j 2 $config "$@" --out build/crossings/$name || failed="$failed $name"
}

# TEMPERATURE
run ss_hot $benches --samples 0 --corner ss_cold --at temp=70
run ff_cold $benches --samples 0 --corner ff_hot --at temp=0

# RAIL
# Only the regulator's loop bench takes its rail from the corner. The pump bench holds its rail
# at 1.40 V, the clamp benches feed it from a current, and the start-up bench ramps it to 1.5 V.
run ff_hot_low_rail loop --corner ff_hot --at vdd=1.35
run ss_cold_high_rail loop --corner ss_cold --at vdd=1.95

# PASSIVES AGAINST TRANSISTORS
run ss_cold_low_passives $benches --samples 0 --corner ss_cold_low_passives
run ff_hot_high_passives $benches --samples 0 --corner ff_hot_high_passives

# CLAMP MISMATCH
run clamp_mismatch clamp_step --corner ss_cold --samples 8

if [ -n "$failed" ]; then
  echo "crossings missed or failed:$failed"
  exit 1
fi
