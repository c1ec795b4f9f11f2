#!/bin/sh
# Sequencer through the kit's OpenROAD flow, then timed at each Liberty corner
set -eu

root=$(cd "$(dirname "$0")/.." && pwd)
flow_home=${FLOW_HOME:-/opt/orfs/flow}
work=${1:-$root/build/flow}
mkdir -p "$work"
work=$(cd "$work" && pwd)
results=$work/results/ihp-sg13g2/lithe_seq/base
libs=$flow_home/platforms/ihp-sg13g2/lib

# Start clean, so a stale report never stands in for this run.
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results" \
  "$work/flow.log" "$work/timing_slow.rpt" "$work/timing_fast.rpt"

# Synthesis to the filled and extracted layout
if ! make -C "$flow_home" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
  FLOW_VARIANT=base finish > "$work/flow.log" 2>&1; then
  tail -n 40 "$work/flow.log" >&2
  echo "flow: the ORFS flow failed, see $work/flow.log" >&2
  exit 1
fi

# One Liberty corner a session
for corner in slow fast; do
  case $corner in
    slow) liberty=$libs/sg13g2_stdcell_slow_1p08V_125C.lib ;;
    fast) liberty=$libs/sg13g2_stdcell_fast_1p32V_m40C.lib ;;
  esac
  if ! LIBERTY=$liberty RESULTS=$results SDC=$root/flow/constraint.sdc \
    openroad -no_init -no_splash -exit -threads 1 "$root/flow/report.tcl" \
    > "$work/timing_$corner.rpt" 2>&1; then
    tail -n 20 "$work/timing_$corner.rpt" >&2
    echo "flow: timing at $corner failed, see $work/timing_$corner.rpt" >&2
    exit 1
  fi
done
