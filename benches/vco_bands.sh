#!/usr/bin/env bash
# every band at both ends of the control window: the deck benches/vco_bands.sp run on sixteen
# bands at a time, the four parts side by side, then the band table's figures
source benches/parts.sh
bands="$root/build/bin/dpc_bands"
[ -x "$bands" ] || { echo "missing $bands, run make bands" >&2; exit 2; }

# the corner's models and the configured cells in place of the deck's own
part_deck() {
  vco_bands_deck "vco_bands_$1.sp" "$SIGNOFF_HEADER" $((16 * $1)) $((16 * $1 + 16)) "vco_bands_$1.txt"
}

run_parts vco_bands 0 1 2 3

# one window line, then every band's points
for part in 0 1 2 3; do
  [ "$(grep -c '^window ' "vco_bands_$part.txt")" = 1 ] || { echo "vco_bands: part $part has no window line" >&2; exit 2; }
done
{
  grep '^window ' vco_bands_0.txt
  for part in 0 1 2 3; do grep -v '^window ' "vco_bands_$part.txt"; done
} > vco_bands.txt
"$bands" vco_bands.txt
