# noise runs of the jitter estimate; source after common.sh and fits.sh, once corner_fits has run

noise="$root/build/bin/dpc_noise"
[ -x "$noise" ] || fail "missing $noise, run make model"

# the fractional channel of the estimate is the model's spur channel, 30 + 1024/65536
noise_word=$((30 * 65536 + 1024))
noise_ratio=30.015625

# kicks of the ISF run: count, charge in fC and the first kick. They come five and a
# twenty-fourth oscillator periods apart, so that they walk once round the cycle.
kick_count=24
kick_fc=10
kick_first_ps=3000

# bench resistor that holds a node for .noise; noisy=0 keeps it out of the result
hold_ohms=1

# oscillator period in fs at the channel; the oscillator runs at twice the output
noise_period_fs() {
  echo $(( 4000000000 * 65536 / noise_word / 1000 ))
}

# oscillator and its /2 loads at the lock point, started as the band fits start, then small
# charge kicks from kick_first_ps on. The still run carries the same source into a dummy node,
# so that both runs keep the same breakpoints and nearly the same steps.
isf_deck() {
  local name=$1 target="$2 $3" period spacing k t end
  period=$(noise_period_fs)
  spacing=$(( 5 * period + period / kick_count ))
  end=$(( kick_first_ps * 1000 + (kick_count + 1) * spacing ))
  {
    cat <<DECK
oscillator kicks for the ISF, $name
$(deck_head)
vsup vdd 0 {vdd}
vctl vctrl 0 $noise_vctrl
xvco vdd 0 vctrl$(rail_bits "$noise_band" 6) 0 outp outn vco
$(oscillator_loads)
ikick outn outp pulse(0 5m 20p 5p 5p 15p)
rdummy dummy 0 1
DECK
    # 1 ps edges and 4 ps flat give kick_fc fC at kick_fc/5 mA
    printf "ismall %s pwl(0 0" "$target"
    for ((k = 0; k < kick_count; k++)); do
      t=$(( kick_first_ps * 1000 + k * spacing ))
      printf " %dfs 0 %dfs %sm %dfs %sm %dfs 0" "$t" $((t + 1000)) "$(kick_ma)" $((t + 5000)) "$(kick_ma)" $((t + 6000))
    done
    echo ")"
    cat <<DECK
$(divider_start)
.tran 0.5p ${end}fs 0 0.67p
.control
$(write_waves)
run
let tank = v(outp) - v(outn)
wrdata $name.dat tank v(outp) v(outn)
.endc
.end
DECK
  } > "$name.sp"
  isf_spacing_s="${spacing}e-15"
}

kick_ma() {
  printf '%d.%d' $((kick_fc / 5)) $(( (kick_fc % 5) * 2 ))
}

# .noise of the oscillator with its tank nodes held at each bias point of the still run
# (isf_points.txt, columns phase vp vn ...), output the differential short-circuit current as
# the voltage across the two hold resistors. With the coil, at the oscillation frequency alone,
# for the white part; without it, over the offsets, for the flicker part, since the coil's own
# current at low frequency only circulates in the coil.
osc_noise_deck() {
  local name=$1 scope=$2 hz=${3:-} phase vp vn rest k=0
  {
    cat <<DECK
oscillator noise at the cycle's bias points, $scope
$(deck_head)
vsup vdd 0 {vdd}
vctl vctrl 0 $noise_vctrl
xvco vdd 0 vctrl$(rail_bits "$noise_band" 6) 0 outp outn vco
vholdp holdp 0 dc 0.6 ac 1
vholdn holdn 0 dc 0.6
rholdp holdp outp $hold_ohms noisy=0
rholdn holdn outn $hold_ohms noisy=0
DECK
    [ "$scope" = white ] && echo "xcoil outp outn 0 coil"
    echo ".control"
    write_waves
    while read -r phase vp vn rest; do
      [ "$phase" = phase ] && continue
      echo "alter vholdp dc = $vp"
      echo "alter vholdn dc = $vn"
      if [ "$scope" = white ]; then
        echo "noise v(outp,outn) vholdp lin 2 $hz $((hz + 1000000))"
      else
        echo "noise v(outp,outn) vholdp dec 5 1k 1g"
      fi
      echo "setplot noise1"
      echo "wrdata ${name}_$k.dat onoise_spectrum"
      echo "setplot const"
      echo "destroy all"
      echo "$phase ${name}_$k.dat" >> "$name.txt"
      k=$((k + 1))
    done < isf_points.txt
    echo ".endc"
    echo ".end"
  } > "$name.sp"
}

