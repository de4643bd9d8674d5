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
# They run at nice 10, off CI's longest path. Any failure or ngspice error ends the bench.
# run_seconds.txt takes each part's wall, user and system seconds.
run_parts() {
  local name=$1 part pid status=0 pids=() TIMEFORMAT='%R %U %S'
  shift
  for part in "$@"; do
    part_deck "$part"
    { time nice -n 10 ngspice -b "${name}_$part.sp" > "${name}_$part.log" 2>&1; } 2> "${name}_$part.seconds" &
    pids+=($!)
  done
  for pid in "${pids[@]}"; do wait "$pid" || status=1; done
  (( status == 0 )) || { echo "$name: ngspice failed, see $SIGNOFF_DIR" >&2; exit 2; }
  for part in "$@"; do echo "${name}_$part.sp $(< "${name}_$part.seconds")" >> run_seconds.txt; done
  if grep -E -i "^error|error:|unable to open|timestep too small" "${name}"_*.log > /dev/null; then
    echo "$name: ngspice reported an error, see $SIGNOFF_DIR" >&2
    exit 2
  fi
}
