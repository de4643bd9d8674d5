#!/usr/bin/env bash
# block fits at the corner, then the loop model on them
source benches/loop/common.sh
source "$root/benches/loop/fits.sh"

# loop_tran sets CI's wall time, so these fits yield to its runs
bench_nice=10

corner_fits
cat bands_fit.txt chain.txt start.txt dtc.txt pump.txt filter.txt pump_step.txt sampler.txt delay.txt trim.txt >&3

"$model" figures --params "$params" > model.txt || { cat model.txt >&3; fail "the loop model failed, see bench.log"; }
cat model.txt >&3
