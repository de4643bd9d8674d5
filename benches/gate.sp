gate bench: the oscillator, coil and /2 into the output gate and the MMD as in the top level, at both ends of the output range, enable and reset swept across the clock phase

.include ../circuits/vco.sp
.include ../circuits/coil.sp
.include ../circuits/div2.sp
.include ../circuits/mmd_cml.sp
.include ../circuits/mmd_tspc.sp
.include ../circuits/mmd_retime.sp
.include ../circuits/mmd.sp
.include ../circuits/gate.sp

.param period=273p edge=40p
.param en_start=8n en_step={6.05*period} steady_start={en_start+20*en_step+8*period}
.param rst_start={steady_start+24*period} rst_step={7.0833*period}
* the shunt gives the TSPC cells of the MMD an operating point
.options rshunt=1e10

* logic driver, a small standard-cell buffer
.subckt driver in out vdd vss
xm1 mid in vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xm2 mid in vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xm3 out mid vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xm4 out mid vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
.ends

* supplies, one for the whole IP as in the top level, with a meter on each block
vsupply vdd 0 {vdd}
vgate vdd_gate vdd 0
vdivider vdd_divider vdd 0
voscillator vdd_oscillator vdd 0
vmmd vdd_mmd vdd 0

* control voltage and band code, set from the control block by alterparam
.param band=0 control={vdd/2}
vctl vctrl 0 {control}
vband0 band0 0 {vdd*(band - 2*floor(band/2))}
vband1 band1 0 {vdd*(floor(band/2) - 2*floor(band/4))}
vband2 band2 0 {vdd*(floor(band/4) - 2*floor(band/8))}
vband3 band3 0 {vdd*(floor(band/8) - 2*floor(band/16))}
vband4 band4 0 {vdd*(floor(band/16) - 2*floor(band/32))}
vband5 band5 0 {vdd*(floor(band/32) - 2*floor(band/64))}

* oscillator, coil and /2 wired as in the top level
xoscillator vdd_oscillator 0 vctrl band0 band1 band2 band3 band4 band5 park outp outn vco
xcoil outp outn 0 coil
xdivider vdd_divider 0 outp outn park ckp ckn qp qn div2
* start-up kick, since the simulator has no noise to start the tank
ikick outn outp pulse(0 5m 20p 5p 5p 15p)

* the MMD on the same /2 phase as the gate, dividing by 30
xmmd vdd_mmd 0 ckp ckn p0 p1 vdd vdd restart park fb mmd
xfb_load1 fb_load fb 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xfb_load2 fb_load fb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
cfb_wire fb 0 10f $ estimated wire load
* the /2 and the MMD's CML latches start from a defined state, because with the clock balanced at the operating point each pair sits at its metastable middle
.ic v(ckp)=0.8 v(ckn)=1.1 v(qp)=1.1 v(qn)=0.8
.ic v(xmmd.x1.om_p)=1.1 v(xmmd.x1.om_n)=0.8 v(xmmd.x1.o_p)=1.1 v(xmmd.x1.o_n)=0.8 v(xmmd.x1.pm_p)=1.1 v(xmmd.x1.pm_n)=0.8 v(xmmd.x1.prev_p)=1.1 v(xmmd.x1.prev_n)=0.8
.ic v(xmmd.x5.master_p)=1.1 v(xmmd.x5.master_n)=0.8 v(xmmd.x5.slave_p)=1.1 v(xmmd.x5.slave_n)=0.8
vp0 p0_drive 0 0
vp1 p1_drive 0 {vdd}
vrestart restart_drive 0 pwl(0 {vdd} 1n {vdd} {1n+edge} 0)
xdriver_p0 p0_drive p0 vdd 0 driver
xdriver_p1 p1_drive p1 vdd 0 driver
xdriver_restart restart_drive restart vdd 0 driver

* enable: 20 pulses, each 1/20 of a period later in the clock, then held high
* the first comes 8 ns after the kick, when the tank has grown and settled, as it has long before the logic opens the gate
* the falling edges stand for the watchdog closing the gate on reference loss, which is asynchronous to the output clock
ven_pulses en_pulses 0 pulse(0 {vdd} {en_start} {edge} {edge} {3*period} {en_step} 20)
ven_steady en_drive en_pulses pwl(0 0 {steady_start} 0 {steady_start+edge} {vdd})
xdriver_en en_drive en vdd 0 driver

