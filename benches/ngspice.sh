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
