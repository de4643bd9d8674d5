#!/usr/bin/env bash
# settling run: behavioural oscillator and dividers fitted at the corner, every other block
# of the loop on transistors, started from preset codes and vctrl with a 200 ps phase error
source benches/loop/common.sh
source "$root/benches/loop/fits.sh"

# the settling run is CI's longest run after loop_tran's, and at nice 10 it ended last, 11 minutes
# after the last of them, so it runs at nice 0 as they do; the fits and chain runs are shared with loop_tran
bench_nice=0

phase_step_ps=200
restart_ns=2
first_ref_ns=10
longest_cycles=200
settled_ps=10
settled_cycles=20
first_check=30
check_every=5

# oscillator and DTC fits at the corner; the behavioural oscillator follows the chain's frequency with the
# trapezoidal error removed, since its own phase is exact
lock_preset chain_freq_hz lock
measure_into osc_model.txt osc-model osc_fit $(chain_points chain_freq_hz) --divide 2
build_logic logic_tran "$gain"
mmd_states "$(log_value fb_high_periods chain_1.txt)" > mmd_divider.states
delay_ps=$(log_value fb_delay_ps chain_1.txt)

# loop deck; $1 end of the pump's tri-state in ns or never, $2 reference start in ns, $3 stop
# time, and with "checked" the run stops for a look at its waveform. The stand-ins are defined
# inside a wrapper of the top level, so that they shadow the transistor oscillator,
# divide-by-2, MMD and gate there while the fits use the cells.
settle_deck() {
  local ports release=$1 ref_start=$2 stop=$3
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
$(reference "${ref_start}n")
$(ip_instance xdpc datapathclock_settling)
xfb_load fb_b fb vddb 0 sg13g2_inv_1
xbbpd_load bbpd_qb bbpd_q vddb 0 sg13g2_inv_1
xtog_load tog_b tog vddb 0 sg13g2_inv_1
$(control_sources "$restart_ns" "$release")

* modulator
.model logic_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)
arst [rst_src fb] [rst_d fb_d] logic_in
alogic [fb_d rst_d] [p1_d p0_d c6_d c5_d c4_d c3_d c2_d c1_d c0_d] logic_model
.model logic_model d_cosim simulation="ivlng" sim_args=["logic_tran.vvp"]
$(logic_drivers p1 p0 c6 c5 c4 c3 c2 c1 c0)

.ic v(xdpc.xip.vctrl)=$vctrl_0 v(xdpc.xip.cpout)=$vctrl_0 v(xdpc.xip.idle)=$vctrl_0 $(zero_ic xdpc.xip "$vctrl_0")
.tran 10p $stop 0 50p
.control
set wr_singlescale
set wr_vecnames
save v(ref) v(xdpc.xip.fb_dtc) v(xdpc.xip.vctrl)
$(if [ "${4:-}" = checked ]; then settle_checks "$ref_start"; else echo run; fi)
rusage totiter traniter tranpoints trantime
wrdata waves.dat v(ref) v(xdpc.xip.fb_dtc) v(xdpc.xip.vctrl)
.endc
.end
DECK
}

# control lines that stop the run every few reference cycles from the check's first, 2 ns after
# the reference edge, write its waveform and run settle_check, which sets settled. The run ends
# early once settled is 1. The check starts at -1, so a check that did not run fails the bench.
settle_checks() {
  cat <<CONTROL
let cycle = $first_check
let next = $1e-9 + 8e-9*cycle + 2e-9
let settled = 0
stop when time > \$&next
run
while settled eq 0
  wrdata waves.dat v(ref) v(xdpc.xip.fb_dtc)
  let settled = -1
  shell bash settle_check.sh $measure $SIGNOFF_VDD $settled_cycles $settled_ps
  settle_check
  echo "settle_check = \$&settled"
  if settled eq 0
    delete all
    let cycle = cycle + $check_every
    if cycle lt $longest_cycles
      let next = $1e-9 + 8e-9*cycle + 2e-9
      stop when time > \$&next
    else
      let settled = 2
    end
    resume
  end
end
CONTROL
}

# the row's own rule on the waveform so far, written as an ngspice script
cat > settle_check.sh <<'CHECK'
measure=$1 supply=$2 cycles=$3 bound=$4
settled=-1
if figures=$("$measure" phase waves.dat --ref "v(ref)" --fb "v(xdpc.xip.fb_dtc)" --supply "$supply" \
    --last "$cycles" --within "$bound"); then
  settled=$(sed -n 's/^settled = //p' <<< "$figures")
fi
printf '*ng_script\nlet settled = %s\n' "${settled:--1}" > settle_check
CHECK

# open-loop run with the pump in tri-state gives the feedback edge times
settle_deck never "$first_ref_ns" 28n > preset.sp
simulate preset.sp
measure_into preset_phase.txt phase waves.dat --ref "v(ref)" --fb "v(xdpc.xip.fb_dtc)" --supply "$SIGNOFF_VDD" --skip 1
measure_into schedule.txt schedule --first-ref "${first_ref_ns}n" --offset-ps "$(log_value phase_mean_ps preset_phase.txt)" \
  --step-ps "$phase_step_ps" --cycles "$longest_cycles"

# closed loop from a 200 ps phase error, ended once the row's rule holds on the waveform or
# after the longest run
settle_deck "$(log_value release_ns schedule.txt)" "$(log_value ref_start_ns schedule.txt)" \
  "$(log_value stop_ns schedule.txt)n" checked > settle.sp
simulate settle.sp
if grep -q "^settle_check = -1" settle.log; then
  fail "the settling check failed, see $SIGNOFF_DIR/settle.log"
fi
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
