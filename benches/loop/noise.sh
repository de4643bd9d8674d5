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

# oscillator and its /2 loads at the lock point, with the start-up kick
kicked_oscillator() {
  cat <<NET
vsup vdd 0 {vdd}
vctl vctrl 0 $noise_vctrl
xvco vdd 0 vctrl$(rail_bits "$noise_band" 6) 0 outp outn vco
$(oscillator_loads)
ikick outn outp pulse(0 5m 20p 5p 5p 15p)
NET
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
$(kicked_oscillator)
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

# oscillator and its /2 loads at the lock point with the IP's supply 10 mV above and below, read
# from 3 ns on, after the start-up kick has settled as in the ISF runs
pushing_deck() {
  cat > noise_pushing.sp <<DECK
oscillator supply pushing at the lock point
$(deck_head)
$(kicked_oscillator)
$(divider_start)
.control
$(write_waves)
alter vsup dc = $(supply_offset 10)
tran 0.5p 8n 0 0.67p
let tank = v(outp) - v(outn)
wrdata noise_pushing_high.dat tank
destroy all
alter vsup dc = $(supply_offset -10)
tran 0.5p 8n 0 0.67p
let tank = v(outp) - v(outn)
wrdata noise_pushing_low.dat tank
.endc
.end
DECK
}

# the same with a DC current into both tank nodes cm_step_ua above and below zero, for the
# oscillator's common-mode sensitivity; read from 3 ns on as the pushing runs, over 22 cycles
cm_step_ua=20

common_deck() {
  cat > noise_common.sp <<DECK
oscillator common-mode sensitivity at the lock point
$(deck_head)
$(kicked_oscillator)
icommon_p 0 outp dc 0
icommon_n 0 outn dc 0
$(divider_start)
.control
$(write_waves)
alter icommon_p dc = ${cm_step_ua}u
alter icommon_n dc = ${cm_step_ua}u
tran 0.5p 6n 0 0.67p
let tank = v(outp) - v(outn)
wrdata noise_common_high.dat tank
destroy all
alter icommon_p dc = -${cm_step_ua}u
alter icommon_n dc = -${cm_step_ua}u
tran 0.5p 6n 0 0.67p
let tank = v(outp) - v(outn)
wrdata noise_common_low.dat tank
.endc
.end
DECK
}

# .noise of the oscillator's common-mode current at each bias point of the still run, without the
# coil, which carries no common-mode current. Two bench gains of one half sum the current through
# the two hold resistors, so the output is the current into each node times the hold resistance.
common_noise_deck() {
  local phase vp vn rest k=0
  {
    cat <<DECK
oscillator common-mode noise at the cycle's bias points
$(deck_head)
vsup vdd 0 {vdd}
vctl vctrl 0 $noise_vctrl
xvco vdd 0 vctrl$(rail_bits "$noise_band" 6) 0 outp outn vco
vholdp holdp 0 dc 0.6 ac 1
vholdn holdn 0 dc 0.6
rholdp holdp outp $hold_ohms noisy=0
rholdn holdn outn $hold_ohms noisy=0
esum_p half_p 0 outp holdp 0.5
esum_n common half_p outn holdn 0.5
DECK
    echo ".control"
    write_waves
    while read -r phase vp vn rest; do
      [ "$phase" = phase ] && continue
      echo "alter vholdp dc = $vp"
      echo "alter vholdn dc = $vn"
      echo "noise v(common) vholdp dec 5 1k 1g"
      echo "setplot noise1"
      echo "wrdata noise_common_$k.dat onoise_spectrum"
      echo "setplot const"
      echo "destroy all"
      echo "$phase noise_common_$k.dat" >> noise_common.txt
      k=$((k + 1))
    done < isf_points.txt
    echo ".endc"
    echo ".end"
  } > noise_common_points.sp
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
wrdata noise_dtc_edge.dat v(fb) v(xdtc.ramp) v(xdtc.sharp1) v(xdtc.sharp2) v(fb_dtc)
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

# A stage whose node is held at mid-rail while its input is held at the level it had when the node
# crossed in the edge run, read from the log $2 of dpc_noise levels. Arguments: name, levels log,
# node, input.
held_stage() {
  echo "vlevel_$1 level_$1 0 dc $(log_value "level_$3_$4" "$2")"
  held_node "$1" "hold_node_$1"
}

# DTC sharpener stages at code 127. The ramp is still 0.48 V from its rail at slow when sharp1
# switches, so each input is held where the edge run had it, not at its rail.
dtc_stage_deck() {
  local bits
  bits=$(rail_bits 127 7)
  cat > noise_dtc_stages.sp <<DECK
DTC sharpener device noise at code 127
$(deck_head)
$(probe_cell dtc ramp sharp1 sharp2)
vsup vdd 0 {vdd}
$(held_stage dtc_sharp1 noise_dtc_levels.txt xdtc_sharp1 xdtc_ramp)
xsharp1 vdd 0 vdd$bits out_1 level_dtc_sharp1 hold_node_dtc_sharp1 sharp2_1 dtc_probe
$(held_stage dtc_sharp2 noise_dtc_levels.txt xdtc_sharp2 xdtc_sharp1)
xsharp2 vdd 0 vdd$bits out_2 ramp_2 level_dtc_sharp2 hold_node_dtc_sharp2 dtc_probe
$(held_stage dtc_out noise_dtc_levels.txt fb_dtc xdtc_sharp2)
xout vdd 0 vdd$bits hold_node_dtc_out ramp_3 sharp1_3 level_dtc_out dtc_probe
.control
$(write_waves)
$(held_noise dtc_sharp1 hold_node_dtc_sharp1)
$(held_noise dtc_sharp2 hold_node_dtc_sharp2)
$(held_noise dtc_out hold_node_dtc_out)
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
wrdata noise_pfd_edge.dat v(ref) v(xpfd.refb) v(xpfd.refi) v(xpfd.upx) v(xpfd.upy) v(xpfd.upq) v(xpfd.upn) v(up)
.endc
.end
DECK
}

# PFD flip-flop stages on the ref side up to up, each input held where the edge run had it. The
# fb side repeats them, and upb follows upq through the pass gate and upt, one stage more.
pfd_stage_deck() {
  cat > noise_pfd_stages.sp <<DECK
PFD flip-flop device noise
$(deck_head)
$(probe_cell pfd refi upx upy upq upn)
vsup vdd 0 {vdd}
$(held_stage pfd_upy noise_pfd_levels.txt xpfd_upy xpfd_refi)
vlevel_pfd_upx level_pfd_upx 0 dc $(log_value level_xpfd_upy_xpfd_upx noise_pfd_levels.txt)
xupy vdd 0 vdd 0 up_1 upb_1 dn_1 dnb_1 level_pfd_upy level_pfd_upx hold_node_pfd_upy upq_1 upn_1 pfd_probe
$(held_stage pfd_upq noise_pfd_levels.txt xpfd_upq xpfd_upy)
xupq vdd 0 vdd 0 up_2 upb_2 dn_2 dnb_2 refi_2 upx_2 level_pfd_upq hold_node_pfd_upq upn_2 pfd_probe
$(held_stage pfd_upn noise_pfd_levels.txt xpfd_upn xpfd_upq)
xupn vdd 0 vdd 0 up_3 upb_3 dn_3 dnb_3 refi_3 upx_3 upy_3 level_pfd_upn hold_node_pfd_upn pfd_probe
$(held_stage pfd_up noise_pfd_levels.txt up xpfd_upn)
xup vdd 0 vdd 0 hold_node_pfd_up upb_4 dn_4 dnb_4 refi_4 upx_4 upy_4 upq_4 level_pfd_up pfd_probe
.control
$(write_waves)
$(held_noise pfd_upy hold_node_pfd_upy)
$(held_noise pfd_upq hold_node_pfd_upq)
$(held_noise pfd_upn hold_node_pfd_upn)
$(held_noise pfd_up hold_node_pfd_up)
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

# MMD retimer's converter and fb driver, which have no input of their own that a bench can reach:
# cv_out held with the slave latch standing after the edge, cv_b held with cv_out standing low in
# the same state, fbb held with cv_b and resetb standing high, and fb held with fbb standing low,
# each window from the node's capacitance and current. The master is driven to rails through two
# ports because an operating point finds the latch at its balanced point, even from a nodeset. The
# converter's tail takes its bias from a first MMD cell, as in the divider. The CML latches are held
# in noise_mmd_clock.sp.
retimer_noise_deck() {
  cat > noise_retimer.sp <<DECK
MMD retimer device noise
$(deck_head)
$(probe_cell mmd_retime cv_b fbb resetb cv_out master_p master_n)
vsup vdd 0 {vdd}
vbench vddb 0 {vdd}
vclock clock 0 dc {vdd-0.2}
xbias vdd 0 clock clock 0 0 0 cell_out cell_p cell_n bias mmd_cml
vhigh high 0 {vdd}
vlow low 0 0
xheld_cvout vdd 0 vdd 0 bias 0 0 0 0 reset_o fb_o cvb_o fbb_o high cvout_o low high mmd_retime_probe
$(held_node retimer_cvout cvout_o)
xheld_cvb vdd 0 vdd 0 bias 0 0 0 0 reset_c fb_c cvb_c fbb_c high cvout_c low high mmd_retime_probe
$(held_node retimer_cvb cvb_c)
xheld_fbb vdd 0 vdd 0 bias 0 0 0 0 reset_b fb_b high fbb_b high cvout_b masterp_b mastern_b mmd_retime_probe
$(held_node retimer_fbb fbb_b)
xdtc_b dtc_b fb_b vddb 0 sg13g2_inv_2 $ DTC ramp driver, 2 um and 4 um
cw_fb_b fb_b 0 10f $ estimated wire load
xheld_fb vdd 0 vdd 0 bias 0 0 0 0 reset_f fb_f cvb_f low high cvout_f masterp_f mastern_f mmd_retime_probe
$(held_node retimer_fb fb_f)
xdtc_f dtc_f fb_f vddb 0 sg13g2_inv_2 $ DTC ramp driver, 2 um and 4 um
cw_fb_f fb_f 0 10f $ estimated wire load
.control
$(write_waves)
$(held_noise retimer_cvout cvout_o)
$(held_capacitance retimer_cvout)
$(held_noise retimer_cvb cvb_c)
$(held_capacitance retimer_cvb)
$(held_noise retimer_fbb fbb_b)
$(held_capacitance retimer_fbb)
$(held_noise retimer_fb fb_f)
$(held_capacitance retimer_fb)
.endc
.end
DECK
}

# A CML pair held balanced at its crossing: both outputs go through 1 H to the pair's common level
# there. The holds carry the slewing current at the operating point but leave the outputs free
# from well below 10 kHz, so .noise gives the pair's own differential output voltage.
# Arguments: name, output p, output n, levels log, common level's name.
held_pair() {
  echo "vcommon_$1 common_$1 0 dc $(log_value "$5" "$4") ac 1"
  echo "lhold_$1_p common_$1 $2 1"
  echo "lhold_$1_n common_$1 $3 1"
}

pair_noise() {
  cat <<CONTROL
noise v($2,$3) vcommon_$1 dec 10 1k 100g
setplot noise1
wrdata $1.dat onoise_spectrum
setplot const
destroy all
CONTROL
}

# a source at a level of the log. Arguments: node, levels log, level's name.
level_source() {
  echo "vlevel_$1 $1 0 dc $(log_value "$3" "$2")"
}

# The /2's output latch at an ip crossing of the chain run, its clock devices and the q latch
# outputs at their levels there. The clock gates are reached through a copy with ckp and ckn as ports.
divider_noise_deck() {
  local levels=noise_divider_levels.txt
  cat > noise_divider.sp <<DECK
/2 output latch device noise at its crossing
$(deck_head)
$(probe_cell div2 ckp ckn)
vsup vdd 0 {vdd}
vtank tank 0 0.6
$(level_source divider_ckp $levels level_ip_xdiv2_ckp)
$(level_source divider_ckn $levels level_ip_xdiv2_ckn)
$(level_source divider_qp $levels level_ip_qp)
$(level_source divider_qn $levels level_ip_qn)
xdivider vdd 0 tank tank 0 divider_ip divider_in divider_qp divider_qn divider_ckp divider_ckn div2_probe
$(held_pair divider divider_ip divider_in $levels common_ip)
.control
$(write_waves)
$(pair_noise divider divider_ip divider_in)
.endc
.end
DECK
}

# Output gate's clock path at a rising edge of clk_out in the chain run: the drive pair held
# balanced, then the converter and the inverters each held at mid-rail with their inputs at their
# levels. Each stage has a deck and a copy of the enabled gate of its own, because one deck of all
# six copies needed gmin stepping at every operating point and took half a minute.
gate_nodes="drive_p drive_n convert restore buffer1 buffer2 buffer3 pass"

# Arguments: stage, the stage's sources and copy, its .control lines
gate_stage_deck() {
  local levels=noise_gate_levels.txt
  cat > "noise_gate_$1.sp" <<DECK
output gate device noise at a rising edge of clk_out, $1
$(deck_head)
$(probe_cell gate $gate_nodes)
vsup vdd 0 {vdd}
ven en_high 0 {vdd}
$(level_source drive_ip $levels level_xgate_drive_p_ip)
$(level_source drive_in $levels level_xgate_drive_p_in)
$2
.control
$(write_waves)
$3
.endc
.end
DECK
}

gate_noise_decks() {
  local levels=noise_gate_levels.txt copy="drive_ip drive_in en_high 0 0 0"
  gate_stage_deck drive "xdrive vdd 0 $copy out drive_p drive_n convert restore buffer1 buffer2 buffer3 pass gate_probe
$(held_pair gate_drive drive_p drive_n $levels common_xgate_drive_p)" "$(pair_noise gate_drive drive_p drive_n)"
  gate_stage_deck convert "$(level_source convert_p $levels level_xgate_convert_xgate_drive_p)
$(level_source convert_n $levels level_xgate_convert_xgate_drive_n)
xconvert vdd 0 $copy out convert_p convert_n hold_node_gate_convert restore buffer1 buffer2 buffer3 pass gate_probe
$(held_node gate_convert hold_node_gate_convert)" "$(held_noise gate_convert hold_node_gate_convert)"
  gate_stage_deck buffer1 "$(level_source buffer1_convert $levels level_xgate_buffer1_xgate_convert)
$(level_source buffer1_restore $levels level_xgate_buffer1_xgate_restore)
xbuffer1 vdd 0 $copy out drive_p drive_n buffer1_convert buffer1_restore hold_node_gate_buffer1 buffer2 buffer3 pass gate_probe
$(held_node gate_buffer1 hold_node_gate_buffer1)" "$(held_noise gate_buffer1 hold_node_gate_buffer1)"
  gate_stage_deck buffer2 "$(level_source buffer2_input $levels level_xgate_buffer2_xgate_buffer1)
xbuffer2 vdd 0 $copy out drive_p drive_n convert restore buffer2_input hold_node_gate_buffer2 buffer3 pass gate_probe
$(held_node gate_buffer2 hold_node_gate_buffer2)" "$(held_noise gate_buffer2 hold_node_gate_buffer2)"
  gate_stage_deck buffer3 "$(level_source buffer3_input $levels level_xgate_buffer3_xgate_buffer2)
$(level_source buffer3_pass $levels level_xgate_buffer3_xgate_pass)
xbuffer3 vdd 0 $copy out drive_p drive_n convert restore buffer1 buffer3_input hold_node_gate_buffer3 buffer3_pass gate_probe
$(held_node gate_buffer3 hold_node_gate_buffer3)" "$(held_noise gate_buffer3 hold_node_gate_buffer3)"
  gate_stage_deck out "$(level_source out_input $levels level_clk_out_xgate_buffer3)
xout vdd 0 $copy hold_node_gate_out drive_p drive_n convert restore buffer1 buffer2 out_input pass gate_probe
$(held_node gate_out hold_node_gate_out)" "$(held_noise gate_out hold_node_gate_out)"
}

# MMD clock path: the first cell's clock buffer at its crossing, and the retimer's master and slave
# latches at their crossings before the last fb rise, each with its clock and data at their levels
# there. At slow the slave follows the master about 40 ps later, before its own clock has crossed,
# so both latches set the fb edge. The retimer copies take their bias from a first cell, as in the
# divider.
mmd_clock_noise_deck() {
  local buffer=noise_mmd_clock_levels.txt latches=noise_retimer_levels.txt
  cat > noise_mmd_clock.sp <<DECK
MMD clock buffer and retimer latch device noise at their crossings
$(deck_head)
$(probe_cell mmd_cml buffer_p buffer_n)
$(probe_cell mmd_retime master_p master_n slave_p slave_n retimed retimed_b)
vsup vdd 0 {vdd}
$(level_source buffer_ckp $buffer level_xmmd_x1_buffer_p_ip)
$(level_source buffer_ckn $buffer level_xmmd_x1_buffer_p_in)
xbuffer vdd 0 buffer_ckp buffer_ckn 0 0 0 out_b clock_p_b clock_n_b bias_b buffer_p buffer_n mmd_cml_probe
$(held_pair mmd_clock buffer_p buffer_n $buffer common_xmmd_x1_buffer_p)
vclock clock 0 dc {vdd-0.2}
xbias vdd 0 clock clock 0 0 0 cell_out cell_p cell_n bias mmd_cml
$(level_source slave_clock_p $latches level_xmmd_x5_slave_p_xmmd_clock_p)
$(level_source slave_clock_n $latches level_xmmd_x5_slave_p_xmmd_clock_n)
$(level_source slave_master_p $latches level_xmmd_x5_slave_p_xmmd_x5_master_p)
$(level_source slave_master_n $latches level_xmmd_x5_slave_p_xmmd_x5_master_n)
xslave vdd 0 slave_clock_p slave_clock_n bias 0 0 0 0 reset_s fb_s slave_master_p slave_master_n slave_p slave_n retimed_s retimed_b_s \
  mmd_retime_probe
$(held_pair retimer_slave slave_p slave_n $latches common_xmmd_x5_slave_p)
$(level_source master_clock_p $latches level_xmmd_x5_master_p_xmmd_clock_p)
$(level_source master_clock_n $latches level_xmmd_x5_master_p_xmmd_clock_n)
$(level_source master_retimed $latches level_xmmd_x5_master_p_xmmd_x5_retimed)
$(level_source master_retimed_b $latches level_xmmd_x5_master_p_xmmd_x5_retimed_b)
xmaster vdd 0 master_clock_p master_clock_n bias 0 0 0 0 reset_m fb_m master_p master_n slave_p_m slave_n_m master_retimed \
  master_retimed_b mmd_retime_probe
$(held_pair retimer_master master_p master_n $latches common_xmmd_x5_master_p)
.control
$(write_waves)
$(pair_noise mmd_clock buffer_p buffer_n)
$(pair_noise retimer_master master_p master_n)
$(pair_noise retimer_slave slave_p slave_n)
.endc
.end
DECK
}

# levels of the /2, gate and MMD clock stages from the chain fit run at the corner
chain_levels() {
  local wave=chain.dat stage gate_stages=()
  for stage in "${gate_chain[@]}"; do gate_stages+=(--stage "$stage"); done
  "$noise" levels $wave --vdd "$SIGNOFF_VDD" --before "v(ip)-v(in)" \
    --stage "v(xdiv2.ckp)-v(xdiv2.ckn):v(ip)-v(in):v(qp):v(qn)" > noise_divider_levels.txt \
    || fail "no /2 levels, see $SIGNOFF_DIR/noise_divider_levels.txt"
  "$noise" levels $wave --vdd "$SIGNOFF_VDD" --before "v(clk_out)" "${gate_stages[@]}" > noise_gate_levels.txt \
    || fail "no gate levels, see $SIGNOFF_DIR/noise_gate_levels.txt"
  "$noise" levels $wave --vdd "$SIGNOFF_VDD" --before "v(xmmd.x1.buffer_p)-v(xmmd.x1.buffer_n)" \
    --stage "v(ip)-v(in):v(xmmd.x1.buffer_p)-v(xmmd.x1.buffer_n)" > noise_mmd_clock_levels.txt \
    || fail "no MMD clock levels, see $SIGNOFF_DIR/noise_mmd_clock_levels.txt"
  "$noise" levels $wave --vdd "$SIGNOFF_VDD" --before "v(fb)" \
    --stage "v(xmmd.clock_p)-v(xmmd.clock_n):v(xmmd.x5.master_p)-v(xmmd.x5.master_n):v(xmmd.x5.retimed):v(xmmd.x5.retimed_b)" \
    --stage "v(xmmd.clock_p)-v(xmmd.clock_n):v(xmmd.x5.slave_p)-v(xmmd.x5.slave_n):v(xmmd.x5.master_p):v(xmmd.x5.master_n)" \
    > noise_retimer_levels.txt || fail "no retimer latch levels, see $SIGNOFF_DIR/noise_retimer_levels.txt"
}

# /2, gate and MMD clock buffer edges from their held runs and the chain run
chain_edges() {
  local output_hz
  output_hz=$(( noise_word * 125000000 / 65536 ))
  "$noise" edges chain.dat --vdd "$SIGNOFF_VDD" --name divider --hold-ohms "$hold_ohms" --rate "$output_hz" --path output \
    --before "v(ip)-v(in)" --stage "v(xdiv2.ckp)-v(xdiv2.ckn):v(ip)-v(in):divider.dat" --params noise_divider.params \
    > noise_divider.txt || fail "no /2 edge noise, see $SIGNOFF_DIR/noise_divider.txt"
  # the retimer is clocked by the same /2 edge, so the loop sees it as well
  "$noise" edges chain.dat --vdd "$SIGNOFF_VDD" --name divider --hold-ohms "$hold_ohms" --rate 125e6 \
    --before "v(ip)-v(in)" --stage "v(xdiv2.ckp)-v(xdiv2.ckn):v(ip)-v(in):divider.dat" --params noise_divider_fb.params \
    > noise_divider_fb.txt || fail "no /2 edge noise at the retimer, see $SIGNOFF_DIR/noise_divider_fb.txt"
  "$noise" edges chain.dat --vdd "$SIGNOFF_VDD" --name gate --hold-ohms "$hold_ohms" --rate "$output_hz" --path output \
    --before "v(clk_out)" \
    --stage "${gate_chain[0]}:gate_drive.dat" \
    --stage "${gate_chain[1]}:gate_convert.dat:$(log_value current_gate_convert noise_gate_convert.log)" \
    --stage "${gate_chain[2]%:*}:gate_buffer1.dat:$(log_value current_gate_buffer1 noise_gate_buffer1.log)" \
    --stage "${gate_chain[3]}:gate_buffer2.dat:$(log_value current_gate_buffer2 noise_gate_buffer2.log)" \
    --stage "${gate_chain[4]%:*}:gate_buffer3.dat:$(log_value current_gate_buffer3 noise_gate_buffer3.log)" \
    --stage "${gate_chain[5]}:gate_out.dat:$(log_value current_gate_out noise_gate_out.log)" \
    --params noise_gate.params > noise_gate.txt || fail "no gate edge noise, see $SIGNOFF_DIR/noise_gate.txt"
  "$noise" edges chain.dat --vdd "$SIGNOFF_VDD" --name mmd_clock --hold-ohms "$hold_ohms" --rate 125e6 \
    --before "v(xmmd.x1.buffer_p)-v(xmmd.x1.buffer_n)" \
    --stage "v(ip)-v(in):v(xmmd.x1.buffer_p)-v(xmmd.x1.buffer_n):mmd_clock.dat" --params noise_mmd_clock.params \
    > noise_mmd_clock.txt || fail "no MMD clock edge noise, see $SIGNOFF_DIR/noise_mmd_clock.txt"
}

# the gate's clock path from the /2 to clk_out, each stage INPUT:NODE[:more inputs]
gate_chain=(
  "v(ip)-v(in):v(xgate.drive_p)-v(xgate.drive_n)"
  "v(xgate.drive_p)-v(xgate.drive_n):v(xgate.convert)"
  "v(xgate.convert):v(xgate.buffer1):v(xgate.restore)"
  "v(xgate.buffer1):v(xgate.buffer2)"
  "v(xgate.buffer2):v(xgate.buffer3):v(xgate.pass)"
  "v(xgate.buffer3):v(clk_out)"
)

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
  pushing_deck
  common_deck
  simulate_all isf_kick.sp isf_still.sp noise_pump.sp noise_filter.sp noise_dtc.sp noise_pfd.sp noise_retimer.sp \
    noise_pushing.sp noise_common.sp

  period=$(noise_period_fs)
  "$noise" isf isf_kick.dat isf_still.dat --kick-fc "$kick_fc" --first "${kick_first_ps}e-12" \
    --spacing "$isf_spacing_s" --kicks "$kick_count" --points isf_points.txt > isf.txt \
    || fail "no ISF from the kick runs, see $SIGNOFF_DIR/isf.txt"
  : > noise_white.txt
  : > noise_flicker.txt
  : > noise_common.txt
  osc_noise_deck noise_white white "$(( 1000000000000000 / period ))"
  osc_noise_deck noise_flicker flicker
  common_noise_deck
  "$noise" levels noise_dtc_edge.dat --vdd "$SIGNOFF_VDD" --after "v(fb)" --stage "v(xdtc.ramp):v(xdtc.sharp1)" \
    --stage "v(xdtc.sharp1):v(xdtc.sharp2)" --stage "v(xdtc.sharp2):v(fb_dtc)" > noise_dtc_levels.txt \
    || fail "no DTC stage levels, see $SIGNOFF_DIR/noise_dtc_levels.txt"
  "$noise" levels noise_pfd_edge.dat --vdd "$SIGNOFF_VDD" --after "v(ref)" --stage "v(xpfd.refi):v(xpfd.upy)" \
    --stage "v(xpfd.upx):v(xpfd.upy)" --stage "v(xpfd.upy):v(xpfd.upq)" --stage "v(xpfd.upq):v(xpfd.upn)" \
    --stage "v(xpfd.upn):v(up)" > noise_pfd_levels.txt || fail "no PFD stage levels, see $SIGNOFF_DIR/noise_pfd_levels.txt"
  dtc_stage_deck
  pfd_stage_deck
  chain_levels
  divider_noise_deck
  gate_noise_decks
  mmd_clock_noise_deck
  simulate_all noise_white.sp noise_flicker.sp noise_common_points.sp noise_dtc_stages.sp noise_pfd_stages.sp \
    noise_divider.sp noise_gate_{drive,convert,buffer1,buffer2,buffer3,out}.sp noise_mmd_clock.sp

  "$noise" oscillator isf_points.txt --white noise_white.txt --flicker noise_flicker.txt --hold-ohms "$hold_ohms" \
    --ratio "$noise_ratio" --f-ref-mhz 125 --params noise_osc.params > noise_osc.txt \
    || fail "no oscillator noise, see $SIGNOFF_DIR/noise_osc.txt"
  "$noise" common isf_points.txt noise_common_high.dat noise_common_low.dat --flicker noise_common.txt \
    --hold-ohms "$hold_ohms" --step-ua "$((2 * cm_step_ua))" --from 3e-9 --params noise_common.params > noise_common_osc.txt \
    || fail "no oscillator common-mode noise, see $SIGNOFF_DIR/noise_common_osc.txt"
  "$noise" pump noise_pump.dat --hold-ohms "$hold_ohms" --overlap-ps "$(log_value pfd_overlap_ps pump.txt)" \
    --period 8e-9 --params noise_pump.params > noise_pump.txt || fail "no pump noise, see $SIGNOFF_DIR/noise_pump.txt"
  "$noise" filter noise_filter.dat --params noise_filter.params > noise_filter.txt \
    || fail "no filter noise, see $SIGNOFF_DIR/noise_filter.txt"
  "$noise" edges noise_dtc_edge.dat --vdd "$SIGNOFF_VDD" --name dtc --hold-ohms "$hold_ohms" --rate 125e6 --after "v(fb)" \
    --stage "v(fb):v(xdtc.ramp):dtc_ramp.dat:$(log_value current_dtc_ramp noise_dtc.log)" \
    --stage "v(xdtc.ramp):v(xdtc.sharp1):dtc_sharp1.dat:$(log_value current_dtc_sharp1 noise_dtc_stages.log)" \
    --stage "v(xdtc.sharp1):v(xdtc.sharp2):dtc_sharp2.dat:$(log_value current_dtc_sharp2 noise_dtc_stages.log)" \
    --stage "v(xdtc.sharp2):v(fb_dtc):dtc_out.dat:$(log_value current_dtc_out noise_dtc_stages.log)" \
    --params noise_dtc.params > noise_dtc.txt || fail "no DTC edge noise, see $SIGNOFF_DIR/noise_dtc.txt"
  "$noise" supply noise_dtc_high.dat noise_dtc_low.dat --vdd "$SIGNOFF_VDD" --step-mv 20 --params noise_supply.params \
    > noise_supply.txt || fail "no DTC supply sensitivity, see $SIGNOFF_DIR/noise_supply.txt"
  "$noise" edges noise_pfd_edge.dat --vdd "$SIGNOFF_VDD" --name pfd --hold-ohms "$hold_ohms" --rate 125e6 --sides 2 \
    --stage "v(ref):v(xpfd.refb):pfd_refb.dat:$(log_value current_pfd_refb noise_pfd.log)" \
    --stage "v(ref):v(xpfd.refi):pfd_refi.dat:$(log_value current_pfd_refi noise_pfd.log)" --after "v(ref)" \
    --stage "v(xpfd.refi):v(xpfd.upy):pfd_upy.dat:$(log_value current_pfd_upy noise_pfd_stages.log)" \
    --stage "v(xpfd.upy):v(xpfd.upq):pfd_upq.dat:$(log_value current_pfd_upq noise_pfd_stages.log)" \
    --stage "v(xpfd.upq):v(xpfd.upn):pfd_upn.dat:$(log_value current_pfd_upn noise_pfd_stages.log)" \
    --stage "v(xpfd.upn):v(up):pfd_up.dat:$(log_value current_pfd_up noise_pfd_stages.log)" --params noise_pfd.params \
    > noise_pfd.txt || fail "no PFD edge noise, see $SIGNOFF_DIR/noise_pfd.txt"
  "$noise" edges chain.dat --vdd "$SIGNOFF_VDD" --name retimer --hold-ohms "$hold_ohms" --rate 125e6 --before "v(fb)" \
    --stage "v(xmmd.clock_p)-v(xmmd.clock_n):v(xmmd.x5.master_p)-v(xmmd.x5.master_n):retimer_master.dat" \
    --stage "v(xmmd.clock_p)-v(xmmd.clock_n):v(xmmd.x5.slave_p)-v(xmmd.x5.slave_n):retimer_slave.dat" \
    --held "cv_out:retimer_cvout.dat:$(log_value current_retimer_cvout noise_retimer.log):retimer_cvout_ac.dat" \
    --held "cv_b:retimer_cvb.dat:$(log_value current_retimer_cvb noise_retimer.log):retimer_cvb_ac.dat" \
    --held "fbb:retimer_fbb.dat:$(log_value current_retimer_fbb noise_retimer.log):retimer_fbb_ac.dat" \
    --held "fb:retimer_fb.dat:$(log_value current_retimer_fb noise_retimer.log):retimer_fb_ac.dat" \
    --params noise_retimer.params > noise_retimer.txt || fail "no retimer edge noise, see $SIGNOFF_DIR/noise_retimer.txt"
  chain_edges
  "$noise" pushing noise_pushing_high.dat noise_pushing_low.dat --step-mv 20 --from 3e-9 \
    --params noise_pushing.params > noise_pushing.txt || fail "no oscillator pushing, see $SIGNOFF_DIR/noise_pushing.txt"
  cat noise_osc.params noise_pump.params noise_filter.params noise_dtc.params noise_supply.params noise_pfd.params \
    noise_retimer.params noise_pushing.params noise_divider.params noise_divider_fb.params noise_gate.params \
    noise_mmd_clock.params noise_common.params > noise.params
}
