# shared steps of the loop benches; sourced by loop_settle.sh and loop_tran.sh

set -euo pipefail

root=$(pwd)
measure="$root/build/bin/dpc_measure"
model="$root/build/bin/dpc_model"
fit="$root/build/bin/dpc_fit"
stdcells="$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

: "${SIGNOFF_DIR:?run under signoff}"
: "${SIGNOFF_HEADER:?run under signoff}"
: "${SIGNOFF_NETLIST:?run under signoff}"
: "${SIGNOFF_VDD:?run under signoff}"
: "${SIGNOFF_CORNER:?run under signoff}"

for tool in "$measure" "$model" "$fit"; do
  [ -x "$tool" ] || { echo "missing $tool, run make model loop-model" >&2; exit 2; }
done

# channel and codes of the loop runs
source "$root/benches/loop/channel.sh"

cd "$SIGNOFF_DIR"
exec 3>&1 1>bench.log 2>&1

# figures go to the saved stdout, everything else to bench.log
figure() { echo "$1 = $2" >&3; }

fail() { echo "$*" >&2; echo "$*" >&3; exit 2; }

source "$root/benches/ngspice.sh"
write_spiceinit

# The shared fits and loop_tran's decks are CI's longest path. Where the shell may raise a
# priority (as root, the way CI runs), they run at nice -5, above every other run; elsewhere at
# 0, the same as the benches that signoff starts.
if [ "$(nice -n -5 nice 2> /dev/null)" = "$(( $(nice) - 5 ))" ]; then
  path_nice=-5
else
  path_nice=0
fi

# run one deck; any ngspice error, a co-simulation that did not start or a missing
# waveform fails the bench. run_seconds.txt takes the deck's wall, user and system seconds.
# bench_nice sets the priority of a bench's runs against the benches that signoff starts.
simulate() {
  local deck=$1 log=${1%.sp}.log times
  local TIMEFORMAT='%R %U %S'
  if ! times=$( { time nice -n "${bench_nice:-0}" ngspice -b "$deck" > "$log" 2>&1; } 2>&1 ); then
    fail "ngspice failed on $deck, see $SIGNOFF_DIR/$log"
  fi
  if grep -E -i "^error|error:|unable to open|failed to load|mismatched xspice|timestep too small|can not be reused" "$log" > /dev/null; then
    fail "ngspice reported an error on $deck, see $SIGNOFF_DIR/$log"
  fi
  missing_nodes "$log" || fail "an initial condition of $deck names a node that does not exist, see $SIGNOFF_DIR/$log"
  # the settling run ends on its own stop condition, any other interruption is a failure
  if grep -q "simulation interrupted" "$log" && ! grep -q "condition met: stop" "$log"; then
    fail "ngspice stopped early on $deck, see $SIGNOFF_DIR/$log"
  fi
  echo "$deck $times" >> run_seconds.txt
}

# read "name = value" from a deck's log or a measurement's output
log_value() {
  local name=$1 log=$2 value
  value=$(sed -n -E "s/^[[:space:]]*$name[[:space:]]+=[[:space:]]+([^[:space:]]+).*/\1/p" "$log" | tail -n 1)
  [ -n "$value" ] || fail "no $name in $log"
  echo "$value"
}

# dpc_measure into a file named by $1; the rest are its arguments
measure_into() {
  local out=$1
  shift
  "$measure" "$@" > "$out" || fail "dpc_measure $1 failed, see $SIGNOFF_DIR/bench.log"
}

# deck head shared by every run; the MMD parent holds instances only, so it is included here.
# A 10 GOhm shunt on every node gives the TSPC cells' dynamic nodes a DC path, without which
# the operating point of the dividers takes minutes or fails. It leaks 60 pA from vctrl.
deck_head() {
  cat <<HEAD
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $stdcells
.options method=trap rshunt=1e10
HEAD
  [ "${1:-}" = mmd ] && echo ".include $root/circuits/mmd.sp"
  return 0
}