# pump, amplifier and bias at the lock point's code and trim with both switches on, as in the
# overlap pulse; the output is held at the lock point and its current read across the hold resistor
pump_noise_deck() {
  cat > noise_pump.sp <<DECK
pump noise at the lock point
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $stdcells
.options method=trap
vsup vdd 0 {vdd}
xbias vdd 0 park nbias pbias cp_bias
xcp vdd 0 up upb dn dnb cpout idle nbias pbias$(rail_bits "$noise_icp" 5)$(rail_bits "$noise_trim" 4) hiz cp
xamp vdd 0 cpout idle park idle cp_amp
vhold hold 0 dc $noise_vctrl ac 1
rhold hold cpout $hold_ohms noisy=0
vpark park 0 0
vhiz hiz 0 0
vup up_src 0 {vdd}
vupb upb_src 0 0
vdn dn_src 0 {vdd}
vdnb dnb_src 0 0
$(pump_drivers)
.control
$(write_waves)
noise v(cpout,hold) vhold dec 5 1k 1g
setplot noise1
wrdata noise_pump.dat onoise_spectrum
.endc
.end
DECK
}

# filter voltage noise at vctrl, the pump side open and vctrl held at the lock point through 1 GOhm
filter_noise_deck() {
  cat > noise_filter.sp <<DECK
filter noise at the lock point
$(deck_head)
vsup vdd 0 {vdd}
viso iso 0 0
vhold hold 0 dc $noise_vctrl ac 1
rhold hold vctrl 1g noisy=0
xfilter vdd 0 cpout vctrl iso filter
.control
$(write_waves)
noise v(vctrl) vhold dec 5 1k 1g
setplot noise1
wrdata noise_filter.dat onoise_spectrum
.endc
.end
DECK
}

# a copy of cell $1 from the run's netlist as $1_probe, with the internal nodes $2... as extra
# ports, so that a bench can hold them
probe_cell() {
  local cell=$1
  shift
  sed -n "/^\.subckt $cell /,/^\.ends/p" "$SIGNOFF_NETLIST" \
    | sed -e "1s/^\.subckt $cell /.subckt ${cell}_probe /" -e "1s/\$/ $*/" -e "\$s/.*/.ends ${cell}_probe/"
}

# a node held at mid-rail through the noiseless hold resistor while its stage's input stands at
# the value after the edge, so the hold takes the current that slews the node; .noise of that
# current and its value are written as $1.dat and echoed as current_$1. Arguments: name, node.
held_node() {
  echo "vhold_$1 hold_$1 0 dc {vdd/2} ac 1"
  echo "rhold_$1 hold_$1 $2 $hold_ohms noisy=0"
}

held_noise() {
  cat <<CONTROL
op
let current = i(vhold_$1)
echo "current_$1 = \$&current"
destroy all
noise v($2,hold_$1) vhold_$1 dec 10 1k 100g
setplot noise1
wrdata $1.dat onoise_spectrum
setplot const
destroy all
CONTROL
}

# DTC at code 127, its longest and slowest ramp: the ramp held for its noise, and a copy driven by
# a kit buffer for the edge times, again with the supply 10 mV above and below. The driver and
# the loads share the DTC's supply, as the retimer and PFD share vdd in the IP, so the figure is
# the dtc bench's. The first input edge loads the code register, so edges are read on the second.
dtc_noise_deck() {
  cat > noise_dtc.sp <<DECK
DTC device noise and supply sensitivity at code 127
$(deck_head)
$(probe_cell dtc ramp)
vsup vdd 0 {vdd}
vbench vddb 0 {vdd}
vdtc vdtc 0 {vdd}
xheld vdd 0 vdd$(rail_bits 127 7) held_out ramp_h dtc_probe
.nodeset $(for ((bit = 0; bit < 7; bit++)); do printf 'v(xheld.bit%d)=%s ' "$bit" "$SIGNOFF_VDD"; done)
cw_held held_out 0 10f $ estimated wire load
$(held_node dtc_ramp ramp_h)
vsrc src 0 pulse(0 {vdd} 0.3n 60p 60p 0.94n 2n)
xdrive fb src vdtc 0 sg13g2_buf_1
xdtc vdtc 0 fb$(rail_bits 127 7 | sed 's/vdd/vdtc/g') fb_dtc dtc
cw_fb_dtc fb_dtc 0 10f $ estimated wire load
xpfd_load pfd_b fb_dtc vdtc 0 sg13g2_inv_1 $ PFD input stage
xbbpd_load bbpd_b fb_dtc vdtc 0 sg13g2_inv_1 $ sampler input stage
.control
$(write_waves)
$(held_noise dtc_ramp ramp_h)
tran 1p 3.5n 0 1p
wrdata noise_dtc_edge.dat v(fb) v(xdtc.ramp) v(fb_dtc)
destroy all
alter vdtc dc = $(supply_offset 10)
tran 1p 3.5n 0 1p
wrdata noise_dtc_high.dat v(fb) v(fb_dtc)
destroy all
alter vdtc dc = $(supply_offset -10)
tran 1p 3.5n 0 1p
wrdata noise_dtc_low.dat v(fb) v(fb_dtc)
.endc
.end
DECK
}

