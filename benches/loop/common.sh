# shared steps of the loop benches; sourced by loop_settle.sh and loop_tran.sh

set -euo pipefail

root=$(pwd)
measure="$root/build/bin/dpc_measure"
stdcells="$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

: "${SIGNOFF_DIR:?run under signoff}"
: "${SIGNOFF_HEADER:?run under signoff}"
: "${SIGNOFF_NETLIST:?run under signoff}"
: "${SIGNOFF_VDD:?run under signoff}"
: "${SIGNOFF_CORNER:?run under signoff}"

[ -x "$measure" ] || { echo "missing $measure, run make model" >&2; exit 2; }

# channel and codes of the loop runs
source "$root/benches/loop/channel.sh"

cd "$SIGNOFF_DIR"
exec 3>&1 1>bench.log 2>&1

# figures go to the saved stdout, everything else to bench.log
figure() { echo "$1 = $2" >&3; }

fail() { echo "$*" >&2; echo "$*" >&3; exit 2; }

# ngspice start-up: one thread, the kit's compact models
cat > .spiceinit <<INIT
set num_threads=1
set ng_nomodcheck
set numdgt=10
osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi
osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103_nqs.osdi
osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/r3_cmc.osdi
osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/mosvar.osdi
INIT

# run one deck; any ngspice error, a co-simulation that did not start or a missing
# waveform fails the bench
simulate() {
  local deck=$1 log=${1%.sp}.log
  local start=$SECONDS
  if ! ngspice -b "$deck" > "$log" 2>&1; then
    fail "ngspice failed on $deck, see $SIGNOFF_DIR/$log"
  fi
  if grep -E -i "^error|error:|unable to open|mismatched xspice|simulation interrupted|timestep too small" "$log" > /dev/null; then
    fail "ngspice reported an error on $deck, see $SIGNOFF_DIR/$log"
  fi
  echo "$deck: $((SECONDS - start)) s" >> cpu_seconds.txt
}

# read "name = value" from a deck's log
log_value() {
  local name=$1 log=$2 value
  value=$(awk -v n="$name" '$1 == n && $2 == "=" { v = $3 } END { print v }' "$log")
  [ -n "$value" ] || fail "no $name in $log"
  echo "$value"
}

# deck head shared by every run; the MMD is a parent of two cells, so it is included here.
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

# icarus build of the logic with the run's channel and gain
build_logic() {
  local top=$1 gain=$2; shift 2
  iverilog -g2012 -o "$top.vvp" -s "$top" \
    -P"$top.FRAC=$frac" -P"$top.INT30=$int30" -P"$top.GAIN=$gain" "$@" \
    "$root/benches/loop/$top.sv" "$root/rtl/dpc_modulator.sv"
}

