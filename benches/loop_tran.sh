#!/usr/bin/env bash
# whole transistor deck on the fractional channel: open-loop preset of vctrl, then 25 reference
# cycles from lock after a 100 ps phase step
source benches/loop/common.sh

cycles=${LOOP_TRAN_CYCLES:-12}
phase_step_ps=100
restart_ns=4
first_ref_ns=6

lsb_ps=$(fit_dtc)
gain=$(awk -v lsb="$lsb_ps" -v t="$t_ref_ps" -v n="$ratio" 'BEGIN { printf "%d", 16 * t / n / lsb + 0.5 }')
(( gain > 0 && gain < 4096 )) || fail "DTC gain $gain out of range"
build_logic logic_tran "$gain"

# starting vctrl and oscillator gain from the transistor oscillator at the corner
band=$(choose_band "$(awk -v n="$ratio" -v f="$f_ref" 'BEGIN { print n * f }')")
fit_oscillator
target_hz=$(awk -v n="$ratio" -v f="$f_ref" 'BEGIN { printf "%.6e", n * f }')
read -r vctrl_0 kvco_hz_per_v < <(awk -v target="$target_hz" '
  { v[NR] = $1; f[NR] = $2 }
  END {
    k = (f[NR] - f[1]) / (v[NR] - v[1])
    for (i = 1; i < NR; i++)
      if ((f[i] - target) * (f[i + 1] - target) <= 0)
        vc = v[i] + (target - f[i]) * (v[i + 1] - v[i]) / (f[i + 1] - f[i])
    if (vc == "") exit 1
    printf "%.5f %.6e\n", vc, k
  }' fit_osc.txt) || fail "the channel is outside the fitted band, see fit_osc.txt"

# sink trim as the one-shot trim would leave it
trim=$(fit_trim "$vctrl_0")
figure trim_code "$trim"
figure band_code "$band"

# whole deck; $1 end of the pump's tri-state in ns or never, $2 vctrl, $3 reference start, $4 stop time
whole_deck() {
  cat <<DECK
whole transistor loop
$(deck_head mmd)
$(supplies)
$(reference "$3")

* oscillator and dividers
xvco vdd 0 vctrl$(rail_bits $band 6) 0 outp outn vco
xcoil outp outn 0 coil
xdiv2 vdd 0 outp outn ip in qp qn div2
cw_qp qp 0 15f $ next-stage equivalent of the unused phase
cw_qn qn 0 15f $ next-stage equivalent of the unused phase
xmmd vdd 0 ip in p0 p1 vdd vdd restart fb mmd
vrestart restart_src 0 pwl(0 {vdd} ${restart_ns}n {vdd} $(awk -v r=$restart_ns 'BEGIN { print r + 0.05 }')n 0)
xrestart restart restart_src vddb 0 sg13g2_buf_1
ikick outn outp pulse(0 50u 0.1n 10p 10p 20p)
$(divider_start)

* output gate, open from the start, into its 200 fF load
xgate vdd 0 ip in vdd 0 0 clk_out gate
xload clk_out 0 cap_cmim w=11.5u l=11.5u

* reference watchdog divider
xrefdiv4 vdd 0 ref 0 tog refdiv4
xtog_load tog_b tog vddb 0 sg13g2_inv_1

* modulator, reset while the MMD restarts
vrst rst_src 0 pwl(0 0 0.5n 0 0.55n {vdd} ${restart_ns}n {vdd} $(awk -v r=$restart_ns 'BEGIN { print r + 0.05 }')n 0)
.model logic_in adc_bridge(in_low={vdd/2} in_high={vdd/2})
arst [rst_src fb] [rst_d fb_d] logic_in
alogic [fb_d rst_d] [p1_d p0_d c6_d c5_d c4_d c3_d c2_d c1_d c0_d] logic_model
.model logic_model d_cosim simulation="ivlng" sim_args=["logic_tran.vvp"]
$(logic_drivers p1 p0 c6 c5 c4 c3 c2 c1 c0)

$(pump_side "$1")
.ic v(vctrl)=$2 v(xfilter.zero)=$2 v(cpout)=$2 v(idle)=$2
.tran 2p $4 0 2.7p
.control
set wr_singlescale
set wr_vecnames
run
rusage totiter traniter tranpoints trantime
let clock = v(ip) - v(in)
wrdata waves.dat v(ref) v(fb) v(fb_dtc) v(vctrl) v(clk_out) clock i(vsup)
.endc
.end
DECK
}

half_vdd=$(awk "BEGIN { print $SIGNOFF_VDD / 2 }")

# open-loop preset: three reference cycles with the pump in tri-state; the first reference
# edge falls near the first feedback edge after restart, so the two pair from the start
preset_stop_ns=$(awk -v r=$first_ref_ns 'BEGIN { print r + 3 * 8 + 1 }')
whole_deck never "$vctrl_0" "${first_ref_ns}n" "${preset_stop_ns}n" > preset.sp
simulate preset.sp
"$measure" freq waves.dat --clock clock --level 0 --from "${restart_ns}n" --to "$((preset_stop_ns - 1))n" \
  > preset_freq.txt || fail "preset run: no output clock"
"$measure" phase waves.dat --ref "v(ref)" --fb "v(fb_dtc)" --level "$half_vdd" --trajectory preset_trajectory.csv \
  > preset_phase.txt || fail "preset run: no feedback edges"
preset_hz=$(log_value freq_hz preset_freq.txt)
(( $(wc -l < modulator.log) >= 3 )) || fail "preset run: the MMD gave fewer than three feedback edges"
read -r first_ref_s first_error_ps < <(awk -F, '$1 == "0" { print $2, $3 }' preset_trajectory.csv)
[ -n "$first_error_ps" ] || fail "preset run: the first feedback edge has no reference edge"

# cancel the deck's own frequency error, and place the reference against the first feedback
# edge as it moves with the corrected frequency
read -r vctrl_1 error_ppm shifted_ref < <(awk -v f="$preset_hz" -v t="$target_hz" -v k="$kvco_hz_per_v" \
  -v v="$vctrl_0" -v o="$first_error_ps" -v tr="$first_ref_s" -v s="$phase_step_ps" -v r="$first_ref_ns" \
  -v rs="$restart_ns" 'BEGIN {
    e = (f - t) / t
    shift = (tr * 1e9 + o / 1000 - rs) * 1000 * e
    printf "%.5f %.1f %.4fn\n", v - (f - t) / k, e * 1e6, r + (o + shift - s) / 1000
  }')
figure preset_freq_error_ppm "$error_ppm"

# closed loop from the phase step
settle_ns=$(awk -v r=$first_ref_ns -v c=$cycles 'BEGIN { print r + c * 8 + 1 }')
# the pump leaves tri-state between the first and second feedback edges, so the first pump
# action is on the second edge
release_ns=$(awk -v t="$shifted_ref" 'BEGIN { sub(/n$/, "", t); print t + 4 }')
whole_deck "$release_ns" "$vctrl_1" "$shifted_ref" "${settle_ns}n" > loop.sp
simulate loop.sp
cp modulator.log loop_modulator.log

# output cycles over the first ten reference cycles against the commanded ratios
sums=$(awk 'NR <= 10 { printf "%s%d", (NR > 1 ? "," : ""), $2 }' loop_modulator.log)
[ "$(tr ',' '\n' <<< "$sums" | wc -l)" -eq 10 ] || fail "the modulator logged fewer than ten ratios"
"$measure" count waves.dat --clock "v(clk_out)" --fb "v(fb)" --level "$half_vdd" --sums "$sums" --start 0 > count.txt \
  || fail "count failed"
figure count_error "$(log_value count_error count.txt)"

"$measure" sign waves.dat --ref "v(ref)" --fb "v(fb_dtc)" --vctrl "v(vctrl)" --level "$half_vdd" --kvco-sign -1 --skip 1 \
  > sign.txt || fail "sign failed"
figure correction_sign "$(log_value correction_sign sign.txt)"
figure vctrl_step_mv "$(log_value vctrl_step_mv sign.txt)"

"$measure" phase waves.dat --ref "v(ref)" --fb "v(fb_dtc)" --level "$half_vdd" --trajectory loop_trajectory.csv \
  > loop_phase.txt || fail "phase failed"

power_from=$(awk -v s=$settle_ns 'BEGIN { print s - 81 }')
"$measure" power waves.dat --current "i(vsup)" --vdd "$SIGNOFF_VDD" --from "${power_from}n" --to "$((settle_ns - 1))n" \
  > power.txt || fail "power failed"
figure power_mw "$(log_value power_mw power.txt)"

# simulator throughput of the whole deck
points=$(awk '$1 == "Transient" && $2 == "timepoints" { print $4 }' loop.log | tail -1)
seconds=$(awk '$1 == "Transient" && $2 == "analysis" { print $5 }' loop.log | tail -1)
figure loop_tran_points "$points"
figure loop_tran_cpu_min "$(awk -v s="$seconds" 'BEGIN { printf "%.2f", s / 60 }')"
figure loop_tran_steps_per_s "$(awk -v p="$points" -v s="$seconds" 'BEGIN { printf "%.1f", p / s }')"
