#!/usr/bin/env bash
# settling run: behavioural oscillator and dividers fitted at the corner, every other block
# of the loop on transistors, started from preset codes and vctrl with a 200 ps phase error
source benches/loop/common.sh
source "$root/benches/loop/fits.sh"

# loop_tran sets CI's wall time, so this bench yields to its runs
bench_nice=5

phase_step_ps=200
restart_ns=2
first_ref_ns=10
longest_cycles=175

# oscillator and DTC fits at the corner; the behavioural oscillator follows the chain's frequency with the
# trapezoidal error removed, since its own phase is exact
lock_preset chain_freq_hz lock
measure_into osc_model.txt osc-model osc_fit $(chain_points chain_freq_hz) --divide 2
build_logic logic_settle "$gain"
mmd_states "$(log_value fb_high_periods chain_1.txt)" > mmd_divider.states
delay_ps=$(log_value fb_delay_ps chain_1.txt)

# loop deck; $1 end of the pump's tri-state in ns or never, $2 reference start, $3 stop time.
# The stand-ins are defined inside a wrapper of the top level, so that they shadow the
# transistor oscillator, divide-by-2, MMD and gate there while the fits use the cells.
settle_deck() {
  local ports
  ports=$(ip_ports)
  cat <<DECK
settling run
$(deck_head)
.subckt datapathclock_settling $ports
.include $root/circuits/behavioural/vco.sp
.include $root/circuits/behavioural/mmd.sp
.include $root/circuits/behavioural/gate.sp
.include $root/circuits/datapathclock.sp
xip $ports datapathclock
.ends datapathclock_settling
$(cat osc_model.txt)
.model mmd_divider d_state(clk_delay=${delay_ps}p reset_delay=10p state_file="mmd_divider.states" reset_state=31)

$(supplies)
$(reference "$2")
$(ip_instance xdpc datapathclock_settling)
xfb_load fb_b fb vddb 0 sg13g2_inv_1
xbbpd_load bbpd_qb bbpd_q vddb 0 sg13g2_inv_1
xtog_load tog_b tog vddb 0 sg13g2_inv_1
$(control_sources "$restart_ns" "$1")

* logic and the settling detector
.model logic_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)
ain [rst_src fb ref xdpc.xip.fb_dtc] [rst_d fb_d ref_d fb_dtc_d] logic_in
alogic [fb_d rst_d ref_d fb_dtc_d] [p1_d p0_d c6_d c5_d c4_d c3_d c2_d c1_d c0_d settled_d] logic_model
.model logic_model d_cosim simulation="ivlng" sim_args=["logic_settle.vvp"]
$(logic_drivers p1 p0 c6 c5 c4 c3 c2 c1 c0)
.model flag_out dac_bridge(out_low=0 out_high=1)
aflag [settled_d] [settled] flag_out

.ic v(xdpc.xip.vctrl)=$vctrl_0 v(xdpc.xip.cpout)=$vctrl_0 v(xdpc.xip.idle)=$vctrl_0 $(zero_ic xdpc.xip "$vctrl_0")
.tran 10p $3 0 50p
.control
set wr_singlescale
set wr_vecnames
save v(ref) v(xdpc.xip.fb_dtc) v(xdpc.xip.vctrl) v(settled)
stop when v(settled) > 0.5
run
rusage totiter traniter tranpoints trantime
wrdata waves.dat v(ref) v(xdpc.xip.fb_dtc) v(xdpc.xip.vctrl)
.endc
.end
DECK
}

# open-loop run with the pump in tri-state gives the feedback edge times
settle_deck never "${first_ref_ns}n" 28n > preset.sp
simulate preset.sp
measure_into preset_phase.txt phase waves.dat --ref "v(ref)" --fb "v(xdpc.xip.fb_dtc)" --supply "$SIGNOFF_VDD" --skip 1
measure_into schedule.txt schedule --first-ref "${first_ref_ns}n" --offset-ps "$(log_value phase_mean_ps preset_phase.txt)" \
  --step-ps "$phase_step_ps" --cycles "$longest_cycles"

# closed loop from a 200 ps phase error, ended by the detector once it has seen the loop settle,
# or after the longest run
settle_deck "$(log_value release_ns schedule.txt)" "$(log_value ref_start_ns schedule.txt)n" \
  "$(log_value stop_ns schedule.txt)n" > settle.sp
simulate settle.sp
measure_into settle_phase.txt phase waves.dat --ref "v(ref)" --fb "v(xdpc.xip.fb_dtc)" --supply "$SIGNOFF_VDD" \
  --last 20 --trajectory settle_trajectory.csv

figure phase_error_ps "$(log_value phase_error_ps settle_phase.txt)"
figure settle_start_error_ps "$(log_value phase_first_ps settle_phase.txt)"
figure settle_cycles "$(log_value phase_edges settle_phase.txt)"
figure settle_vctrl_preset_v "$vctrl_0"
figure settle_dtc_gain "$gain"
figure settle_trim_code "$trim"
figure settle_band_code "$band"
throughput loop_settle settle.log
