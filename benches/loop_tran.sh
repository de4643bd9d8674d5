#!/usr/bin/env bash
# whole transistor deck on the fractional channel: a short open-loop run that places the
# reference and measures the deck's frequency against the fit, then 12 reference cycles from
# lock after a 100 ps phase step
source benches/loop/common.sh
source "$root/benches/loop/fits.sh"
# the longest path of CI: the fits, then the preset, the recheck and the whole deck in a row
bench_nice=$path_nice

cycles=12
phase_step_ps=100
restart_ns=3
first_ref_ns=14
# after the kick the tank's frequency settles for some 15 ns (0.78 MHz lower at 18 ns than at
# 2 to 6 ns, fast corner, band 16), so the open-loop run lasts to 25 ns and its frequency is
# taken from 14 ns, where the closed-loop run begins to correct
settled_ns=14
preset_stop_ns=25
freq_stop_ns=24.5
# a deck 50 ppm off its channel drifts 0.4 ps a reference cycle, about 8 % of the correction
# that the step ratio reads, so the preset aims closer
preset_limit_ppm=10

# fits at the corner; the preset comes from the chain at the deck's own step and with the
# oscillator's real loads
lock_preset chain_freq_raw_hz
kvco=$(log_value kvco_hz_per_v preset.txt)
build_logic logic_tran "$gain"
figure trim_code "$trim"
figure band_code "$band"
figure dtc_gain "$gain"

# whole deck; $1 end of the pump's tri-state in ns or never, $2 vctrl, $3 reference start, $4 stop time
whole_deck() {
  cat <<DECK
whole transistor loop
$(deck_head mmd)
.include $root/circuits/datapathclock.sp
$(supplies)
$(reference "$3")
$(ip_instance xdpc datapathclock)
$(ip_loads)
$(control_sources "$restart_ns" "$1")

* start-up kick of the tank, the dividers from a defined state
ikick xdpc.outn xdpc.outp pulse(0 50u 0.1n 10p 10p 20p)
$(divider_start xdpc.)
$(mmd_start xdpc.)

* modulator, reset while the MMD restarts. The bridges take 10 ps in place of their 1 ns default,
* so the codes change as early after fb as the logic will set them
.model logic_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)
arst [rst_src fb] [rst_d fb_d] logic_in
alogic [fb_d rst_d] [p1_d p0_d c6_d c5_d c4_d c3_d c2_d c1_d c0_d] logic_model
.model logic_model d_cosim simulation="ivlng" sim_args=["logic_tran.vvp"]
$(logic_drivers p1 p0 c6 c5 c4 c3 c2 c1 c0)

.ic v(xdpc.vctrl)=$2 v(xdpc.cpout)=$2 v(xdpc.idle)=$2 $(zero_ic xdpc "$2")
.tran 2p $4 0 $deck_step
.control
set wr_singlescale
set wr_vecnames
save v(ref) v(fb) v(xdpc.fb_dtc) v(xdpc.vctrl) v(clk_out) v(xdpc.outp) v(xdpc.outn) i(vsup)
run
rusage totiter traniter tranpoints trantime
let tank = v(xdpc.outp) - v(xdpc.outn)
wrdata waves.dat v(ref) v(fb) v(xdpc.fb_dtc) v(xdpc.vctrl) v(clk_out) tank i(vsup)
.endc
.end
DECK
}

# open-loop run with the pump in tri-state past the first feedback edge, which comes about
# 12 ns after restart; the step is placed on the reference edge paired with it
whole_deck never "$vctrl_0" "${first_ref_ns}n" "${preset_stop_ns}n" > preset.sp
simulate preset.sp
measure_into preset_freq.txt freq waves.dat --clock tank --level 0 --from "${settled_ns}n" --to "${freq_stop_ns}n"
measure_into preset_phase.txt phase waves.dat --ref "v(ref)" --fb "v(xdpc.fb_dtc)" --supply "$SIGNOFF_VDD"

# the deck's frequency against the fit; vctrl is retuned only beyond the limit
measure_into retune.txt retune --measured-hz "$(log_value freq_hz preset_freq.txt)" --target-hz "$f_osc" \
  --kvco "$kvco" --vctrl "$vctrl_0" --limit-ppm "$preset_limit_ppm"
figure fit_deck_ppm "$(log_value freq_error_ppm retune.txt)"
vctrl_1=$(log_value vctrl_v retune.txt)
last_phase=preset_phase.txt
last_retune=retune.txt

