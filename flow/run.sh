#!/usr/bin/env bash
set -euo pipefail

root=$(pwd)
work=$(realpath -m "${1:-build/flow}")
test -f "$root/rtl/cal.sv" || { echo "error: run from the project's root" >&2; exit 2; }
test -f "${FLOW_HOME:-}/Makefile" || { echo "error: no flow under FLOW_HOME" >&2; exit 2; }
test -n "${PDK_ROOT:-}" || { echo "error: PDK_ROOT is not set" >&2; exit 2; }

# Yosys's abc hangs under a long TMPDIR.
export TMPDIR=/tmp
export CAL_ROOT=$root
flow=(make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=2)

# FLOW
# Tools drop files in the current folder, so the flow runs inside its work folder.
rm -rf "$work"
mkdir -p "$work"
cd "$work"
timeout "${FLOW_TIMEOUT:-900}" "${flow[@]}" finish

# TIMING
# One corner's Liberty at a time, on the final netlist and SPEF.
for corner in slow fast; do
  variable=${corner^^}_LIB_FILES
  lib=$("${flow[@]}" -s "print-$variable" | sed -n "s/^$variable: *//p")
  test -f "$lib" || { echo "error: no Liberty for the $corner corner" >&2; exit 1; }
  CAL_RESULTS=$work/results/sky130hd/cal/base CAL_LIB=$lib CAL_SDC=$root/flow/constraint.sdc \
    timeout "${STA_TIMEOUT:-300}" sta -no_init -no_splash -exit "$root/flow/report.tcl" \
    > "$work/timing_$corner.log" 2>&1 || { tail -20 "$work/timing_$corner.log" >&2; exit 1; }
  echo "$corner: $lib"
  grep -E '^(setup|hold)_ns' "$work/timing_$corner.log"
done
