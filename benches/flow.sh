#!/usr/bin/env bash
set -euo pipefail

for tool in make yosys openroad; do
  command -v "$tool" > /dev/null || { echo "flow: missing tool $tool" >&2; exit 1; }
done
[ -n "${FLOW_HOME:-}" ] && [ -f "$FLOW_HOME/Makefile" ] || { echo "flow: FLOW_HOME holds no ORFS flow" >&2; exit 1; }

root=$(pwd)
work=${SIGNOFF_DIR:-$root/build/flow/run}
sdc=${FLOW_SDC:-$root/flow/constraint.sdc}
mkdir -p "$work"
work=$(cd "$work" && pwd)

# synthesis to the final layout
rm -rf "$work/orfs"
make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work/orfs" SDC_FILE="$sdc" \
  NUM_CORES=2 > "$work/orfs.log" 2>&1 ||
  { tail -30 "$work/orfs.log" >&2; echo "flow: the ORFS run failed, see $work/orfs.log" >&2; exit 1; }

results=$work/orfs/results/ihp-sg13g2/dpc_logic/base
reports=$work/orfs/reports/ihp-sg13g2/dpc_logic/base
for file in 6_final.odb 6_final.spef 6_final.gds; do
  [ -s "$results/$file" ] || { echo "flow: no $file" >&2; exit 1; }
done

# each corner in a session of its own, then the figures of the final layout
export FLOW_RESULTS=$results FLOW_REPORTS=$reports FLOW_SDC=$sdc FLOW_WORK=$work
export FLOW_POWER_FILE=$root/flow/logic_power.txt
for corner in slow fast typ; do
  FLOW_CORNER=$corner openroad -no_init -no_splash -exit "$root/flow/timing.tcl" > "$work/timing_$corner.log" 2>&1 ||
    { tail -20 "$work/timing_$corner.log" >&2; echo "flow: timing at $corner failed" >&2; exit 1; }
done
openroad -no_init -no_splash -exit "$root/flow/figures.tcl" > "$work/figures.log" 2>&1 ||
  { tail -20 "$work/figures.log" >&2; echo "flow: the figures could not be read" >&2; exit 1; }

grep "^[a-z0-9_]* = " "$work/figures.log"