# the chain's gain differs from the whole deck's by up to some 12 % (fast), so a retuned deck runs
# open-loop once more, and vctrl is set again on the secant through both runs
if [ "$(log_value retuned retune.txt)" = 1 ]; then
  whole_deck never "$vctrl_1" "${first_ref_ns}n" "${preset_stop_ns}n" > recheck.sp
  simulate recheck.sp
  measure_into recheck_freq.txt freq waves.dat --clock tank --level 0 --from "${settled_ns}n" --to "${freq_stop_ns}n"
  measure_into recheck_phase.txt phase waves.dat --ref "v(ref)" --fb "v(xdpc.fb_dtc)" --supply "$SIGNOFF_VDD"
  measure_into recheck_retune.txt retune --measured-hz "$(log_value freq_hz recheck_freq.txt)" --target-hz "$f_osc" \
    --before-hz "$(log_value freq_hz preset_freq.txt)" --before-vctrl "$vctrl_0" --vctrl "$vctrl_1" \
    --limit-ppm "$preset_limit_ppm"
  vctrl_1=$(log_value vctrl_v recheck_retune.txt)
  last_phase=recheck_phase.txt
  last_retune=recheck_retune.txt
fi
measure_into schedule.txt schedule --first-ref "${first_ref_ns}n" --step-edge "$(log_value phase_first_ref_s "$last_phase")" \
  --offset-ps "$(log_value phase_first_ps "$last_phase")" --step-ps "$phase_step_ps" --cycles "$cycles" \
  --drift-ppm "$(log_value drift_ppm "$last_retune")" --since "${restart_ns}n"

# closed loop from the phase step, the pump leaving tri-state half a period after the first edge
ref_start_ns=$(log_value ref_start_ns schedule.txt)
release_ns=$(log_value release_ns schedule.txt)
whole_deck "$release_ns" "$vctrl_1" "${ref_start_ns}n" "$(log_value stop_ns schedule.txt)n" > loop.sp
simulate loop.sp

# output cycles over ten reference cycles and in every fb interval against the commanded ratios
measure_into count.txt count waves.dat --clock "v(clk_out)" --ref "v(ref)" --fb "v(fb)" --supply "$SIGNOFF_VDD" \
  --log modulator.log --from "${release_ns}n"
for name in count_error count_ref_error count_fb_error count_drift_cycles; do
  figure "$name" "$(log_value "$name" count.txt)"
done

# the step against the fitted loop started from the same error, at the deck's own control
# voltage, because a deck that runs off the fit locks elsewhere on the band's curve. The pump's
# first action is on the first edge after its release, which is edge 0 of both trajectories.
# The predictor has no DTC, so the deck's edges are judged with the DTC's own miss on each code's
# residue taken out, measured on fb and fb_dtc of the same run.
measure_into loop_phase.txt phase waves.dat --ref "v(ref)" --fb "v(xdpc.fb_dtc)" --supply "$SIGNOFF_VDD" --from "${release_ns}n"
"$model" step --params "$params" --step-ps "$(log_value phase_first_ps loop_phase.txt)" --cycles "$((cycles - 1))" \
  --ratio "$ratio" --band "$band" --vctrl "$vctrl_1" --icp "$icp" --trim "$trim" > model_step.txt || fail "the loop model failed, see $SIGNOFF_DIR/model_step.txt"
measure_into step.txt step waves.dat --ref "v(ref)" --fb "v(xdpc.fb_dtc)" --supply "$SIGNOFF_VDD" \
  --from "${release_ns}n" --model model_step.txt --step-ps "$phase_step_ps" --trajectory loop_trajectory.csv \
  --dtc-in "v(fb)" --log modulator.log --mmd-hz "$f_out"
for name in correction_sign correction_ratio model_error_pct phase_step_ps phase_after_ps model_after_ps \
    dtc_residue_span_ps; do
  figure "$name" "$(log_value "$name" step.txt)"
done

# the logic is not in the deck, so the flow's estimate of its power at 125 MHz is added
measure_into power.txt power waves.dat --current "i(vsup)" --vdd "$SIGNOFF_VDD" \
  --from "$(log_value power_from_ns schedule.txt)n" --to "$(log_value power_to_ns schedule.txt)n" \
  --logic-mw "$(log_value logic_power_mw "$root/flow/logic_power.txt")"
for name in power_mw power_analog_mw power_logic_mw; do
  figure "$name" "$(log_value "$name" power.txt)"
done

throughput loop_tran loop.log