* reset: 12 pulses of two periods, each 1/12 of a period later
vrst rst_drive 0 pulse(0 {vdd} {rst_start} {edge} {edge} {2*period} {rst_step} 12)
xdriver_rst rst_drive rst vdd 0 driver

vpor por_drive 0 pwl(0 {vdd} 1n {vdd} {1n+edge} 0)
xdriver_por por_drive por vdd 0 driver

vpark park_drive 0 0
xdriver_park park_drive park vdd 0 driver

xdut vdd_gate 0 ckp ckn en rst por park out gate
cload out 0 200f

.options method=trap
.control
set cases = ( en_rising en_falling rst )
* ends of the output range that this run takes, 0 for 7.32 GHz and 1 for 7.68 GHz at the
* oscillator; benches/gate.sh runs each end as a deck of its own, side by side
let first_end = 0
let last_end = 2

* band and control voltage for each end of the output range, as the loop finds them
* each target is searched MSB first as the logic does, and the outer band of the pair around it is kept
* (k + 1 for 7.32 GHz, k for 7.68 GHz), then the control voltage is set by a secant step in that band
* each trial reads 8 periods of the tank from 1.5 ns after the kick
* a code of 0 or more in searched is the code that the same search ended on in benches/gate_search.sp,
* the oscillator, coil and /2 alone, which benches/gate.sh runs first; -1 searches here
let searched = vector(2)
let searched[0] = -1
let searched[1] = -1
let mid = @vctl[dc]
let targets = vector(2)
let targets[0] = 7.32
let targets[1] = 7.68
let bands = vector(2)
let controls = vector(2)
let which = first_end
while which lt last_end
  let code = searched[$&which]
  let weight = 32
  if code ge 0
    let weight = 0
  else
    let code = 0
  end
  while weight ge 1
    let trial = code + weight
    alterparam band = $&trial
    alterparam control = $&mid
    reset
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
  let bands[$&which] = code
  alterparam band = $&code
  let secant = vector(2)
  let side = 0
  while side lt 2
    let vc = mid + 0.1 * side
    alterparam control = $&vc
    reset
    tran 2p 2.8n 0 2p
    let vdiff = v(outp) - v(outn)
    meas tran tfirst when vdiff=0 rise=1 td=1.5n
    meas tran tlast when vdiff=0 rise=9 td=1.5n
    let fnow = 8 / (tlast - tfirst) / 1e9
    set fnow_text = "$&fnow"
    destroy all
    let secant[$&side] = $fnow_text
    let side = side + 1
  end
  let vc = mid + 0.1 * (targets[$&which] - secant[0]) / (secant[1] - secant[0])
  if vc lt 0.3
    let vc = 0.3
  end
  if vc gt 2 * mid - 0.3
    let vc = 2 * mid - 0.3
  end
  let controls[$&which] = vc
  let which = which + 1
end

