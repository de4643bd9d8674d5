#!/usr/bin/env bash
# block fits at the corner, then the loop model on them
source benches/loop/common.sh
source "$root/benches/loop/fits.sh"
source "$root/benches/loop/noise.sh"

# loop_tran sets CI's wall time, so the noise runs and the logic bench yield to its runs; the
# fits are shared with the loop benches and run at nice 0
bench_nice=10

corner_fits
cat bands_fit.txt chain.txt start.txt dtc.txt pump.txt filter.txt pump_step.txt sampler.txt delay.txt trim.txt >&3

# the jitter row is held at slow alone, so the noise runs are made there only
noise_option=()
if [ "$SIGNOFF_CORNER" = slow ]; then
  noise_estimate
  cat isf.txt noise_osc.txt noise_pump.txt noise_filter.txt noise_dtc.txt noise_supply.txt noise_pfd.txt noise_retimer.txt \
    noise_pushing.txt noise_divider.txt noise_divider_fb.txt noise_gate.txt noise_mmd_clock.txt noise_common_osc.txt >&3
  noise_option=(--noise noise.params --phase-noise phase_noise.txt)
fi

"$model" figures --params "$params" "${noise_option[@]}" > model.txt || { cat model.txt >&3; fail "the loop model failed, see bench.log"; }
cat model.txt >&3

# the noise runs were made at the band that dpc_model lock gave; the estimate holds only if the
# cold start through the logic locked the channel there too
if [ "$SIGNOFF_CORNER" = slow ] && [ "$(log_value jitter_band model.txt)" != "$noise_band" ]; then
  fail "the noise channel locked in band $(log_value jitter_band model.txt), the noise runs used band $noise_band"
fi

# logic function cases on this corner's fits
logic_bench="$root/build/bin/logic_bench"
[ -x "$logic_bench" ] || fail "missing $logic_bench, run make logic-bench"
nice -n "$bench_nice" "$logic_bench" --corner "$params" > logic.txt || { cat logic.txt; fail "a logic case could not run, see bench.log"; }
cat logic.txt
logic_failures=$(sed -n 's/^failures = \([0-9][0-9]*\)$/\1/p' logic.txt)
[ -n "$logic_failures" ] || fail "the logic bench printed no failure count"
figure logic_failures "$logic_failures"