# the dividers' latches form a loop while their clock stands high, so the operating point
# starts them with the /2 output low
divider_start() {
  echo ".ic v(ip)=0.8 v(in)=1.1 v(qp)=1.1 v(qn)=0.8"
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

# reference through a kit buffer, first rising edge of the source at $1 seconds
reference() {
  cat <<NET
vrefsrc refsrc 0 pulse(0 {vdd} $1 60p 60p 3.94n 8n)
xrefbuf ref refsrc vddb 0 sg13g2_buf_4
NET
}

# logic outputs to the analog blocks: bridge, then a kit buffer for real edges
logic_drivers() {
  local name
  echo ".model logic_out dac_bridge(out_low=0 out_high={vdd} t_rise=50p t_fall=50p)"
  echo "adrive [$(printf '%s_d ' "$@")] [$(printf '%s_raw ' "$@")] logic_out"
  for name in "$@"; do echo "xdrv_$name $name ${name}_raw vddb 0 sg13g2_buf_1"; done
}

# everything between the feedback edge and the control voltage, transistors. The pump stays
# in tri-state until $1 ns (never, for the open-loop runs), as the sequencer closes the loop:
# the PFD's state from the operating point is arbitrary until a ref and fb pair has reset it.
pump_side() {
  if [ "$1" = never ]; then
    echo "vhiz hiz_src 0 {vdd}"
  else
    echo "vhiz hiz_src 0 pwl(0 {vdd} $1n {vdd} $(awk -v t="$1" 'BEGIN { print t + 0.05 }')n 0)"
  fi
  cat <<NET
xhiz hiz hiz_src vddb 0 sg13g2_buf_1
xdtc vdd 0 fb c0 c1 c2 c3 c4 c5 c6 fb_dtc dtc
cw_fb_dtc fb_dtc 0 10f $ estimated wire load
xpfd vdd 0 ref fb_dtc up upb dn dnb pfd
xbias vdd 0 0 nbias pbias cp_bias
xcp vdd 0 up upb dn dnb cpout idle nbias pbias$(rail_bits $icp 5)$(rail_bits $trim 4) hiz cp
xamp vdd 0 cpout idle idle cp_amp
xfilter vdd 0 cpout vctrl 0 filter
xbbpd vdd 0 fb_dtc ref bbpd_q bbpd
xbbpd_load bbpd_qb bbpd_q vddb 0 sg13g2_inv_1
NET
}

# oscillator, coil and /2 at band $1 and vctrl $2, with the next stages' inputs as load;
# prints the /2 output frequency
oscillator_frequency() {
  local band=$1 vc=$2 name=osc_$1_$2
  cat > $name.sp <<DECK
oscillator and divide-by-2, band $band, vctrl $vc
$(deck_head)
vsup vdd 0 {vdd}
vctl vctrl 0 $vc
xvco vdd 0 vctrl$(rail_bits $band 6) 0 outp outn vco
xcoil outp outn 0 coil
xdiv2 vdd 0 outp outn ip in qp qn div2
cw_ip ip 0 25f $ MMD first cell and gate inputs
cw_in in 0 25f $ MMD first cell and gate inputs
cw_qp qp 0 15f $ next-stage equivalent of the unused phase
cw_qn qn 0 15f $ next-stage equivalent of the unused phase
ikick outn outp pulse(0 50u 0.1n 10p 10p 20p)
$(divider_start)
.tran 2p 12n 0 2p
.control
set wr_singlescale
set wr_vecnames
run
let clock = v(ip) - v(in)
wrdata $name.dat clock
.endc
.end
DECK
  simulate $name.sp
  "$measure" freq $name.dat --clock clock --level 0 --from 6n --to 11.9n > $name.txt \
    || fail "no oscillation in $name"
  log_value freq_hz $name.txt
}

# the band a search would keep: the oscillator at two bands near the middle of the window
# gives the step of a band, and the channel's band follows from it
choose_band() {
  local target=$1 upper lower
  upper=$(oscillator_frequency 24 0.65)
  lower=$(oscillator_frequency 40 0.65)
  awk -v u="$upper" -v l="$lower" -v t="$target" 'BEGIN {
    b = int(24 + (u - t) / ((u - l) / 16) + 0.5)
    if (b < 0 || b > 63) exit 1
    print b
  }' || fail "no band reaches the channel at this corner"
}

# frequency table of the chosen band, fit_osc.txt: vctrl and /2 output frequency
fit_oscillator() {
  local vc
  : > fit_osc.txt
  for vc in 0.45 0.6 0.75; do
    echo "$vc $(oscillator_frequency $band $vc)" >> fit_osc.txt
  done
}

# MMD alone at the channel's output frequency, dividing by 30 from a CML source of the /2
# output's swing; writes fit_fb.txt with the retimer delay modulo one input period and the
# high time of fb in input periods
fit_divider() {
  local period_ps
  period_ps=$(awk -v n="$ratio" -v f="$f_ref" 'BEGIN { print 1e12 / (n * f) }')
  cat > fit_mmd.sp <<DECK
MMD at the channel rate
$(deck_head mmd)
vsup vdd 0 {vdd}
.param period=${period_ps}p amplitude=0.14 edge=40p
vclockp clock_source_p 0 pulse({vdd-0.25-amplitude} {vdd-0.25+amplitude} 0 {edge} {edge} {period/2-edge} {period})
vclockn clock_source_n 0 pulse({vdd-0.25+amplitude} {vdd-0.25-amplitude} 0 {edge} {edge} {period/2-edge} {period})
rclockp clock_source_p ip 370 $ divide-by-2 load resistor
rclockn clock_source_n in 370 $ divide-by-2 load resistor
xmmd vdd 0 ip in 0 vdd vdd vdd restart fb mmd
xfb_load fb_b fb vdd 0 sg13g2_inv_1
cw_fb fb 0 10f $ estimated wire load
vrestart restart_src 0 pwl(0 {vdd} 0.5n {vdd} 0.55n 0)
xrestart restart restart_src vdd 0 sg13g2_buf_1
.tran 4p 15n 0 4p
.control
run
let half = $SIGNOFF_VDD / 2
meas tran fb_rise when v(fb)=\$&half rise=2
meas tran fb_fall when v(fb)=\$&half fall=1 td=\$&fb_rise
meas tran clock_rise when v(ip)=v(in) rise=1 td=5n
.endc
.end
DECK
  simulate fit_mmd.sp
  awk -v p="$period_ps" -v r="$(log_value fb_rise fit_mmd.log)" -v f="$(log_value fb_fall fit_mmd.log)" \
      -v c="$(log_value clock_rise fit_mmd.log)" '
    BEGIN {
      d = (r - c) * 1e12; d -= p * int(d / p); if (d < 0) d += p
      printf "%d %d\n", d + 0.5, (f - r) * 1e12 / p + 0.5
    }' > fit_fb.txt
}

