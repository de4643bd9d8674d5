#!/usr/bin/env bash
# reference spur: oscillator gain and the untrimmed pump's ripple on vctrl, one corner and sample
source benches/loop/common.sh
source "$root/benches/loop/fits.sh"
# the samples' own runs are off CI's longest path, the loop runs' chain of decks, and yield to it
bench_nice=5

period_s=8e-9
probe_ps=12
settle_cycles=2
spur_cycles=13
window_cycles=8
trim_base=8
search_rounds=4

read -r _ mid_v _ < <("$fit" window --vdd "$SIGNOFF_VDD" --points 3) || fail "no control window"

# The band is the one that serves channel 30.0, the middle of the range, at this corner, with its
# lock point and pump code, as the loop model finds them on the corner's stored fit, from which
# the pump table was generated. A band search here would cost more than the rest of the bench.
# At slow this is band 31 at pump code 11, locking at 0.538 V.
corner_params="$root/tests/cases/model/$SIGNOFF_CORNER.params"
[ -f "$corner_params" ] || fail "no stored fit for the $SIGNOFF_CORNER corner"
"$model" lock --params "$corner_params" --ratio 30 > lock_point.txt || fail "no band reaches channel 30.0"
band=$(log_value band lock_point.txt)
icp=$(log_value icp_code lock_point.txt)
lock_vctrl=$(log_value lock_vctrl_v lock_point.txt)

# oscillator, coil and /2 with the /2 loads, 50 mV either side of the lock point, read from 1.2 ns
# as the band fits are
lock_mv=$(printf '%.0f' "${lock_vctrl}e3")
gain_low_v=$(printf '%.3f' "$((lock_mv - 50))e-3")
gain_high_v=$(printf '%.3f' "$((lock_mv + 50))e-3")
: > bands.txt
band_deck gain.sp "$band:$gain_low_v" "$band:$gain_high_v"

# PFD, pump, amplifier and bias into the filter with vctrl held at mid-window, fb from its own
# source at the given offsets (ps), one reference cycle each
offset_deck() {
  local name=$1 start=-50 offset
  shift
  for offset in "$@"; do (( offset - 50 < start )) && start=$((offset - 50)); done
  {
    echo "pump charge against fb offset, untrimmed"
    pump_side_deck
    phase_probes "$start" "$@"
    cat <<DECK
.tran 5p $((1000 + $# * 8000))p 0 100p
.control
$(write_waves)
run
let current = i(vhold)
wrdata $name.dat v(refsrc) v(fbsrc) current
.endc
.end
DECK
  } > "$name.sp"
}

# the same with vctrl free from mid-window, every cycle at one offset
ripple_deck() {
  local offset=$1 offsets=() k
  for ((k = 0; k < spur_cycles; k++)); do offsets+=("$offset"); done
  {
    echo "vctrl ripple at the zero-charge offset, untrimmed"
    pump_side_deck free
    phase_probes "$((offset < 0 ? offset - 50 : -50))" "${offsets[@]}"
    cat <<DECK
.ic v(vctrl)=$mid_v v(cpout)=$mid_v v(idle)=$mid_v v(xfilter.zero)=$mid_v
.tran 5p $((1000 + spur_cycles * 8000))p 0 100p
.control
$(write_waves)
run
wrdata ripple.dat v(vctrl)
.endc
.end
DECK
  } > ripple.sp
}

# zero-charge offset: late and early probes, then runs at the interpolated offset until one of
# them lands on the whole picosecond nearest the zero
pump_side() {
  local round next
  offset_deck search_0 0 0 0 "-$probe_ps" "-$probe_ps" "$probe_ps" "$probe_ps"
  simulate search_0.sp
  echo search_0.dat > search.txt
  for ((round = 1; ; round++)); do
    "$fit" spur-offset search.txt --vdd "$SIGNOFF_VDD" --period "$period_s" --skip "$settle_cycles" > offset.txt \
      || fail "no zero-charge offset, see $SIGNOFF_DIR/bench.log"
    [ "$(log_value offset_converged offset.txt)" = 1 ] && break
    (( round < search_rounds )) || fail "the zero-charge search did not settle in $search_rounds runs"
    next=$(log_value next_offset_ps offset.txt)
    offset_deck "search_$round" "$next" "$next" "$next" "$next"
    simulate "search_$round.sp"
    echo "search_$round.dat" >> search.txt
  done
  ripple_deck "$(log_value next_offset_ps offset.txt)"
  simulate ripple.sp
}

# at most two ngspice runs at once: the oscillator beside the pump side
simulate gain.sp &
oscillator=$!
( pump_side ) &
pump=$!
status=0
wait "$oscillator" || status=1
wait "$pump" || status=1
(( status == 0 )) || fail "a simulation failed, see $SIGNOFF_DIR/bench.log"

# the last whole cycles of the run, from a tenth of a period before a reference edge
"$fit" spur ripple.dat --column "v(vctrl)" --period "$period_s" \
  --from "$((1000 - 800 + (spur_cycles - window_cycles) * 8000))e-12" --cycles "$window_cycles" \
  --oscillator "$gain_low_v:band_${band}_$gain_low_v.dat" --oscillator "$gain_high_v:band_${band}_$gain_high_v.dat" \
  --tank-from 1.2e-9 > spur.txt \
  || fail "no ripple figure, see $SIGNOFF_DIR/bench.log"

figure band "$band"
figure icp_code "$icp"
figure zero_offset_ps "$(log_value zero_offset_ps offset.txt)"
figure zero_charge_fc "$(log_value zero_charge_fc offset.txt)"
figure charge_slope_fc_per_ps "$(log_value charge_slope_fc_per_ps offset.txt)"
for name in kvco_mhz_per_v ripple_mv spur_dbc ripple_settle_pct drift_uv_per_cycle; do
  figure "$name" "$(log_value "$name" spur.txt)"
done
