#!/usr/bin/env bash
set -euo pipefail

for tool in make iverilog vvp verilator g++; do
  command -v "$tool" > /dev/null || { echo "logic: missing tool $tool" >&2; exit 1; }
done

root=$(pwd)
work=${SIGNOFF_DIR:-$root/build/logic/run}
mkdir -p "$work"

make -s -C "$root" logic-icarus logic-bench > "$work/build.log" 2>&1 ||
  { tail -20 "$work/build.log" >&2; echo "logic: build failed" >&2; exit 1; }

# reset test in Icarus
vvp -n "$root/build/logic/test_reset.vvp" > "$work/reset.log"
unknowns=$(sed -n 's/^reset_unknowns = \([0-9][0-9]*\)$/\1/p' "$work/reset.log")
[ -n "$unknowns" ] || { echo "logic: the reset test printed no result" >&2; exit 1; }

# self-checking cases around the loop model
(cd "$root" && build/bin/logic_bench --params-dir "${LOGIC_PARAMS_DIR:-tests/cases/model}") > "$work/bench.log" ||
  { cat "$work/bench.log"; echo "logic: a bench case could not run" >&2; exit 1; }
failures=$(sed -n 's/^failures = \([0-9][0-9]*\)$/\1/p' "$work/bench.log")
[ -n "$failures" ] || { echo "logic: the bench printed no failure count" >&2; exit 1; }
grep "miss " "$work/bench.log" || true

echo "reset_unknowns = $unknowns"
echo "failures = $failures"
