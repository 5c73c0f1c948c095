#!/usr/bin/env bash
# Controller flow
set -euo pipefail

flow=$(cd "$(dirname "${BASH_SOURCE[0]}")" && pwd)
mkdir -p "${1:-$flow/../build/flow}"
work=$(cd "${1:-$flow/../build/flow}" && pwd)
platform=$FLOW_HOME/platforms/ihp-sg13g2
logs=$work/logs/ihp-sg13g2/dll_ctrl/base

# Yosys's abc hangs where TMPDIR is long
export TMPDIR=/tmp

# start from an empty work folder
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results"
: > "$work/flow.log"

# run the stock flow stage by stage
for stage in synth floorplan place cts route finish; do
  echo "flow: $stage" >&2
  if ! make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$flow/config.mk" WORK_HOME="$work" "$stage" \
      >> "$work/flow.log" 2>&1; then
    tail -n 20 "$work/flow.log" >&2
    echo "flow: $stage failed, log in $work/flow.log" >&2
    exit 1
  fi
done

# Time each corner in a session of its own, with RC 11 % above nominal at slow and below it at fast.
for corner in slow fast; do
  echo "flow: timing at $corner alone" >&2
  case $corner in
    slow) library=$platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib rc=1.11 ;;
    fast) library=$platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib rc=0.89 ;;
  esac
  CORNER=$corner CORNER_LIBS=$library CORNER_RC=$rc RCX_RULES=$platform/rcx_patterns.rules \
    RESULTS_DIR=$work/results/ihp-sg13g2/dll_ctrl/base REPORTS_DIR=$work/reports/ihp-sg13g2/dll_ctrl/base \
    DLL_CTRL_SDC=$flow/dll_ctrl.sdc \
    openroad -no_init -exit -threads 1 "$flow/timing.tcl" > "$logs/6_timing_$corner.log" 2>&1 || {
      tail -n 20 "$logs/6_timing_$corner.log" >&2
      echo "flow: timing at $corner failed" >&2
      exit 1
    }
done
echo "flow: done, reports in $work/reports" >&2
