#!/usr/bin/env bash
# the gate wake bench: the deck benches/gate_wake.sp, a supply ramp under por at both ends of the
# output range and park and wake at the upper end, on the band that the search on the oscillator,
# coil and /2 alone finds for each end
source benches/parts.sh

gate_corner_search gate_wake_search

# the corner's models and the configured cells in place of the deck's own, with both ends' codes
part_deck() {
  local deck=gate_wake_$1.sp end
  sed -e '/^\.include \.\.\/circuits\/\(vco\|coil\|div2\|mmd_cml\|mmd_tspc\|mmd_retime\|gate\)\.sp$/d' \
      -e "s|^\.include \.\./circuits/mmd\.sp\$|.include $SIGNOFF_HEADER\n.include $SIGNOFF_NETLIST\n.include $root/circuits/mmd.sp|" \
      -e "s|^let searched\[0\] = -1\$|let searched[0] = ${codes[0]}|" \
      -e "s|^let searched\[1\] = -1\$|let searched[1] = ${codes[1]}|" \
      "$root/benches/gate_wake.sp" > "$deck"
  for end in 0 1; do
    grep -q "^let searched\[$end\] = ${codes[$end]}\$" "$deck" \
      || { echo "the gate wake deck's search code line for end $end was not found in $deck" >&2; exit 2; }
  done
  grep -q "^\.include $SIGNOFF_HEADER\$" "$deck" && ! grep -q '^\.include \.\./' "$deck" \
    || { echo "the gate wake deck's include lines were not found in $deck" >&2; exit 2; }
}

run_parts gate_wake both

# the deck's figures in its order: the shortest phase for each end, and the park current, park
# edges and partial pulses of the standby run at the upper end
log=gate_wake_both.log
for name in min_phase_pct i_gate_park_ua park_edges partial_pulses; do
  count=1
  [ "$name" = min_phase_pct ] && count=2
  [ "$(grep -c -E "^$name = " "$log")" = "$count" ] || { echo "$log printed no $count $name" >&2; exit 2; }
done
grep -E "^(min_phase_pct|i_gate_park_ua|park_edges|partial_pulses) = " "$log"
