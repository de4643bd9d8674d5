#!/usr/bin/env bash
# settling run: behavioural oscillator and dividers fitted at the corner, every other block
# of the loop on transistors, started from preset codes and vctrl with a 200 ps phase error
source benches/loop/common.sh

run_ns=1600
phase_step_ps=200

# fits at the corner
band=$(choose_band "$(awk -v n="$ratio" -v f="$f_ref" 'BEGIN { print n * f }')")
fit_oscillator
fit_divider
lsb_ps=$(fit_dtc)
gain=$(awk -v lsb="$lsb_ps" -v t="$t_ref_ps" -v n="$ratio" 'BEGIN { printf "%d", 16 * t / n / lsb + 0.5 }')
(( gain > 0 && gain < 4096 )) || fail "DTC gain $gain out of range"

# /2 output frequency table, and the vctrl of the channel
read -r vctrl_0 freq_table < <(awk -v target="$(awk -v n="$ratio" -v f="$f_ref" 'BEGIN { print n * f }')" '
  { v[NR] = $1; f[NR] = $2 }
  END {
    for (i = 1; i < NR; i++)
      if ((f[i] - target) * (f[i + 1] - target) <= 0)
        vc = v[i] + (target - f[i]) * (v[i + 1] - v[i]) / (f[i + 1] - f[i])
    if (vc == "") exit 1
    table = "cntl_array=["; for (i = 1; i <= NR; i++) table = table " " v[i]
    table = table " ] freq_array=["; for (i = 1; i <= NR; i++) table = table " " f[i]
    printf "%.5f %s ]\n", vc, table
  }' fit_osc.txt) || fail "the channel is outside the fitted band, see fit_osc.txt"

# fb timing from the transistor MMD at the middle point
read -r delay_ps high_cycles < fit_fb.txt

# sink trim as the one-shot trim would leave it
trim=$(fit_trim "$vctrl_0")

build_logic logic_settle "$gain" -P"logic_settle.DELAY_PS=$delay_ps" -P"logic_settle.HIGH_CYCLES=$high_cycles" \
  "$root/circuits/behavioural/divider_behav.sv" "$root/benches/loop/logic_tran.sv"

# loop deck; $1 end of the pump's tri-state in ns or never, $2 reference start, $3 stop time
settle_deck() {
  cat <<DECK
settling run
$(deck_head)
.include $root/circuits/behavioural/osc_behav.sp
.model osc_fit d_osc $freq_table duty_cycle=0.5 init_phase=0 rise_delay=1e-13 fall_delay=1e-13
$(supplies)
$(reference "$2")

* logic, behavioural dividers and their retimed output
vrst rst_src 0 pwl(0 0 0.5n 0 0.55n {vdd} 1.5n {vdd} 1.55n 0)
.model logic_in adc_bridge(in_low={vdd/2} in_high={vdd/2})
arst [rst_src] [rst_d] logic_in
xosc vctrl clock osc_behav
alogic [clock rst_d] [fb_d c6_d c5_d c4_d c3_d c2_d c1_d c0_d] logic_model
.model logic_model d_cosim simulation="ivlng" sim_args=["logic_settle.vvp"]
.model fb_out dac_bridge(out_low=0 out_high={vdd} t_rise=50p t_fall=50p)
afb [fb_d] [fb_raw] fb_out
xfb_drive fb fb_raw vddb 0 sg13g2_buf_2
$(logic_drivers c6 c5 c4 c3 c2 c1 c0)

$(pump_side "$1")
.ic v(vctrl)=$vctrl_0 v(xfilter.zero)=$vctrl_0 v(cpout)=$vctrl_0 v(idle)=$vctrl_0
.tran 10p $3 0 50p
.control
set wr_singlescale
set wr_vecnames
run
rusage totiter traniter tranpoints trantime
wrdata waves.dat v(ref) v(fb_dtc) v(vctrl)
.endc
.end
DECK
}

# preset run with the pump in tri-state gives the feedback edge times
first_ref=10n
settle_deck never "$first_ref" 40n > preset.sp
simulate preset.sp
"$measure" phase waves.dat --ref "v(ref)" --fb "v(fb_dtc)" --level "$(awk "BEGIN{print $SIGNOFF_VDD/2}")" --skip 1 > preset_phase.txt \
  || fail "preset run gave no edges"
offset_ps=$(log_value phase_mean_ps preset_phase.txt)
shifted_ref=$(awk -v t="$first_ref" -v o="$offset_ps" -v s="$phase_step_ps" 'BEGIN { sub(/n$/, "", t); printf "%.4fn", t + (o - s) / 1000 }')

# closed loop from a 200 ps phase error
release_ns=$(awk -v t="$shifted_ref" 'BEGIN { sub(/n$/, "", t); print t + 4 }')
settle_deck "$release_ns" "$shifted_ref" "${run_ns}n" > settle.sp
simulate settle.sp
"$measure" phase waves.dat --ref "v(ref)" --fb "v(fb_dtc)" --level "$(awk "BEGIN{print $SIGNOFF_VDD/2}")" --last 20 \
  --trajectory settle_trajectory.csv > settle_phase.txt || fail "settling run gave no edges"

figure phase_error_ps "$(log_value phase_error_ps settle_phase.txt)"
figure settle_start_error_ps "$(awk -F, 'NR == 2 { print $3 }' settle_trajectory.csv)"
figure settle_vctrl_preset_v "$vctrl_0"
figure settle_dtc_gain "$gain"
figure settle_trim_code "$trim"
figure settle_band_code "$band"

# simulator throughput of the settling run
points=$(awk '$1 == "Transient" && $2 == "timepoints" { print $4 }' settle.log | tail -1)
seconds=$(awk '$1 == "Transient" && $2 == "analysis" { print $5 }' settle.log | tail -1)
figure loop_settle_points "$points"
figure loop_settle_cpu_min "$(awk -v s="$seconds" 'BEGIN { printf "%.2f", s / 60 }')"
