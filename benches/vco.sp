vco testbench, oscillator with coil and divide-by-2 load in the outer bands of the channel range
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include ../circuits/vco.sp
.include ../circuits/coil.sp
.include ../circuits/div2.sp

.options method=trap

vcore vddcore 0 {vdd}
vdiv vdddiv 0 {vdd}
vctl vctrl 0 {vdd/2}

* band code, set from the control block
vband0 band0 0 0
vband1 band1 0 0
vband2 band2 0 0
vband3 band3 0 0
vband4 band4 0 0
vband5 band5 0 0

* park driver of about 500 Ohm
vpark parksrc 0 0
rpark parksrc park 500

xosc vddcore 0 vctrl band0 band1 band2 band3 band4 band5 park outp outn vco
xcoil outp outn 0 coil
xdiv vdddiv 0 outp outn park ip in qp qn div2

* divide-by-2 loads as in the loop benches
cloadip ip 0 25f
cloadin in 0 25f
cloadqp qp 0 15f
cloadqn qn 0 15f

* start-up kicks, since the simulator has no noise to start the tank
ikick outn outp pulse(0 0 0.3n 10p 10p 20p)
ikickfast outn outp pulse(0 5m 20p 5p 5p 15p)
itest outn outp dc 0 ac 1
.ic v(ip)=0.8 v(in)=1.1 v(qp)=1.1 v(qn)=0.8

.control
let supply = @vcore[dc]
let mid = supply / 2

* band search at mid-window
* Each target is searched MSB first as the logic does, so the pair k, k + 1 around it is found.
* The bench keeps the outer band of each pair (k + 1 for 7.32 GHz, k for 7.68 GHz), because the
* logic keeps either one, so every band that a channel can use lies between the two.
let targets = vector(2)
let targets[0] = 7.32
let targets[1] = 7.68
let outer = vector(2)
let which = 0
while which lt 2
  let code = 0
  let weight = 32
  while weight ge 1
    let trial = code + weight
    let rest = trial
    let bit = 0
    while bit lt 6
      let level = (rest - 2 * floor(rest / 2)) * supply
      alter vband$&bit dc = $&level
      let rest = floor(rest / 2)
      let bit = bit + 1
    end
    tran 2p 2.8n 0 2p
    let vdiff = v(outp) - v(outn)
    meas tran tfirst when vdiff=0 rise=1 td=1.5n
    meas tran tlast when vdiff=0 rise=9 td=1.5n
    let fnow = 8 / (tlast - tfirst) / 1e9
    set fnow_text = "$&fnow"
    destroy all
    if $fnow_text gt targets[$&which]
      let code = trial
    end
    let weight = floor(weight / 2)
  end
  if which eq 0 and code lt 63
    let code = code + 1
  end
  let outer[$&which] = code
  let which = which + 1
end