# DTC delay at a few codes across the residue's span; prints the step in ps
fit_dtc() {
  local code
  : > fit_dtc.txt
  for code in 0 48 96; do
    cat > fit_dtc_$code.sp <<DECK
DTC at code $code
$(deck_head)
vsup vdd 0 {vdd}
vinsrc insrc 0 pulse(0 {vdd} 1n 60p 60p 3.94n 8n)
xin fb insrc vdd 0 sg13g2_buf_1
xdtc vdd 0 fb$(rail_bits $code 7) fb_dtc dtc
xpfd_load pfd_b fb_dtc vdd 0 sg13g2_inv_1
xbbpd_load bbpd_b fb_dtc vdd 0 sg13g2_inv_1
cw_fb_dtc fb_dtc 0 10f $ estimated wire load
.tran 10p 26n
.measure tran delay trig v(fb) val={vdd/2} rise=3 targ v(fb_dtc) val={vdd/2} rise=3
.control
run
.endc
.end
DECK
    simulate fit_dtc_$code.sp
    echo "$code $(log_value delay fit_dtc_$code.log)" >> fit_dtc.txt
  done
  awk 'NF != 2 || $2 !~ /^[0-9.eE+-]+$/ { bad = 1 }
       { n++; x += $1; y += $2; xx += $1 * $1; xy += $1 * $2 }
       END { if (bad || n < 3) exit 1; printf "%.4f\n", (n * xy - x * y) / (n * xx - x * x) * 1e12 }' fit_dtc.txt \
    || fail "DTC fit failed, see fit_dtc.txt"
}

# sink-trim code that the one-shot trim would reach: the pump's net charge per cycle with ref
# and fb edges in phase, through the transistor PFD, pump, amplifier and bias, is taken at two
# codes and interpolated to zero. The output is held at the lock point by the bench's source.
# Prints the code.
fit_trim() {
  local vc=$1 code
  : > fit_trim.txt
  for code in 4 12; do
    cat > fit_trim_$code.sp <<DECK
pump charge at zero phase, sink trim $code
$(deck_head)
vsup vdd 0 {vdd}
vrefsrc refsrc 0 pulse(0 {vdd} 1n 60p 60p 3.94n 8n)
xrefbuf ref refsrc vdd 0 sg13g2_buf_4
xfbbuf fb_dtc refsrc vdd 0 sg13g2_buf_4
xpfd vdd 0 ref fb_dtc up upb dn dnb pfd
xbias vdd 0 0 nbias pbias cp_bias
xcp vdd 0 up upb dn dnb cpout idle nbias pbias$(rail_bits $icp 5)$(rail_bits $code 4) 0 cp
xamp vdd 0 cpout idle idle cp_amp
vhold cpout 0 $vc
.tran 10p 41n 0 10p
.measure tran charge integ i(vhold) from=17n to=41n
.control
run
.endc
.end
DECK
    simulate fit_trim_$code.sp
    echo "$code $(log_value charge fit_trim_$code.log)" >> fit_trim.txt
  done
  awk 'NF != 2 || $2 !~ /^[0-9.eE+-]+$/ { bad = 1 } { c[NR] = $1; q[NR] = $2 }
       END {
         if (bad || NR != 2 || q[2] == q[1]) exit 1
         t = c[1] - q[1] * (c[2] - c[1]) / (q[2] - q[1])
         t = int(t + 0.5); if (t < 0) t = 0; if (t > 15) t = 15
         print t
       }' fit_trim.txt || fail "trim fit failed, see fit_trim.txt"
}