# icarus build of the logic with the run's channel and gain; logic_tran holds the modulator
build_logic() {
  local top=$1 gain=$2 sources=("$root/benches/loop/logic_tran.sv" "$root/rtl/dpc_modulator.sv")
  shift 2
  [ "$top" = logic_tran ] || sources+=("$root/benches/loop/$top.sv")
  iverilog -g2012 -o "$top.vvp" -s "$top" \
    -P"$top.FRAC=$frac" -P"$top.INT30=$int30" -P"$top.GAIN=$gain" "$@" "${sources[@]}" \
    || fail "the logic for $top does not build"
}

# the dividers' latches form a loop while their clock stands high, so the operating point
# starts them with the /2 output low
divider_start() {
  local prefix=${1:-}
  echo ".ic v(${prefix}ip)=0.8 v(${prefix}in)=1.1 v(${prefix}qp)=1.1 v(${prefix}qn)=0.8"
}

# register bits tied to the rails, LSB first, as instance ports
rail_bits() {
  local value=$1 width=$2 i ports=""
  for ((i = 0; i < width; i++)); do
    if (( (value >> i) & 1 )); then ports+=" vdd"; else ports+=" 0"; fi
  done
  echo "$ports"
}

# supplies: vdd feeds the IP and is the one measured for power, vddb the bench drivers
supplies() {
  cat <<NET
vsup vdd 0 {vdd}
vbench vddb 0 {vdd}
NET
}

# reference through a kit buffer, first rising edge of the source at $1
reference() {
  cat <<NET
vrefsrc refsrc 0 pulse(0 {vdd} $1 60p 60p 3.94n 8n)
xrefbuf ref refsrc vddb 0 sg13g2_buf_4
NET
}

# the IP as $1 of cell $2, with the band, pump and trim codes of the run on the rails, the
# output gate open, the filter connected and the preset off; the logic drives p0, p1, c0..c6, restart and hiz
ip_instance() {
  echo "$1 vdd 0 ref clk_out$(rail_bits "$band" 6)$(rail_bits "$icp" 5)$(rail_bits "$trim" 4)" \
       "p0 p1 c0 c1 c2 c3 c4 c5 c6 0 hiz 0 restart vdd 0 0 0 0 fb bbpd_q tog $2"
}

# what the IP's outputs drive: the fabric's 200 fF, and logic inputs
ip_loads() {
  cat <<NET
xload clk_out 0 cap_cmim w=11.5u l=11.5u
xfb_load fb_b fb vddb 0 sg13g2_inv_1
xbbpd_load bbpd_qb bbpd_q vddb 0 sg13g2_inv_1
xtog_load tog_b tog vddb 0 sg13g2_inv_1
NET
}

# logic outputs to the IP: bridge, then a kit buffer for real edges
logic_drivers() {
  local name
  echo ".model logic_out dac_bridge(out_low=0 out_high={vdd} t_rise=50p t_fall=50p)"
  echo "adrive [$(printf '%s_d ' "$@")] [$(printf '%s_raw ' "$@")] logic_out"
  for name in "$@"; do echo "xdrv_$name $name ${name}_raw vddb 0 sg13g2_buf_1"; done
}

# the modulator and the MMD restart: both held until $1 ns, and the pump in tri-state until $2 ns
# (never, for the open-loop runs), as the sequencer closes the loop. The PFD's state from the
# operating point is arbitrary until a ref and fb pair has reset it.
control_sources() {
  echo ".param restart_time=$1n"
  echo "vrestart restart_src 0 pwl(0 {vdd} {restart_time} {vdd} {restart_time+50p} 0)"
  echo "xrestart restart restart_src vddb 0 sg13g2_buf_1"
  echo "vrst rst_src 0 pwl(0 0 0.5n 0 0.55n {vdd} {restart_time} {vdd} {restart_time+50p} 0)"
  if [ "$2" = never ]; then
    echo "vhiz hiz_src 0 {vdd}"
  else
    echo ".param release_time=$2n"
    echo "vhiz hiz_src 0 pwl(0 {vdd} {release_time} {vdd} {release_time+50p} 0)"
  fi
  echo "xhiz hiz hiz_src vddb 0 sg13g2_buf_1"
}