let which = first_end
while which lt last_end
  let target = targets[$&which]
  let target_period = 2 / (target * 1e9)
  set period_text = "$&target_period"
  let band = bands[$&which]
  let control = controls[$&which]
  echo "oscillator at $&target GHz in band $&band at vctrl $&control V"
  alterparam period = $period_text
  alterparam band = $&band
  alterparam control = $&control
  reset

  * sweep run
  tran 2p 72n 0 2.6p
  meas tran supply find v(vdd) at=30n > /dev/null
  let threshold = 0.5*supply
  meas tran clock_first when v(ckp)=v(ckn) rise=1 td=20n > /dev/null
  meas tran clock_last when v(ckp)=v(ckn) rise=11 td=20n > /dev/null
  let period = (clock_last - clock_first)/10
  let clock_ghz = 1e-9/period
  echo "clk_out at $&clock_ghz GHz"
  * the enable and reset times follow the stimulus period
  let en_start = 8e-9
  let en_step = 6.05*target_period
  let steady_start = en_start + 20*en_step + 8*target_period
  let rst_start = steady_start + 24*target_period
  meas tran supply_current avg i(vgate) from=$&clock_first to=$&clock_last > /dev/null
  let gate_current = -supply_current*1e3
  echo "i_gate_ma = $&gate_current"

  * crossing times
  * out starts low under por, so odd crossings rise and the phase after them is high
  let high = v(out) gt threshold
  let points = length(high)
  let crossings = floor(mean(abs(high[1,points-1] - high[0,points-2]))*(points-1) + 0.5)
  * partial pulses
  * a pulse that goes only part of the way crosses a quarter or three quarters of the supply a different number of times than half of it
  * the count ends at the last point near ground, so an edge cut by the end of the run is not counted
  let complete = (v(out) lt 0.1*supply)*time
  let complete_end = vecmax(complete)
  let counted = time lt complete_end
  let above_half = (v(out) gt threshold)*counted
  let above_low = (v(out) gt 0.25*supply)*counted
  let above_high = (v(out) gt 0.75*supply)*counted
  let half_crossings = floor(mean(abs(above_half[1,points-1] - above_half[0,points-2]))*(points-1) + 0.5)
  let low_crossings = floor(mean(abs(above_low[1,points-1] - above_low[0,points-2]))*(points-1) + 0.5)
  let high_crossings = floor(mean(abs(above_high[1,points-1] - above_high[0,points-2]))*(points-1) + 0.5)
  let partial = (abs(low_crossings - half_crossings) + abs(high_crossings - half_crossings))/2
  set partial_total = "$&partial"
  * a measure that fails keeps its old value, so every edge must come later than the one before
  let edges = vector(crossings + 1)
  let ordered = 1
  let k = 1
  while k <= crossings
    meas tran now when v(out)=$&threshold cross=$&k > /dev/null
    let edges[k] = now
    if k > 1
      if edges[k] <= edges[k-1]
        let ordered = 0
      end
    end
    let k = k + 1
  end

  * latency of the gate, from the steady enable to the first output edge
  let latency = 0
  let k = crossings
  while k >= 1
    if edges[k] > steady_start
      let latency = edges[k] - steady_start
    end
    let k = k - 1
  end

  * shortest phase of each case, steady high share and the first high phase after every opening
  * a phase belongs to the enable's rising edge if it starts within 1.5 periods of the opening that the latency predicts
  * a case with too few phases reports 0, so a gate that never opens fails
  let needed = vector(3)
  let needed[0] = 20
  let needed[1] = 20
  let needed[2] = 12
  let shortest = vector(3) + 1e3
  let count = vector(3)
  let steady_sum = 0
  let steady_count = 0
  let first = vector(crossings + 1)
  let first_count = 0
  let k = 2
  while k <= crossings
    let last = edges[k-1]
    let phase = (edges[k] - last)/period*100
    let case = -1
    if last >= rst_start
      let case = 2
    else
      let shifted = last - en_start - latency + period
      if shifted >= 0
        let offset = shifted - floor(shifted/en_step)*en_step
        let case = 1
        if offset < 2.5*period
          let case = 0
        end
      end
    end
    if case >= 0
      let count[case] = count[case] + 1
      if phase < shortest[case]
        let shortest[case] = phase
      end
    end
    if k - 1 - 2*floor((k - 1)/2) = 1
      if last > steady_start + 9*period
        if edges[k] < rst_start
          let steady_sum = steady_sum + phase
          let steady_count = steady_count + 1
        end
      end
      let low = 1e3
      if k > 2
        let low = (last - edges[k-2])/period*100
      end
      if low > 150
        let first[first_count] = phase
        let first_count = first_count + 1
      end
    end
    let k = k + 1
  end

  let worst = 1e3
  let index = 0
  foreach name $cases
    let value = shortest[index]
    if count[index] < needed[index]
      let value = 0
    end
    if high[0] > 0
      let value = 0
    end
    if ordered = 0
      let value = 0
    end
    echo "case $name $&value"
    if value < worst
      let worst = value
    end
    let index = index + 1
  end

  * 21 openings come from the enable alone, and the steady window holds 15 periods
  let duty = 0
  let first_difference = 100
  if steady_count >= 10
    if first_count >= 21
      let duty = steady_sum/steady_count
      let first_difference = 0
      let k = 0
      while k < first_count
        let difference = abs(first[k] - duty)
        if difference > first_difference
          let first_difference = difference
        end
        let k = k + 1
      end
    end
  end
  if high[0] > 0
    let duty = 0
    let first_difference = 100
  end
  if ordered = 0
    let duty = 0
    let first_difference = 100
  end
  echo "duty_pct = $&duty"
  echo "first_pulse_difference_pct = $&first_difference"
  echo "min_phase_pct = $&worst"
  echo "partial_pulses = $partial_total"
  let which = which + 1
end
.endc
.end
