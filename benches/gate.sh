#!/usr/bin/env bash
# the gate bench's two ends of the output range (7.32 and 7.68 GHz at the oscillator), each the
# deck benches/gate.sp run on one end, side by side; each figure is printed once for each end
source benches/parts.sh

# the corner's models and the configured cells in place of the deck's own, one end switched on
part_deck() {
  local end=$1
  sed -e '/^\.include \.\.\/circuits\/\(vco\|coil\|div2\|mmd_cml\|mmd_tspc\|mmd_retime\|gate\)\.sp$/d' \
      -e "s|^\.include \.\./circuits/mmd\.sp\$|.include $SIGNOFF_HEADER\n.include $SIGNOFF_NETLIST\n.include $root/circuits/mmd.sp|" \
      -e "s|^let first_end = 0\$|let first_end = $end|" \
      -e "s|^let last_end = 2\$|let last_end = $((end + 1))|" \
      "$root/benches/gate.sp" > "gate_$end.sp"
  grep -q "^let first_end = $end\$" "gate_$end.sp" && grep -q "^let last_end = $((end + 1))\$" "gate_$end.sp" \
    && grep -q "^\.include $SIGNOFF_HEADER\$" "gate_$end.sp" && ! grep -q '^\.include \.\./' "gate_$end.sp" \
    || { echo "gate: the deck's end switches or include lines were not found" >&2; exit 2; }
}

run_parts gate 0 1

# every figure of each end, in the deck's order
for end in 0 1; do
  for name in i_gate_ma duty_pct first_pulse_difference_pct min_phase_pct partial_pulses; do
    [ "$(grep -c -E "^$name = " "gate_$end.log")" = 1 ] || { echo "gate: end $end printed no single $name" >&2; exit 2; }
    grep -E "^$name = " "gate_$end.log"
  done
done
