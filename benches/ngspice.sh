# ngspice start-up of the command benches: one thread, the kit's compact models
write_spiceinit() {
  cat > .spiceinit <<INIT
set num_threads=1
set ng_nomodcheck
set numdgt=10
osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi
osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103_nqs.osdi
osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/r3_cmc.osdi
osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/mosvar.osdi
INIT
}

# the parts of bench $1 side by side, each deck NAME_PART.sp written by the caller's part_deck.
# Any failure or ngspice error ends the bench. They run at the bench's own priority: with CI's
# two slots a core a bench at nice 10 beside the loop runs can take longer than its time-out.
# run_seconds.txt takes each part's wall, user and system seconds.
run_parts() {
  local name=$1 part pid status=0 pids=() TIMEFORMAT='%R %U %S'
  shift
  for part in "$@"; do
    part_deck "$part"
    { time ngspice -b "${name}_$part.sp" > "${name}_$part.log" 2>&1; } 2> "${name}_$part.seconds" &
    pids+=($!)
  done
  for pid in "${pids[@]}"; do wait "$pid" || status=1; done
  (( status == 0 )) || { echo "$name: ngspice failed, see $SIGNOFF_DIR" >&2; exit 2; }
  for part in "$@"; do echo "${name}_$part.sp $(< "${name}_$part.seconds")" >> run_seconds.txt; done
  if grep -E -i "^error|error:|unable to open|timestep too small" "${name}"_*.log > /dev/null; then
    echo "$name: ngspice reported an error, see $SIGNOFF_DIR" >&2
    exit 2
  fi
  for part in "$@"; do
    missing_nodes "${name}_$part.log" \
      || { echo "$name: an initial condition names a node that does not exist, see $SIGNOFF_DIR/${name}_$part.log" >&2; exit 2; }
  done
}

# ngspice only warns about an .ic or .nodeset on a node that does not exist and runs on without
# it, so a misnamed internal node would pass unseen. Fails if log $1 holds that warning.
missing_nodes() {
  ! grep -i "on non-existent node" "$1" >&2
}

# the MMD's CML latches from a defined state: with the clock balanced at the operating point
# each pair sits at its metastable middle. The loop decks' operating point then failed every
# stepping method at slow and ss_cold, and the mmd bench's at ss_cold. $1 is the path down to
# the MMD instance, which must be named xmmd.
mmd_start() {
  local cell=${1:-}xmmd.x1. retime=${1:-}xmmd.x5.
  echo ".ic v(${cell}om_p)=1.1 v(${cell}om_n)=0.8 v(${cell}o_p)=1.1 v(${cell}o_n)=0.8" \
    "v(${cell}pm_p)=1.1 v(${cell}pm_n)=0.8 v(${cell}prev_p)=1.1 v(${cell}prev_n)=0.8"
  echo ".ic v(${retime}master_p)=1.1 v(${retime}master_n)=0.8 v(${retime}slave_p)=1.1 v(${retime}slave_n)=0.8"
}

# the deck benches/vco_bands.sp as $1, on header $2 and the configured cells, for bands $3 to
# $4 - 1 into table $5
vco_bands_deck() {
  local deck=$1 header=$2 first=$3 last=$4 table=$5
  sed -e '/^\.lib /d' -e '/^\.include /d' \
      -e "s|^\.options method=trap\$|.include $header\n.include $SIGNOFF_NETLIST\n&|" \
      -e "s|^set first_band = 0\$|set first_band = $first|" \
      -e "s|^set last_band = 64\$|set last_band = $last|" \
      -e "s|^set table = vco_bands.txt\$|set table = $table|" \
      "$root/benches/vco_bands.sp" > "$deck"
  grep -q "^set first_band = $first\$" "$deck" \
    && grep -q "^set table = $table\$" "$deck" \
    && grep -q "^\.include $header\$" "$deck" \
    || { echo "the deck's band range, table or model lines were not found in $deck" >&2; exit 2; }
}