# supply with an offset in mV
supply_offset() {
  printf '%.4f' "$(( $(printf '%.0f' "${SIGNOFF_VDD}e4") + $1 * 10 ))e-4"
}

# PFD input stages on the ref side, which the fb side repeats device for device
pfd_noise_deck() {
  cat > noise_pfd.sp <<DECK
PFD device noise
$(deck_head)
$(probe_cell pfd refb refi)
vsup vdd 0 {vdd}
vbench vddb 0 {vdd}
xheld_refb vdd 0 vdd 0 up_b upb_b dn_b dnb_b refb_b refi_b pfd_probe
$(held_node pfd_refb refb_b)
xheld_refi vdd 0 vdd 0 up_i upb_i dn_i dnb_i refb_i refi_i pfd_probe
$(held_node pfd_refi refi_i)
vrefsrc refsrc 0 pulse(0 {vdd} 1n 60p 60p 3.94n 8n)
vfbsrc fbsrc 0 pulse(0 {vdd} 1.1n 60p 60p 3.94n 8n)
xrefbuf ref refsrc vddb 0 sg13g2_buf_4
xfbbuf fb fbsrc vddb 0 sg13g2_buf_4
xpfd vdd 0 ref fb up upb dn dnb pfd
.control
$(write_waves)
$(held_noise pfd_refb refb_b)
$(held_noise pfd_refi refi_i)
tran 1p 2.5n 0 1p
wrdata noise_pfd_edge.dat v(ref) v(xpfd.refb) v(xpfd.refi)
.endc
.end
DECK
}

# the node's capacitance from the hold's admittance at 100 MHz, written as $1_ac.dat
held_capacitance() {
  cat <<CONTROL
ac dec 1 100meg 1g
let admittance = imag(i(vhold_$1))
wrdata $1_ac.dat admittance
destroy all
CONTROL
}

# MMD retimer's fb driver, which has no input of its own that a bench can reach: fbb held with
# cv_b and resetb standing high, and fb held with fbb standing low, each window from the node's
# capacitance and current. The CML latches and the converter before it are not in the estimate.
retimer_noise_deck() {
  cat > noise_retimer.sp <<DECK
MMD retimer device noise
$(deck_head)
$(probe_cell mmd_retime cv_b fbb resetb)
vsup vdd 0 {vdd}
vbench vddb 0 {vdd}
vbias bias 0 dc {vdd/2}
vhigh high 0 {vdd}
vlow low 0 0
xheld_fbb vdd 0 vdd 0 bias 0 0 0 0 reset_b fb_b high fbb_b high mmd_retime_probe
$(held_node retimer_fbb fbb_b)
xdtc_b dtc_b fb_b vddb 0 sg13g2_inv_2 $ DTC ramp driver, 2 um and 4 um
cw_fb_b fb_b 0 10f $ estimated wire load
xheld_fb vdd 0 vdd 0 bias 0 0 0 0 reset_f fb_f cvb_f low high mmd_retime_probe
$(held_node retimer_fb fb_f)
xdtc_f dtc_f fb_f vddb 0 sg13g2_inv_2 $ DTC ramp driver, 2 um and 4 um
cw_fb_f fb_f 0 10f $ estimated wire load
.control
$(write_waves)
$(held_noise retimer_fbb fbb_b)
$(held_capacitance retimer_fbb)
$(held_noise retimer_fb fb_f)
$(held_capacitance retimer_fb)
.endc
.end
DECK
}