# simulator throughput of the deck whose log is $2, as figures named after $1; the CPU time is
# the deck's user and system time from run_seconds.txt
throughput() {
  measure_into "$1_rusage.txt" rusage "$2" --seconds run_seconds.txt --deck "${2%.log}.sp"
  figure "$1_points" "$(log_value points "$1_rusage.txt")"
  figure "$1_cpu_s" "$(log_value cpu_s "$1_rusage.txt")"
  figure "$1_points_per_cpu_s" "$(log_value points_per_cpu_s "$1_rusage.txt")"
}

# port list of the IP's top level, read from its subcircuit line
ip_ports() {
  sed -n '/^\.subckt datapathclock /,/^$/p' "$root/circuits/datapathclock.sp" \
    | sed -e 's/^+//' -e 's/^\.subckt datapathclock //' | tr -s ' \n' ' '
}

# start value of the filter's zero node inside instance $1
zero_ic() {
  echo "v($1.xfilter.zero)=$2"
}

# state table of the behavioural MMD: a count of input cycles that ends at the commanded
# ratio (P1 and P0 read on every clock), fb high for the first $1 cycles of a division. The
# states from 31 on count the first division after restart, during which fb stays low.
mmd_states() {
  local high=$1 state p1 p0 modulus next level
  for ((state = 0; state < 31 + high; state++)); do
    for p1 in 0 1; do
      for p0 in 0 1; do
        modulus=$((28 + 2 * p1 + p0))
        if (( state < 31 )); then
          next=$((state + 1)); level=0s
          (( state < high )) && level=1s
          (( next >= modulus )) && next=0
        else
          next=$((state + 1)); level=0s
          (( next - 31 >= modulus )) && next=0
          (( next == 31 + high )) && next=$high
        fi
        echo "$state $level $p1 $p0 -> $next"
      done
    done
  done
}

# lock point of the channel from the corner's oscillator fits (lock.params from corner_fits):
# band, pump code, vctrl, and the DTC gain from the DTC's range
lock_codes() {
  "$model" lock --params lock.params --ratio "$ratio" > lock_point.txt \
    || fail "no band reaches the channel, see $SIGNOFF_DIR/lock_point.txt"
  band=$(log_value band lock_point.txt)
  icp=$(log_value icp_code lock_point.txt)
  lock_vctrl=$(log_value lock_vctrl_v lock_point.txt)
  "$fit" dtc-gain --range-ps "$(log_value dtc_range_ps dtc.txt)" --ratio "$ratio" --f-ref-mhz 125 > gain.txt \
    || fail "no DTC gain, see $SIGNOFF_DIR/gain.txt"
  gain=$(log_value dtc_gain gain.txt)
}

# oscillator, /2, MMD and gate at the lock band and three points of the control window, at the
# whole deck's step; chain_decks writes chain_0.sp to chain_2.sp and sets chain_vctrl, and
# chain_fits reads their runs into chain_0.txt to chain_2.txt
chain_decks() {
  local i
  read -r -a chain_vctrl < <("$fit" window --vdd "$SIGNOFF_VDD" --points 3) || fail "no control window"
  for i in 0 1 2; do chain_deck "chain_$i" "$band" "${chain_vctrl[i]}"; done
}

chain_fits() {
  local i
  for i in 0 1 2; do
    "$fit" chain "chain_$i.dat" --vdd "$SIGNOFF_VDD" --restart 2.5e-9 > "chain_$i.txt" \
      || fail "the oscillator chain at ${chain_vctrl[i]} V does not run, see $SIGNOFF_DIR/chain_$i.txt"
  done
}

# "vctrl:frequency" arguments of the three chain runs, for figure $1 of dpc_fit chain
chain_points() {
  local i
  for i in 0 1 2; do echo "--point ${chain_vctrl[i]}:$(log_value "$1" "chain_$i.txt")"; done
}
