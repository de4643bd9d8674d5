#!/usr/bin/env bash
# the gate bench at crossings of the specification's ranges that no locked corner takes: slow
# transistors at 1.14 V and -40 C with slow and with fast passives, slow transistors at 1.14 V and
# 27 C with slow passives, and slow transistors at 1.14 V with typical passives at -40, 27 and
# 125 C; each crossing runs the deck benches/gate.sp once for each end of the output range, all
# side by side
source benches/parts.sh
# its twelve decks yield to the loop runs, which set CI's wall time
renice -n 10 $$ > /dev/null

# crossing: transistors, passives, supply, temperature
declare -A crossing=(
  [ss_cold_wcs]="ss wcs 1.14 -40"
  [ss_cold_bcs]="ss bcs 1.14 -40"
  [ss_room_wcs]="ss wcs 1.14 27"
  [ss_cold_typ]="ss typ 1.14 -40"
  [ss_room_typ]="ss typ 1.14 27"
  [ss_hot_typ]="ss typ 1.14 125"
)
crossings=(ss_cold_wcs ss_cold_bcs ss_room_wcs ss_cold_typ ss_room_typ ss_hot_typ)
parts=()
for name in "${crossings[@]}"; do parts+=("${name}_0" "${name}_1"); done

# the band search on the oscillator, coil and /2 alone, once for both ends of each crossing, the
# six crossings side by side, each on its crossing's header
part_deck() {
  local name=$1 process passive vdd temp
  read -r process passive vdd temp <<< "${crossing[$name]}"
  crossing_header "header_$name.spice" "$process" "$passive" "$vdd" "$temp"
  gate_search_deck "gate_cross_search_$name.sp" "$SIGNOFF_DIR/header_$name.spice"
}
run_parts gate_cross_search "${crossings[@]}"
declare -A codes=()
for name in "${crossings[@]}"; do
  mapfile -t found < <(gate_codes "gate_cross_search_$name.log")
  (( ${#found[@]} == 2 )) || { echo "gate_cross: the band search gave no code for each end at $name" >&2; exit 2; }
  codes[${name}_0]=${found[0]}
  codes[${name}_1]=${found[1]}
done

# part: the crossing's name, then the end of the output range (0 for 7.32 GHz, 1 for 7.68 GHz),
# on the crossing's header
part_deck() {
  local part=$1
  gate_deck "gate_cross_$part.sp" "$SIGNOFF_DIR/header_${part%_*}.spice" "${part##*_}" "${codes[$part]}"
}

run_parts gate_cross "${parts[@]}"

for part in "${parts[@]}"; do
  name=${part%_*}
  read -r process passive vdd temp <<< "${crossing[$name]}"
  echo "crossing $part: $process transistors, $passive passives, $vdd V, $temp C, end ${part##*_}"
  gate_figures "gate_cross_$part.log"
done