# every noise run at the lock point of the channel, ending in noise.params for dpc_model figures
noise_estimate() {
  local period
  "$model" lock --params "$params" --ratio "$noise_ratio" > noise_lock.txt \
    || fail "no band reaches the noise channel, see $SIGNOFF_DIR/noise_lock.txt"
  noise_band=$(log_value band noise_lock.txt)
  noise_icp=$(log_value icp_code noise_lock.txt)
  noise_vctrl=$(log_value lock_vctrl_v noise_lock.txt)
  noise_trim=$(log_value trim_code trim.txt)

  isf_deck isf_kick outn outp
  isf_deck isf_still dummy 0
  pump_noise_deck
  filter_noise_deck
  dtc_noise_deck
  pfd_noise_deck
  retimer_noise_deck
  simulate_all isf_kick.sp isf_still.sp noise_pump.sp noise_filter.sp noise_dtc.sp noise_pfd.sp noise_retimer.sp

  period=$(noise_period_fs)
  "$noise" isf isf_kick.dat isf_still.dat --kick-fc "$kick_fc" --first "${kick_first_ps}e-12" \
    --spacing "$isf_spacing_s" --kicks "$kick_count" --points isf_points.txt > isf.txt \
    || fail "no ISF from the kick runs, see $SIGNOFF_DIR/isf.txt"
  : > noise_white.txt
  : > noise_flicker.txt
  osc_noise_deck noise_white white "$(( 1000000000000000 / period ))"
  osc_noise_deck noise_flicker flicker
  simulate_all noise_white.sp noise_flicker.sp

  "$noise" oscillator isf_points.txt --white noise_white.txt --flicker noise_flicker.txt --hold-ohms "$hold_ohms" \
    --ratio "$noise_ratio" --f-ref-mhz 125 --params noise_osc.params > noise_osc.txt \
    || fail "no oscillator noise, see $SIGNOFF_DIR/noise_osc.txt"
  "$noise" pump noise_pump.dat --hold-ohms "$hold_ohms" --overlap-ps "$(log_value pfd_overlap_ps pump.txt)" \
    --period 8e-9 --params noise_pump.params > noise_pump.txt || fail "no pump noise, see $SIGNOFF_DIR/noise_pump.txt"
  "$noise" filter noise_filter.dat --params noise_filter.params > noise_filter.txt \
    || fail "no filter noise, see $SIGNOFF_DIR/noise_filter.txt"
  "$noise" edges noise_dtc_edge.dat --vdd "$SIGNOFF_VDD" --name dtc --hold-ohms "$hold_ohms" \
    --stage "v(fb):v(xdtc.ramp):dtc_ramp.dat:$(log_value current_dtc_ramp noise_dtc.log)" --params noise_dtc.params \
    > noise_dtc.txt || fail "no DTC edge noise, see $SIGNOFF_DIR/noise_dtc.txt"
  "$noise" supply noise_dtc_high.dat noise_dtc_low.dat --vdd "$SIGNOFF_VDD" --step-mv 20 --params noise_supply.params \
    > noise_supply.txt || fail "no DTC supply sensitivity, see $SIGNOFF_DIR/noise_supply.txt"
  "$noise" edges noise_pfd_edge.dat --vdd "$SIGNOFF_VDD" --name pfd --hold-ohms "$hold_ohms" --sides 2 \
    --stage "v(ref):v(xpfd.refb):pfd_refb.dat:$(log_value current_pfd_refb noise_pfd.log)" \
    --stage "v(ref):v(xpfd.refi):pfd_refi.dat:$(log_value current_pfd_refi noise_pfd.log)" --params noise_pfd.params \
    > noise_pfd.txt || fail "no PFD edge noise, see $SIGNOFF_DIR/noise_pfd.txt"
  "$noise" edges --vdd "$SIGNOFF_VDD" --name retimer --hold-ohms "$hold_ohms" \
    --held "fbb:retimer_fbb.dat:$(log_value current_retimer_fbb noise_retimer.log):retimer_fbb_ac.dat" \
    --held "fb:retimer_fb.dat:$(log_value current_retimer_fb noise_retimer.log):retimer_fb_ac.dat" \
    --params noise_retimer.params > noise_retimer.txt || fail "no retimer edge noise, see $SIGNOFF_DIR/noise_retimer.txt"
  cat noise_osc.params noise_pump.params noise_filter.params noise_dtc.params noise_supply.params noise_pfd.params \
    noise_retimer.params > noise.params
}
