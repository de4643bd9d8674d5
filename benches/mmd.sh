#!/usr/bin/env bash
# the mmd bench's two parts (ratios and park at 4.03 GHz, start from park), each run as a deck
# of its own, side by side
source benches/parts.sh

# the corner's models and the configured cells in place of the deck's own, one part switched on
part_deck() {
  local part=$1 main=0 start=0 latches
  case "$part" in
    main) main=1 ;;
    start) start=1 ;;
  esac
  latches=$(mmd_start)
  sed -e "s|^\.nodeset v(xmmd\.x1\..*\$|${latches//$'\n'/\\n}|" \
      -e '/^\.include \.\.\/circuits\/\(div2\|mmd_cml\|mmd_tspc\|mmd_retime\)\.sp$/d' \
      -e "s|^\.include \.\./circuits/mmd\.sp\$|.include $SIGNOFF_HEADER\n.include $SIGNOFF_NETLIST\n.include $root/circuits/mmd.sp|" \
      -e "s|^set run_main = 1\$|set run_main = $main|" \
      -e "s|^set run_start = 1\$|set run_start = $start|" \
      "$root/benches/mmd.sp" > "mmd_$part.sp"
  grep -q "^set run_$part = 1\$" "mmd_$part.sp" && [ "$(grep -c '= 1$' <(grep '^set run_' "mmd_$part.sp"))" = 1 ] \
    && grep -q "^\.include $SIGNOFF_HEADER\$" "mmd_$part.sp" && ! grep -q '^\.include \.\./' "mmd_$part.sp" \
    && grep -q '^\.ic v(xmmd\.x5\.' "mmd_$part.sp" && ! grep -q '^\.nodeset' "mmd_$part.sp" \
    || { echo "mmd: the deck's part switches, include lines or latch start were not found" >&2; exit 2; }
}

run_parts mmd main start

# every figure of each part, in the deck's order
figures() {
  local part=$1 name
  shift
  for name in "$@"; do
    grep -E "^$name = " "mmd_$part.log" || { echo "mmd: the $part part printed no $name" >&2; exit 2; }
  done
}
figures main ratio_error fb_high_ns fb_low_ns t_clk_fb_ps i_mmd_ma park_edges i_park_ua
figures start start_ratio_error
