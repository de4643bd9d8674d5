#!/usr/bin/env bash
# outer bands where transistors and passives cross: band 0 with fast transistors and slow
# passives at 1.26 V, band 63 with slow transistors and fast passives at both supply ends,
# each at both temperature ends, in the deck benches/vco_bands.sp
source benches/parts.sh
bands="$root/build/bin/dpc_bands"
[ -x "$bands" ] || { echo "missing $bands, run make bands" >&2; exit 2; }

# part: transistors, passives, supply, temperature, band
declare -A crossing=(
  [high_cold]="ff wcs 1.26 -40 0"
  [high_hot]="ff wcs 1.26 125 0"
  [low_1v14_cold]="ss bcs 1.14 -40 63"
  [low_1v14_hot]="ss bcs 1.14 125 63"
  [low_1v26_cold]="ss bcs 1.26 -40 63"
  [low_1v26_hot]="ss bcs 1.26 125 63"
)
parts=(high_cold high_hot low_1v14_cold low_1v14_hot low_1v26_cold low_1v26_hot)

# the crossing's header, then the band's deck
part_deck() {
  local part=$1 process passive vdd temp band
  read -r process passive vdd temp band <<< "${crossing[$part]}"
  crossing_header "header_$part.spice" "$process" "$passive" "$vdd" "$temp"
  vco_bands_deck "vco_cross_$part.sp" "$SIGNOFF_DIR/header_$part.spice" "$band" $((band + 1)) "vco_cross_$part.txt"
}

run_parts vco_cross "${parts[@]}"

# band 0 gives the top of the range, band 63 its bottom
for part in "${parts[@]}"; do
  read -r process passive vdd temp band <<< "${crossing[$part]}"
  "$bands" --ends "vco_cross_$part.txt" > "ends_$part.txt"
  echo "crossing $part: $process transistors, $passive passives, $vdd V, $temp C, band $band"
  if (( band == 0 )); then
    grep '^f_high_ghz = ' "ends_$part.txt"
  else
    grep '^f_low_ghz = ' "ends_$part.txt"
  fi
done