* the lowest band the channels use, then the highest
let which = 0
while which lt 2
  let band = outer[$&which]
  let rest = band
  let bit = 0
  while bit lt 6
    let level = (rest - 2 * floor(rest / 2)) * supply
    alter vband$&bit dc = $&level
    let rest = floor(rest / 2)
    let bit = bit + 1
  end
  set band_text = "$&band"

  * start-up after park, current and swing at mid-window
  alter vctl dc = $&mid
  alter @vpark[pulse] = [ $&supply 0 0.2n 50p 50p 1 2 ]
  alter @ikick[pulse] = [ 0 50u 0.3n 10p 10p 20p ]
  alter @ikickfast[pulse] = [ 0 0 20p 5p 5p 15p ]
  tran 2p 10n 0 2p
  let vdiff = v(outp) - v(outn)
  meas tran icore avg i(vcore) from=8n to=10n
  let i_core_ma = -icore * 1000
  let p_core_mw = i_core_ma * supply
  meas tran vdiffmax max vdiff from=8n to=10n
  meas tran vdiffmin min vdiff from=8n to=10n
  let amp_diff_v = (vdiffmax - vdiffmin) / 2
  let threshold = 0.9 * amp_diff_v
  meas tran tup when vdiff=$&threshold rise=1
  let startup_ns = (tup - 0.2e-9) * 1e9
  set i_core_text = "$&i_core_ma"
  set p_core_text = "$&p_core_mw"
  set amp_text = "$&amp_diff_v"
  set startup_text = "$&startup_ns"
  destroy all

  * local gain from 13 points across the window
  * each run starts from the operating point with park low and a strong kick, because the varactor
  * gates take tens of nanoseconds to settle after park is released
  alter @vpark[pulse] = [ 0 0 0 50p 50p 1 2 ]
  alter @ikick[pulse] = [ 0 0 0.3n 10p 10p 20p ]
  alter @ikickfast[pulse] = [ 0 5m 20p 5p 5p 15p ]
  let step = (supply - 0.6) / 12
  let freqs = vector(13)
  let point = 0
  while point lt 13
    let vc = 0.3 + point * step
    alter vctl dc = $&vc
    tran 2p 2.8n 0 2p
    let vdiff = v(outp) - v(outn)
    meas tran tfirst when vdiff=0 rise=1 td=1.5n
    meas tran tlast when vdiff=0 rise=9 td=1.5n
    let fnow = 8 / (tlast - tfirst) / 1e9
    set fnow_text = "$&fnow"
    destroy all
    let freqs[$&point] = $fnow_text
    let point = point + 1
  end

  * supply pushing at mid-window
  * The oscillator and its divide-by-2 share the IP's supply, and the band lines come from logic on
  * the same supply, so all of them move together.
  alter vctl dc = $&mid
  let pushed = vector(2)
  let side = 0
  while side lt 2
    let moved = supply + (2 * side - 1) * 0.01
    alter vcore dc = $&moved
    alter vdiv dc = $&moved
    let rest = band
    let bit = 0
    while bit lt 6
      let level = (rest - 2 * floor(rest / 2)) * moved
      alter vband$&bit dc = $&level
      let rest = floor(rest / 2)
      let bit = bit + 1
    end
    tran 2p 4n 0 2p
    let vdiff = v(outp) - v(outn)
    meas tran tfirst when vdiff=0 rise=1 td=1.5n
    meas tran tlast when vdiff=0 rise=17 td=1.5n
    let fnow = 16 / (tlast - tfirst) / 1e9
    set fnow_text = "$&fnow"
    destroy all
    let pushed[$&side] = $fnow_text
    let side = side + 1
  end
  alter vcore dc = $&supply
  alter vdiv dc = $&supply
  let rest = band
  let bit = 0
  while bit lt 6
    let level = (rest - 2 * floor(rest / 2)) * supply
    alter vband$&bit dc = $&level
    let rest = floor(rest / 2)
    let bit = bit + 1
  end
  let pushing = (pushed[1] - pushed[0]) / 0.02 * 1000

  * start-up loop gain, pair transconductance over the loss left at resonance
  op
  let gm_pairs = (@n.xosc.xnmos1.nsg13_lv_nmos[gm] + @n.xosc.xpmos1.nsg13_lv_pmos[gm]) / 2
  set gm_text = "$&gm_pairs"
  ac lin 601 6g 9g
  let admittance = 1 / (v(outp) - v(outn))
  let susceptance = imag(admittance)
  let conductance = real(admittance)
  meas ac f_resonance when susceptance=0
  meas ac g_net find conductance at=f_resonance
  let loop_gain = $gm_text / (g_net + $gm_text)
  set loop_gain_text = "$&loop_gain"
  destroy all

  let gains = vector(12)
  let index = 0
  while index lt 12
    let next = index + 1
    let gains[$&index] = (freqs[$&next] - freqs[$&index]) / step * 1000
    let index = index + 1
  end
  let kvco_mid = (gains[5] + gains[6]) / 2
  let kvco_flat = gains[0]
  let kvco_steep = gains[0]
  let near_flat = gains[4]
  let near_steep = gains[4]
  let index = 0
  while index lt 12
    if abs(gains[$&index]) lt abs(kvco_flat)
      let kvco_flat = gains[$&index]
    end
    if abs(gains[$&index]) gt abs(kvco_steep)
      let kvco_steep = gains[$&index]
    end
    if index ge 4 and index le 7
      if abs(gains[$&index]) lt abs(near_flat)
        let near_flat = gains[$&index]
      end
      if abs(gains[$&index]) gt abs(near_steep)
        let near_steep = gains[$&index]
      end
    end
    let index = index + 1
  end
  let window_ratio = kvco_flat / kvco_mid
  let near_mid_spread = near_steep / near_flat
  let kvco_chord = (freqs[12] - freqs[0]) / (step * 12) * 1000

  let f_window_low = freqs[0]
  let f_window_mid = freqs[6]
  let f_window_high = freqs[12]
  echo "band = $band_text"
  echo "f_ghz_at_0p3 = $&f_window_low"
  echo "f_ghz_at_mid = $&f_window_mid"
  echo "f_ghz_at_window_high = $&f_window_high"
  echo "kvco_mhz_per_v = $&kvco_mid"
  echo "kvco_flat_mhz_per_v = $&kvco_flat"
  echo "kvco_steep_mhz_per_v = $&kvco_steep"
  echo "kvco_near_mid_flat_mhz_per_v = $&near_flat"
  echo "kvco_near_mid_steep_mhz_per_v = $&near_steep"
  echo "kvco_window_ratio = $&window_ratio"
  echo "kvco_near_mid_spread = $&near_mid_spread"
  echo "kvco_chord_mhz_per_v = $&kvco_chord"
  echo "pushing_mhz_per_v = $&pushing"
  echo "i_core_ma = $i_core_text"
  echo "p_core_mw = $p_core_text"
  echo "amp_diff_v = $amp_text"
  echo "startup_ns = $startup_text"
  echo "startup_loop_gain = $loop_gain_text"
  let which = which + 1
end
.endc
.end
