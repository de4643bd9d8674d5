# block fits at the corner; source after common.sh

fit="$root/build/bin/dpc_fit"
[ -x "$fit" ] || fail "missing $fit, run make model"

# longest step of the whole transistor deck; fits that preset it run at the same step
deck_step=2.7p

# decks $2... through function $1, at most four ngspice runs at a time; jobs are waited for by
# pid, since process substitutions count as jobs for a bare wait -n
four_at_a_time() {
  local runner=$1 deck pid finished status=0 running=() kept
  shift
  for deck in "$@"; do
    if (( ${#running[@]} == 4 )); then
      wait -n -p finished "${running[@]}" || status=1
      kept=()
      for pid in "${running[@]}"; do [ "$pid" = "$finished" ] || kept+=("$pid"); done
      running=("${kept[@]}")
    fi
    "$runner" "$deck" &
    running+=($!)
  done
  for pid in "${running[@]}"; do
    wait "$pid" || status=1
  done
  (( status == 0 )) || fail "a block simulation failed, see $SIGNOFF_DIR/bench.log"
}

simulate_all() { four_at_a_time simulate "$@"; }

# The fits and the chain runs at the lock band are the same decks in the model, loop_tran and
# loop_settle benches at a corner. Each such deck runs once: its waveforms and log are kept in
# build/shared-runs under a key of the deck's text and of every file that it includes, and a
# bench that finds them there copies them. A lock on the key makes a second bench wait for the
# first one's run. Shared decks run at loop_tran's priority, since it may be the bench that waits.
shared_runs="$root/build/shared-runs"

# key of deck $1: its text and the included files' contents, with the run folder's and the
# project's paths and the comment lines taken out
deck_key() {
  local deck=$1 file name
  {
    sed -e "s|$SIGNOFF_DIR|@run@|g" -e "s|$root|@root@|g" "$deck"
    while read -r file; do
      [ -f "$file" ] || { echo "missing $file" >&2; return 1; }
      name=${file//$SIGNOFF_DIR/@run@}
      echo "@file ${name//$root/@root@}"
      grep -v '^\*' "$file" || true
    done < <(sed -n -E 's/^\.(include|lib)[[:space:]]+([^[:space:]]+).*/\2/p' "$deck")
    grep -v '^\*' .spiceinit
  } | sha256sum | cut -c1-32
}

# run deck $1, or copy its waveforms and log from an earlier run of the same key
simulate_shared() {
  local deck=$1 log=${1%.sp}.log key store lock file kept outputs=() bench_nice=$path_nice
  if grep -q d_cosim "$deck"; then
    simulate "$deck"
    return
  fi
  key=$(deck_key "$deck") || fail "no key for $deck, see $SIGNOFF_DIR/bench.log"
  mapfile -t outputs < <(sed -n -E 's/^[[:space:]]*wrdata[[:space:]]+([^[:space:]]+).*/\1/p' "$deck")
  store="$shared_runs/$key"
  mkdir -p "$shared_runs"
  exec {lock}> "$store.lock"
  flock "$lock"
  kept=1
  for file in done log "${outputs[@]}"; do [ -f "$store/$file" ] || kept=0; done
  if (( kept )); then
    for file in "${outputs[@]}"; do cp "$store/$file" "$file"; done
    cp "$store/log" "$log"
    echo "$deck $key" >> shared_copies.txt
  else
    simulate "$deck"
    rm -rf "$store" "$store.part"
    mkdir "$store.part"
    for file in "${outputs[@]}"; do cp "$file" "$store.part/" || fail "$deck wrote no $file"; done
    cp "$log" "$store.part/log"
    echo "$SIGNOFF_DIR/$deck" > "$store.part/done"
    mv "$store.part" "$store"
  fi
  flock -u "$lock"
  exec {lock}>&-
}

simulate_all_shared() { four_at_a_time simulate_shared "$@"; }

# nodes of the /2, the output gate and the MMD clock path that the chain fit runs write, so that
# their edges give each stage's input levels and slew rate for the noise estimate; every bench
# writes them, so that the chain deck at a corner is one shared run
chain_probes=" v(ip) v(in) v(qp) v(qn) v(xdiv2.ckp) v(xdiv2.ckn) v(xgate.drive_p) v(xgate.drive_n) v(xgate.convert)"
chain_probes+=" v(xgate.restore) v(xgate.buffer1) v(xgate.buffer2) v(xgate.buffer3) v(xgate.pass) v(clk_out)"
chain_probes+=" v(xmmd.x1.buffer_p) v(xmmd.x1.buffer_n) v(xmmd.clock_p) v(xmmd.clock_n) v(xmmd.x5.master_p)"
chain_probes+=" v(xmmd.x5.master_n) v(xmmd.x5.slave_p) v(xmmd.x5.slave_n) v(xmmd.x5.retimed) v(xmmd.x5.retimed_b)"

# ngspice lands a step on every corner of a PWL, so these ticks give the edges steps of a few ps
# while a long step limit keeps the rest of the run cheap. A step limit alone either costs the
# whole run or moves the DTC delays by up to 10 ps. Arguments in ps: first edge, period, edges,
# then the ticks' start, end and spacing about each edge.
edge_ticks() {
  local first=$1 period=$2 count=$3 from=$4 to=$5 spacing=$6 k t
  printf "vtick tick 0 pwl(0 0"
  for ((k = 0; k < count; k++)); do
    for ((t = from; t <= to; t += spacing)); do printf " %dp 0" $((first + k * period + t)); done
  done
  echo ")"
  echo "rtick tick 0 1meg"
}

# write a run's waveforms with names, one column each
write_waves() {
  echo "set wr_singlescale"
  echo "set wr_vecnames"
}

# the pump's four switch inputs, each buffered from its source NET_src so the switches see real edges
pump_drivers() {
  local net
  for net in up upb dn dnb; do
    echo "x$net $net ${net}_src vdd 0 sg13g2_buf_4"
  done
}

bit_level() {
  if (( $1 )); then echo "$SIGNOFF_VDD"; else echo 0; fi
}

# coil and /2, the /2 outputs loaded by capacitors in place of the MMD and the gate
oscillator_loads() {
  cat <<NET
xcoil outp outn 0 coil
xdiv2 vdd 0 outp outn 0 ip in qp qn div2
cw_ip ip 0 25f $ MMD first cell and gate inputs
cw_in in 0 25f $ MMD first cell and gate inputs
cw_qp qp 0 15f $ next-stage equivalent of the unused phase
cw_qn qn 0 15f $ next-stage equivalent of the unused phase
NET
}

# band code as alter lines for the sources vband0..vband5
band_alters() {
  local band=$1 i
  for ((i = 0; i < 6; i++)); do
    if (( (band >> i) & 1 )); then echo "alter vband$i dc = $SIGNOFF_VDD"; else echo "alter vband$i dc = 0"; fi
  done
}

# oscillator, coil and /2 with the /2 loads as capacitors, one short transient a band and
# control voltage. $1 deck, then "band:vctrl" pairs. Appends "band vctrl file" to bands.txt.
# Each run starts from the operating point with park low and a strong kick, as the whole deck
# does. A tank forced by .ic charges the varactors' coupling capacitors away from their bias, and
# the gates then take about 5.6 ns to recover, which cut the fitted gain by up to 37 %. The
# fit reads from 1.2 ns, once the tank is within about 1 % of its full swing in band 63 at slow.
band_deck() {
  local deck=$1 pair band vc name
  shift
  {
    cat <<DECK
oscillator bands, $deck
$(deck_head)
vsup vdd 0 {vdd}
vctl vctrl 0 {vdd/2}
vband0 band0 0 0
vband1 band1 0 0
vband2 band2 0 0
vband3 band3 0 0
vband4 band4 0 0
vband5 band5 0 0
xvco vdd 0 vctrl band0 band1 band2 band3 band4 band5 0 outp outn vco
$(oscillator_loads)
ikick outn outp pulse(0 5m 20p 5p 5p 15p)
$(divider_start)
.control
$(write_waves)
DECK
    for pair in "$@"; do
      band=${pair%%:*}
      vc=${pair#*:}
      name=band_${band}_${vc}
      band_alters "$band"
      echo "alter vctl dc = $vc"
      echo "tran 2p 2.5n 0 2.5p"
      echo "let tank = v(outp) - v(outn)"
      echo "let clock = v(ip) - v(in)"
      echo "wrdata $name.dat tank clock"
      echo "destroy all"
      echo "$band $vc $name.dat" >> bands.txt
    done
    echo ".endc"
    echo ".end"
  } > "$deck"
}

# the oscillator with its real loads: /2, MMD dividing by 30, and the output gate into 200 fF, at
# the whole deck's step. It starts as the whole deck does, with park low from the operating point,
# because a release of park steps the tank common mode and the varactor gates take tens of
# nanoseconds to follow, about 1000 ppm of frequency at first. $1 name, $2 band, $3 vctrl.
chain_deck() {
  local name=$1 band=$2 vc=$3
  cat > "$name.sp" <<DECK
oscillator, /2, MMD and gate at band $band, vctrl $vc
$(deck_head mmd)
vsup vdd 0 {vdd}
vctl vctrl 0 $vc
xvco vdd 0 vctrl$(rail_bits "$band" 6) 0 outp outn vco
xcoil outp outn 0 coil
xdiv2 vdd 0 outp outn 0 ip in qp qn div2
cw_qp qp 0 15f $ next-stage equivalent of the unused phase
cw_qn qn 0 15f $ next-stage equivalent of the unused phase
xmmd vdd 0 ip in 0 vdd vdd vdd restart 0 fb mmd
vrestart restart_src 0 pwl(0 {vdd} 2.5n {vdd} 2.55n 0)
xrestart restart restart_src vdd 0 sg13g2_buf_1
xdtc_load fb_b fb vdd 0 sg13g2_inv_2 $ DTC ramp driver, 2 um and 4 um
cw_fb fb 0 10f $ estimated wire load
xgate vdd 0 ip in vdd 0 0 0 clk_out gate
xload clk_out 0 cap_cmim w=11.5u l=11.5u
ikick outn outp pulse(0 50u 0.1n 10p 10p 20p)
$(divider_start)
.tran 2p 27n 0 $deck_step
.control
$(write_waves)
run
let tank = v(outp) - v(outn)
let clock = v(ip) - v(in)
wrdata $name.dat tank clock v(fb)$chain_probes
.endc
.end
DECK
}

# oscillator start from park, /2 loads as capacitors, band $load_band at mid-window
start_deck() {
  cat > start.sp <<DECK
oscillator start from park
$(deck_head)
vsup vdd 0 {vdd}
vctl vctrl 0 $mid_v
vparksrc parksrc 0 pwl(0 {vdd} 0.2n {vdd} 0.25n 0)
xpark park parksrc vdd 0 sg13g2_buf_1
xvco vdd 0 vctrl$(rail_bits "$load_band" 6) park outp outn vco
$(oscillator_loads)
$(divider_start)
.tran 2p 6n 0 $deck_step
.control
$(write_waves)
run
let tank = v(outp) - v(outn)
wrdata start.dat tank
.endc
.end
DECK
}

# DTC from a logic buffer at the loop's timing, the codes $2... in turn into deck $1, each code set
# 1 ns after an input edge so that the DTC register takes it on the falling edge. A shorter
# period leaves the switched loads too little time to settle after the register loads.
dtc_deck() {
  local deck=$1 period=8000 change=1000 edge=40 bit k t code codes
  shift
  codes=("$@")
  {
    cat <<DECK
DTC, codes ${codes[0]} to ${codes[-1]} in one run
$(deck_head)
vsup vdd 0 {vdd}
vinsrc insrc 0 pulse(0 {vdd} 1n 60p 60p 3.94n ${period}p)
xin fb insrc vdd 0 sg13g2_buf_1
xdtc vdd 0 fb c0 c1 c2 c3 c4 c5 c6 fb_dtc dtc
cw_fb_dtc fb_dtc 0 10f $ estimated wire load
xpfd_load pfd_b fb_dtc vdd 0 sg13g2_inv_1 $ PFD input stage, 0.5 um and 1 um
xbbpd_load bbpd_b fb_dtc vdd 0 sg13g2_inv_1 $ sampler input stage, as the PFD's
DECK
    # entry k is set after input edge k, so edge k + 1 runs at entry k
    for ((bit = 0; bit < 7; bit++)); do
      printf "vc%d c%d_src 0 pwl(0 %s" "$bit" "$bit" "$(bit_level $(( (codes[0] >> bit) & 1 )))"
      for ((k = 1; k < ${#codes[@]}; k++)); do
        if (( ((codes[k] >> bit) & 1) != ((codes[k - 1] >> bit) & 1) )); then
          t=$((1000 + k * period + change))
          printf " %dp %s %dp %s" "$t" "$(bit_level $(( (codes[k - 1] >> bit) & 1 )))" "$((t + edge))" "$(bit_level $(( (codes[k] >> bit) & 1 )))"
        fi
      done
      echo ")"
      echo "xc$bit c$bit c${bit}_src vdd 0 sg13g2_buf_1"
    done
    # steps of a few ps from each input edge until its output edge, which comes later with
    # each code (about 1 ns at code 127 at the slow corner)
    printf "vtick tick 0 pwl(0 0"
    for ((k = 0; k <= ${#codes[@]}; k++)); do
      code=${codes[k > 0 ? k - 1 : 0]}
      (( code > k )) || code=$k
      for ((t = -20; t <= 600 + 5 * code; t += 20)); do printf " %dp 0" $((1000 + k * period + t)); done
    done
    echo ")"
    echo "rtick tick 0 1meg"
    cat <<DECK
.tran 10p $((1000 + (${#codes[@]} + 1) * period + 500))p 0 100p
.control
$(write_waves)
run
wrdata ${deck%.sp}.dat v(fb) v(fb_dtc)
.endc
.end
DECK
  } > "$deck"
}

# PFD, pump, amplifier and bias into the filter, vctrl held by the bench source; ref and fb_dtc
# from matched logic buffers. Static register bits are sources, so that one deck serves
# several codes. No shunt resistors here, since they would add to the leakage.
pump_side_deck() {
  cat <<DECK
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $stdcells
.options method=trap
vsup vdd 0 {vdd}
DECK
  [ "${1:-}" = free ] || echo "vhold vctrl 0 {vdd/2}"
  cat <<DECK
xbias vdd 0 park nbias pbias cp_bias
xcp vdd 0 up upb dn dnb cpout idle nbias pbias icp0 icp1 icp2 icp3 icp4 trim0 trim1 trim2 trim3 hiz cp
xamp vdd 0 cpout idle park idle cp_amp
xfilter vdd 0 cpout vctrl iso filter
$(for ((i = 0; i < 5; i++)); do echo "vicp$i icp$i 0 $(bit_level $(( (icp >> i) & 1 )))"; done)
$(for ((i = 0; i < 4; i++)); do echo "vtrim$i trim$i 0 $(bit_level $(( (trim_base >> i) & 1 )))"; done)
DECK
}

# ref and fb_dtc from kit buffers into the PFD, pump enabled; fb_dtc comes each offset (ps) after
# the reference edge of its cycle. $1 start of the time-step ticks about each edge (ps), then the
# offsets, one reference cycle each.
phase_probes() {
  local from=$1 period=8000 k t offsets
  shift
  offsets=("$@")
  cat <<DECK
vpark park 0 0
vhiz hiz 0 0
viso iso 0 0
vrefsrc refsrc 0 pulse(0 {vdd} 1n 60p 60p 3.94n 8n)
xrefbuf ref refsrc vdd 0 sg13g2_buf_4
xfbbuf fb_dtc fbsrc vdd 0 sg13g2_buf_4
xpfd vdd 0 ref fb_dtc up upb dn dnb pfd
DECK
  edge_ticks 1000 "$period" ${#offsets[@]} "$from" 1500 15
  printf "vfbsrc fbsrc 0 pwl(0 0"
  for ((k = 0; k < ${#offsets[@]}; k++)); do
    t=$((1000 + k * period + offsets[k]))
    printf " %dp 0 %dp %s %dp %s %dp 0" "$t" "$((t + 60))" "$SIGNOFF_VDD" "$((t + 4000))" "$SIGNOFF_VDD" "$((t + 4060))"
  done
  echo ")"
}

trim_alters() {
  local code=$1 i
  for ((i = 0; i < 4; i++)); do echo "alter vtrim$i dc = $(bit_level $(( (code >> i) & 1 )))"; done
}

# net charge a reference cycle: two cycles to settle, two at zero phase error, and in the longer
# runs a late and an early fb edge for the gain. $1 deck, $2 list, $3 title, then runs as
# "vctrl:trim code:stop time"; appends "vctrl code file" to the list.
charge_deck() {
  local deck=$1 list=$2 title=$3 vc code stop run name probe_ps=10
  shift 3
  {
    echo "$title"
    pump_side_deck
    phase_probes -50 0 0 0 0 "$probe_ps" "-$probe_ps"
    echo ".control"
    write_waves
    for run in "$@"; do
      IFS=: read -r vc code stop <<< "$run"
      name=${deck%.sp}_${vc}_${code}
      echo "alter vhold dc = $vc"
      trim_alters "$code"
      echo "tran 5p $stop 0 100p"
      echo "let current = i(vhold)"
      echo "wrdata $name.dat v(ref) v(fb_dtc) v(up) v(dn) current"
      echo "destroy all"
      echo "$vc $code $name.dat" >> "$list"
    done
    echo ".endc"
    echo ".end"
  } > "$deck"
}

# PFD, pump, amplifier and bias into the filter with vctrl free, so the pump works into the
# filter's own impedance as in the loop. Every probe error is followed by two cycles at zero
# error, in which the idle node recovers. $1 deck name, $2 control voltage at the start.
step_charge_deck() {
  local name=$1 vc=$2 period=8000
  local offsets=(0 0 0 10 0 0 -10 0 0 30 0 0 -30 0 0 100 0 0 -100 0 0)
  {
    echo "pump charge into the filter against phase error, $vc V"
    pump_side_deck free
    phase_probes -150 "${offsets[@]}"
    cat <<DECK
.ic v(vctrl)=$vc v(cpout)=$vc v(idle)=$vc v(xfilter.zero)=$vc
.tran 5p $((1000 + ${#offsets[@]} * period))p 0 100p
.control
$(write_waves)
run
wrdata $name.dat v(ref) v(fb_dtc) v(vctrl) v(xfilter.zero)
.endc
.end
DECK
  } > "$name.sp"
  echo "$vc $name.dat" >> step_charge.txt
}

# pump currents with the switches held, lock and standby leakage into vctrl, and the bias
# turn-on after park. Switch inputs come from logic buffers.
pump_dc_deck() {
  local vc point
  {
    echo "pump currents, leakage and bias turn-on"
    pump_side_deck
    cat <<DECK
vpark park 0 dc 0 pwl(0 {vdd} 50n {vdd} 52n 0)
vhiz hiz 0 0
viso iso 0 0
vup up_src 0 0
vupb upb_src 0 {vdd}
vdn dn_src 0 0
vdnb dnb_src 0 {vdd}
$(pump_drivers)
.control
$(write_waves)
DECK
    for point in "low:$low_v" "mid:$mid_v" "high:$high_v"; do
      vc=${point#*:}
      point=${point%%:*}
      echo "alter vhold dc = $vc"
      echo "alter vup dc = $SIGNOFF_VDD"
      echo "alter vupb dc = 0"
      echo "op"
      echo "let current = i(vhold)"
      echo "echo \"i_up_$point = \$&current\""
      echo "alter vup dc = 0"
      echo "alter vupb dc = $SIGNOFF_VDD"
      echo "alter vdn dc = $SIGNOFF_VDD"
      echo "alter vdnb dc = 0"
      echo "op"
      echo "let current = i(vhold)"
      echo "echo \"i_dn_$point = \$&current\""
      echo "alter vdn dc = 0"
      echo "alter vdnb dc = $SIGNOFF_VDD"
      echo "op"
      echo "let current = i(vhold)"
      echo "echo \"i_idle_$point = \$&current\""
    done
    cat <<DECK
alter vhold dc = $mid_v
alter vhiz dc = $SIGNOFF_VDD
alter vpark dc = $SIGNOFF_VDD
alter viso dc = $SIGNOFF_VDD
op
let current = i(vhold)
echo "i_standby = \$&current"
alter vpark dc = 0
alter vhiz dc = 0
alter viso dc = 0
alter vup dc = $SIGNOFF_VDD
alter vupb dc = 0
tran 2n 1.05u 0 2n
let current = i(vhold)
wrdata bias_up.dat current
destroy all
alter vup dc = 0
alter vupb dc = $SIGNOFF_VDD
alter vdn dc = $SIGNOFF_VDD
alter vdnb dc = 0
tran 2n 1.05u 0 2n
let current = i(vhold)
wrdata bias_dn.dat current
.endc
.end
DECK
  } > pump_dc.sp
}

# sampler threshold: fb_dtc swept across the reference edge in 0.5 ps steps, rising and then
# falling, so that each crossing is approached from both decisions
sampler_deck() {
  local period=8000 k t x offsets=()
  for ((x = -100; x <= 100; x += 10)); do offsets+=("$x"); done
  for ((x = 100; x >= -100; x -= 10)); do offsets+=("$x"); done
  offsets=(-400 -400 "${offsets[@]}")
  {
    cat <<DECK
sampler threshold
$(deck_head)
vsup vdd 0 {vdd}
vrefsrc refsrc 0 pulse(0 {vdd} 1n 60p 60p 3.94n 8n)
xrefbuf ref refsrc vdd 0 sg13g2_buf_4
xfbbuf fb_dtc fbsrc vdd 0 sg13g2_buf_4
xbbpd vdd 0 fb_dtc ref bbpd_q bbpd
xq_load bbpd_qb bbpd_q vdd 0 sg13g2_inv_1
DECK
    # offsets are in twentieths of a ps
    printf "vfbsrc fbsrc 0 pwl(0 0"
    for ((k = 0; k < ${#offsets[@]}; k++)); do
      t=$((20 * (1000 + k * period) + offsets[k]))
      printf " %s 0 %s %s %s %s %s 0" "$(twentieths "$t")" "$(twentieths $((t + 1200)))" "$SIGNOFF_VDD" \
        "$(twentieths $((t + 80000)))" "$SIGNOFF_VDD" "$(twentieths $((t + 81200)))"
    done
    echo ")"
    edge_ticks 1000 "$period" ${#offsets[@]} -50 800 10
    cat <<DECK
.tran 1p $((1000 + ${#offsets[@]} * period))p 0 100p
.control
$(write_waves)
run
wrdata sampler.dat v(ref) v(fb_dtc) v(bbpd_q)
.endc
.end
DECK
  } > sampler.sp
}

# twentieths of a ps as a SPICE time
twentieths() {
  local value=$1 sign=""
  if (( value < 0 )); then sign=-; value=$((-value)); fi
  printf "%s%d.%02dp" "$sign" $((value / 20)) $(( (value % 20) * 5 ))
}

# filter admittance seen from vctrl, filter connected
filter_deck() {
  cat > filter.sp <<DECK
filter admittance
$(deck_head)
vsup vdd 0 {vdd}
viso iso 0 0
vdrive vctrl 0 dc {vdd/2} ac 1
xfilter vdd 0 cpout vctrl iso filter
.control
$(write_waves)
ac dec 10 1k 1g
let admittance = -i(vdrive)
wrdata filter.dat admittance
.endc
.end
DECK
}

# every block deck and fit at the corner, ending in the parameter file $params and the
# one-shot trim at mid-window (trim.txt); the fits' figures stay in *.txt. The oscillator and /2
# rows alone go to lock.params, which places the loop. With "lock" the fits stop there, and the
# DTC runs codes 0 and 127 alone, for its range. With no argument, as the model bench calls it,
# a second chain run 0.1 V below mid-window checks the band table's gain in band 32.
corner_fits() {
  local scope=${1:-model} band vc pairs=() half osc_points decks gain_v
  read -r low_v mid_v high_v < <("$fit" window --vdd "$SIGNOFF_VDD" --points 3) || fail "no control window"
  read -r -a osc_points < <("$fit" window --vdd "$SIGNOFF_VDD" --points 5) || fail "no control window"
  trim_base=8
  trim_low=4
  trim_high=12
  load_band=32

  # every band at the preset, and the whole window at four bands
  : > bands.txt
  : > charge.txt
  : > step_charge.txt
  for ((band = 0; band < 64; band++)); do pairs+=("$band:$mid_v"); done
  for band in 0 21 42 63; do
    for vc in "${osc_points[@]}"; do
      [ "$vc" = "$mid_v" ] || pairs+=("$band:$vc")
    done
  done
  half=$(( ${#pairs[@]} / 2 ))
  band_deck bands_a.sp "${pairs[@]:0:half}"
  band_deck bands_b.sp "${pairs[@]:half}"
  chain_deck chain "$load_band" "$mid_v"
  if [ "$scope" != lock ]; then
    dtc_deck dtc.sp $(seq 0 127)
  else
    dtc_deck dtc.sp 0 127
  fi
  decks=(dtc.sp chain.sp bands_a.sp bands_b.sp)
  if [ "$scope" = model ]; then
    gain_v=$(printf '%.3f' "$(( $(printf '%.0f' "${mid_v}e3") - 100 ))e-3")
    chain_deck chain_gain "$load_band" "$gain_v"
    decks+=(chain_gain.sp)
  fi
  if [ "$scope" != lock ]; then
    start_deck
    charge_deck charge.sp charge.txt "pump charge at zero phase error" "$low_v:$trim_base:33n" \
      "$mid_v:$trim_base:49n" "$high_v:$trim_base:33n" "$mid_v:$trim_low:33n" "$mid_v:$trim_high:33n"
    step_charge_deck step_low "$low_v"
    step_charge_deck step_mid "$mid_v"
    step_charge_deck step_high "$high_v"
    pump_dc_deck
    sampler_deck
    filter_deck
    decks+=(charge.sp step_low.sp step_mid.sp step_high.sp sampler.sp pump_dc.sp start.sp filter.sp)
  fi
  simulate_all_shared "${decks[@]}"

  "$fit" chain chain.dat --vdd "$SIGNOFF_VDD" --restart 2.5e-9 --params chain.params > chain.txt \
    || fail "oscillator and divider fit failed, see bench.log"
  "$fit" bands bands.txt --preset "$mid_v" --from 1.2e-9 --load-band "$load_band" --load-vctrl "$mid_v" \
    --load-hz "$(log_value chain_freq_hz chain.txt)" --params bands.params > bands_fit.txt \
    || fail "band table fit failed, see bench.log"
  if [ "$scope" = model ]; then
    "$fit" chain chain_gain.dat --vdd "$SIGNOFF_VDD" --restart 2.5e-9 > chain_gain.txt \
      || fail "the oscillator chain at $gain_v V does not run, see bench.log"
    "$fit" band-gain bands.params --band "$load_band" --point "$mid_v:$(log_value chain_freq_hz chain.txt)" \
      --point "$gain_v:$(log_value chain_freq_hz chain_gain.txt)" >> bands_fit.txt \
      || fail "no band table gain, see bench.log"
  fi
  {
    echo "# generated by benches/loop/fits.sh at the $SIGNOFF_CORNER corner ($SIGNOFF_PROCESS, $SIGNOFF_VDD V, $SIGNOFF_TEMP C)"
    echo "corner $SIGNOFF_CORNER"
    echo "f_ref_mhz 125"
    echo "vdd_v $SIGNOFF_VDD"
    cat bands.params chain.params
  } > lock.params
  if [ "$scope" = lock ]; then
    "$fit" dtc dtc.dat --vdd "$SIGNOFF_VDD" --first 1 --codes 2 > dtc.txt || fail "DTC fit failed, see bench.log"
    return 0
  fi

  "$fit" dtc dtc.dat --vdd "$SIGNOFF_VDD" --first 1 --params dtc.params > dtc.txt \
    || fail "DTC fit failed, see bench.log"

  "$fit" start start.dat --park 0.2e-9 --params start.params > start.txt \
    || fail "oscillator start fit failed, see bench.log"
  "$fit" pump charge.txt --vdd "$SIGNOFF_VDD" --period 8e-9 --dc pump_dc.log --bias bias_up.dat --bias bias_dn.dat \
    --release 50e-9 --code "$icp" --params pump.params > pump.txt || fail "pump fit failed, see bench.log"
  "$fit" filter filter.dat --params filter.params > filter.txt || fail "filter fit failed, see bench.log"
  "$fit" pump-step step_charge.txt --vdd "$SIGNOFF_VDD" --period 8e-9 --filter filter.params \
    --params pump_step.params > pump_step.txt || fail "pump step fit failed, see bench.log"
  "$fit" sampler sampler.dat --vdd "$SIGNOFF_VDD" --warm 2 --sweeps 2 --params sampler.params > sampler.txt \
    || fail "sampler fit failed, see bench.log"

  params="$SIGNOFF_DIR/$SIGNOFF_CORNER.params"
  cat lock.params dtc.params start.params pump.params filter.params pump_step.params sampler.params > partial.params
  "$fit" loop-delay partial.params --response-ps "$(log_value pump_response_ps pump.txt)" --params delay.params \
    > delay.txt || fail "loop delay failed"
  cat partial.params delay.params > "$params"

  # a trim that clamps fails the bench
  "$fit" trim "$params" --vctrl "$mid_v" > trim.txt || fail "trim fit failed, see bench.log"
}

# sink trim from the charge runs at the lock point
lock_trim() {
  "$fit" trim-run lock_charge.txt --vdd "$SIGNOFF_VDD" --period 8e-9 > trim.txt \
    || fail "the sink trim at the lock point clamps, see $SIGNOFF_DIR/trim.txt"
  trim=$(log_value trim_code trim.txt)
}

# fits, lock codes, then the chains at the lock band and the pump's charge at the lock point;
# the preset vctrl comes from chain figure $1, the trim from the charge runs
lock_preset() {
  corner_fits "${2:-whole}"
  lock_codes
  chain_decks

  # the same charge at the loop's own pump code and control voltage, at three trim codes; the
  # lowest code's run carries the gain probes, as the trim fit takes it for its base
  : > lock_charge.txt
  charge_deck lock_charge.sp lock_charge.txt "pump charge at the lock point" "$lock_vctrl:0:49n" \
    "$lock_vctrl:8:33n" "$lock_vctrl:15:33n"
  simulate_all_shared chain_0.sp chain_1.sp chain_2.sp lock_charge.sp
  chain_fits
  lock_trim
  "$fit" preset --target-hz "$f_osc" $(chain_points "$1") > preset.txt \
    || fail "the chain runs do not bracket the channel, see $SIGNOFF_DIR/preset.txt"
  vctrl_0=$(log_value preset_vctrl_v preset.txt)
}
