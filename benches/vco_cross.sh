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

# the corner's header with the crossing's model sections, temperature and supply
part_header() {
  local part=$1 process passive vdd temp
  read -r process passive vdd temp _ <<< "${crossing[$part]}"
  sed -e "s|\(cornerMOSlv\.lib\) mos_[a-z]*\$|\1 mos_$process|" \
      -e "s|\(cornerMOShv\.lib\) mos_[a-z]*\$|\1 mos_$process|" \
      -e "s|\(cornerDIO\.lib\) dio_[a-z]*\$|\1 dio_$process|" \
      -e "s|\(cornerRES\.lib\) res_[a-z]*\$|\1 res_$passive|" \
      -e "s|\(cornerCAP\.lib\) cap_[a-z]*\$|\1 cap_$passive|" \
      -e "s|\(cornerHBT\.lib\) hbt_[a-z]*\$|\1 hbt_$passive|" \
      -e "s|^\.temp .*\$|.temp $temp|" \
      -e "s|^\.param vdd=.*\$|.param vdd=$vdd|" \
      "$SIGNOFF_HEADER" > "header_$part.spice"
  grep -q "cornerMOSlv\.lib mos_$process\$" "header_$part.spice" \
    && grep -q "cornerRES\.lib res_$passive\$" "header_$part.spice" \
    && grep -q "cornerCAP\.lib cap_$passive\$" "header_$part.spice" \
    && grep -q "^\.temp $temp\$" "header_$part.spice" \
    && grep -q "^\.param vdd=$vdd\$" "header_$part.spice" \
    || { echo "vco_cross: the corner header's model, temperature or supply lines were not found" >&2; exit 2; }
}

part_deck() {
  local part=$1 band
  read -r _ _ _ _ band <<< "${crossing[$part]}"
  part_header "$part"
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
