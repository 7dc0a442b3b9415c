#!/bin/bash
# Calibration controller logic bench
set -u

folder=${SIGNOFF_DIR:-build/logic}
mkdir -p "$folder"
program=$folder/logic_bench.vvp

# Compile the controller, the model and the bench
echo "logic: compiling with $(iverilog -V 2>&1 | head -n 1)"
if ! iverilog -g2012 -o "$program" rtl/ostra_cal.sv model/ostra_adc_model.sv tb/logic_bench.sv; then
  echo "logic: compile failed"
  exit 1
fi

failures=0
unknown=0

# Run one part of the bench and add up its counts
# Each run prints its own counts, which are renamed here so that only the
# totals below carry the figures' names.
run_part() {
  local name=$1
  shift
  echo "logic: running $name ($*)"
  vvp -n "$program" "$@" 2>&1 | tee "$folder/$name.log" |
    sed -e 's/^failures = /  run failures: /' -e 's/^unknown_outputs_after_reset = /  run unknown outputs: /'
  local status=${PIPESTATUS[0]}
  if [ "$status" -ne 0 ]; then
    echo "logic: $name ended with status $status"
    exit 1
  fi

  local part_failures part_unknown
  part_failures=$(sed -n 's/^failures = \([0-9][0-9]*\)$/\1/p' "$folder/$name.log")
  part_unknown=$(sed -n 's/^unknown_outputs_after_reset = \([0-9][0-9]*\)$/\1/p' "$folder/$name.log")
  if [ -z "$part_failures" ] || [ -z "$part_unknown" ]; then
    echo "logic: $name printed no counts"
    exit 1
  fi
  failures=$((failures + part_failures))
  unknown=$((unknown + part_unknown))
}

run_part controller +parameters=model/parameters/tt.txt +part=controller
run_part convergence_ss +parameters=model/parameters/ss.txt +part=convergence
run_part convergence_ff +parameters=model/parameters/ff.txt +part=convergence

echo "unknown_outputs_after_reset = $unknown"
echo "failures = $failures"
