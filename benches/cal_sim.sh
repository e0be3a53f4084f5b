#!/usr/bin/env bash
set -u

root=$(cd "$(dirname "$0")/.." && pwd)
work=${SIGNOFF_DIR:-$root/build/cal_sim}
mkdir -p "$work"

# COMPILE
if ! iverilog -g2012 -o "$work/cal_sim.vvp" "$root/benches/cal_sim.sv" "$root/model/dsm_model.sv" \
    "$root/rtl/cal.sv"; then
  echo "error: cal_sim does not compile" >&2
  exit 1
fi

# MISMATCHED TRIM TABLE
# Bit weights in LSB (bit 0 first) as capacitor mismatch leaves them, at the slow corner's step.
# Every step stays positive, from 0.54 LSB at code 32 to 1.24 LSB at code 16.
awk -v lsb=0.54 -v weights="1.06 1.95 4.10 7.85 16.20 31.70" 'BEGIN {
  split(weights, weight, " ")
  for (code = 0; code < 64; code++) {
    sum = 0
    for (bit = 0; bit < 6; bit++)
      if (int(code / 2 ^ bit) % 2) sum += weight[bit + 1]
    printf "%d %.4f\n", code, lsb * (sum - weight[6])
  }
}' > "$work/trim_table.txt"

# SEARCHES
# Model noise at the hot corner, where the sampled noise is largest. ota1's thermal and flicker
# noise are taken at their 8 uV budget lines, and the sampled noise is the figure that
# int1_sampled_noise printed at ff_hot in the model bench (9.47 uV).
noise="+thermal_uv=8 +flicker_uv=8 +sampled_uv=9.47"
failures=0
unknown=0
for set in ideal mismatch; do
  case $set in
    ideal)    trim_args="+trim_lsb_mv=0.5 +seed=11" ;;
    mismatch) trim_args="+trim_table=$work/trim_table.txt +seed=23" ;;
  esac
  vvp -n "$work/cal_sim.vvp" +set=$set $noise $trim_args > "$work/$set.log" 2>&1
  status=$?
  grep -v '^end of ' "$work/$set.log"
  summary=$(grep "^end of $set: failures [0-9]*, unknown outputs [0-9]*$" "$work/$set.log")
  if [ $status -ne 0 ] || [ -z "$summary" ]; then
    echo "error: the $set searches did not reach their end (vvp status $status)" >&2
    exit 1
  fi
  failures=$((failures + $(echo "$summary" | sed 's/.*failures \([0-9]*\),.*/\1/')))
  unknown=$((unknown + $(echo "$summary" | sed 's/.*unknown outputs \([0-9]*\)$/\1/')))
done

echo "failures = $failures"
echo "unknown_outputs = $unknown"