# the corner's header $SIGNOFF_HEADER with other model sections, temperature and supply, as
# file $1: transistors $2 (tt, ss, ff), passives $3 (typ, wcs, bcs), supply $4, temperature $5.
# Fails if any of the lines it changes is not found.
crossing_header() {
  local out=$1 process=$2 passive=$3 vdd=$4 temp=$5
  sed -e "s|\(cornerMOSlv\.lib\) mos_[a-z]*\$|\1 mos_$process|" \
      -e "s|\(cornerMOShv\.lib\) mos_[a-z]*\$|\1 mos_$process|" \
      -e "s|\(cornerDIO\.lib\) dio_[a-z]*\$|\1 dio_$process|" \
      -e "s|\(cornerRES\.lib\) res_[a-z]*\$|\1 res_$passive|" \
      -e "s|\(cornerCAP\.lib\) cap_[a-z]*\$|\1 cap_$passive|" \
      -e "s|\(cornerHBT\.lib\) hbt_[a-z]*\$|\1 hbt_$passive|" \
      -e "s|^\.temp .*\$|.temp $temp|" \
      -e "s|^\.param vdd=.*\$|.param vdd=$vdd|" \
      "$SIGNOFF_HEADER" > "$out"
  grep -q "cornerMOSlv\.lib mos_$process\$" "$out" \
    && grep -q "cornerRES\.lib res_$passive\$" "$out" \
    && grep -q "cornerCAP\.lib cap_$passive\$" "$out" \
    && grep -q "^\.temp $temp\$" "$out" \
    && grep -q "^\.param vdd=$vdd\$" "$out" \
    || { echo "the corner header's model, temperature or supply lines were not found for $out" >&2; exit 2; }
}

# the deck benches/gate.sp as $1, on header $2 and the configured cells, for end $3 of the output
# range alone (0 for 7.32 GHz, 1 for 7.68 GHz at the oscillator), with the band search's code $4
# from gate_codes
gate_deck() {
  local deck=$1 header=$2 end=$3 code=$4
  [[ $code =~ ^[0-9]+$ ]] && (( code <= 63 )) || { echo "no band search code for $deck: '$code'" >&2; exit 2; }
  sed -e '/^\.include \.\.\/circuits\/\(vco\|coil\|div2\|mmd_cml\|mmd_tspc\|mmd_retime\|gate\)\.sp$/d' \
      -e "s|^\.include \.\./circuits/mmd\.sp\$|.include $header\n.include $SIGNOFF_NETLIST\n.include $root/circuits/mmd.sp|" \
      -e "s|^let first_end = 0\$|let first_end = $end|" \
      -e "s|^let last_end = 2\$|let last_end = $((end + 1))|" \
      -e "s|^let searched\[$end\] = -1\$|let searched[$end] = $code|" \
      "$root/benches/gate.sp" > "$deck"
  grep -q "^let first_end = $end\$" "$deck" && grep -q "^let last_end = $((end + 1))\$" "$deck" \
    && grep -q "^let searched\[$end\] = $code\$" "$deck" \
    && grep -q "^\.include $header\$" "$deck" && ! grep -q '^\.include \.\./' "$deck" \
    || { echo "the gate deck's end switches, search code or include lines were not found in $deck" >&2; exit 2; }
}

# the band search of the gate deck on the oscillator, coil and /2 alone (benches/gate_search.sp)
# as deck $1, on header $2 and the configured cells; run_parts runs it
gate_search_deck() {
  local deck=$1 header=$2
  sed -e '/^\.include \.\.\/circuits\/\(vco\|coil\|div2\)\.sp$/d' \
      -e "s|^\.options method=trap\$|.include $header\n.include $SIGNOFF_NETLIST\n&|" \
      "$root/benches/gate_search.sp" > "$deck"
  grep -q "^\.include $header\$" "$deck" && ! grep -q '^\.include \.\./' "$deck" \
    || { echo "the search deck's include lines were not found in $deck" >&2; exit 2; }
}

# the band search at the corner as deck NAME_both.sp for name $1, run by run_parts; sets the array
# codes to the code for each end, 7.32 GHz first. The caller defines its own part_deck after it.
gate_corner_search() {
  search_name=$1
  part_deck() {
    gate_search_deck "${search_name}_$1.sp" "$SIGNOFF_HEADER"
  }
  run_parts "$search_name" both
  mapfile -t codes < <(gate_codes "${search_name}_both.log")
  (( ${#codes[@]} == 2 )) || { echo "$search_name: the band search gave no code for each end" >&2; exit 2; }
}

# the code that the band search of log $1 ended on for each end of the output range, 7.32 GHz
# first, one a line; each must be printed once
gate_codes() {
  local log=$1 end code
  for end in 0 1; do
    code=$(sed -n -E "s/^searched_$end = ([0-9]+)\$/\1/p" "$log")
    [[ $code =~ ^[0-9]+$ ]] && [ "$(grep -c -E "^searched_$end = " "$log")" = 1 ] \
      || { echo "$log printed no single code for end $end" >&2; exit 2; }
    echo "$code"
  done
}

# the figures of gate deck log $1 that name the gate rows, each of which it must print once
gate_figures() {
  local log=$1 name
  for name in i_gate_ma duty_pct first_pulse_difference_pct min_phase_pct partial_pulses; do
    [ "$(grep -c -E "^$name = " "$log")" = 1 ] || { echo "$log printed no single $name" >&2; exit 2; }
    grep -E "^$name = " "$log"
  done
}
