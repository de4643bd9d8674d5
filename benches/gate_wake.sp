gate wake bench: the oscillator, coil and /2 into the output gate and the MMD as in the top level, supply ramp under por at both ends of the output range, park and wake at the upper end

.include ../circuits/vco.sp
.include ../circuits/coil.sp
.include ../circuits/div2.sp
.include ../circuits/mmd_cml.sp
.include ../circuits/mmd_tspc.sp
.include ../circuits/mmd_retime.sp
.include ../circuits/mmd.sp
.include ../circuits/gate.sp

.param edge=40p
* the search runs with a steady supply, por released at 1 ns and the enable low, as in the gate bench;
* the ramp and standby runs set their own values
.param supply_scale=1 ramp=10p por_release=1n en_held=0 standby=0 kick_period=1
.param close_time=10n park_start=14n park_end=24n open_time=84n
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
vsupply vdd 0 pwl(0 {supply_scale*vdd} {ramp} {vdd})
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
* start-up kicks, since the simulator has no noise to start the tank; in the ramp run one every
* 10 ns, so the tank starts once the supply can hold it, and in the standby run one just after wake
ikick outn outp pulse(0 5m 20p 5p 5p 15p {kick_period})
ikick_wake outn outp pulse(0 {5m*standby} 24.1n 5p 5p 15p)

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

* enable: held high through the ramp run; in the standby run high from 3 ns, falling before park as
* the sequencer's close does, and rising again well after wake
ven_hold en_hold 0 {vdd*en_held}
ven_standby en_drive en_hold pwl(0 0 3n 0 {3n+edge} {vdd*standby} {close_time} {vdd*standby} {close_time+edge} 0 {open_time} 0 {open_time+edge} {vdd*standby})
xdriver_en en_drive en vdd 0 driver

vrst rst_drive 0 0
xdriver_rst rst_drive rst vdd 0 driver

vpor por_drive 0 pwl(0 {vdd} {por_release} {vdd} {por_release+edge} 0)
xdriver_por por_drive por vdd 0 driver

vpark park_drive 0 pwl(0 0 {park_start} 0 {park_start+edge} {vdd*standby} {park_end} {vdd*standby} {park_end+edge} 0)
xdriver_park park_drive park vdd 0 driver

xdut vdd_gate 0 ckp ckn en rst por park out gate
cload out 0 200f

.options method=trap
.control
* band and control voltage for each end of the output range, as the loop finds them
* each target is searched MSB first as the logic does, and the outer band of the pair around it is kept
* (k + 1 for 7.32 GHz, k for 7.68 GHz), then the control voltage is set by a secant step in that band
* each trial reads 8 periods of the tank from 1.5 ns after the kick
* a code of 0 or more in searched is the code that the same search ended on in benches/gate_search.sp,
* the oscillator, coil and /2 alone, which benches/gate_wake.sh runs first; -1 searches here
let searched = vector(2)
let searched[0] = -1
let searched[1] = -1
let mid = @vctl[dc]
let targets = vector(2)
let targets[0] = 7.32
let targets[1] = 7.68
let bands = vector(2)
let controls = vector(2)
let which = 0
while which lt 2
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

let which = 0
while which lt 2
  let target = targets[$&which]
  let band = bands[$&which]
  let control = controls[$&which]
  echo "oscillator at $&target GHz in band $&band at vctrl $&control V"
  alterparam band = $&band
  alterparam control = $&control

  * ramp run
  * a coarser step is enough here because por holds the output until the supply has settled
  alterparam supply_scale = 0
  alterparam ramp = 200n
  alterparam por_release = 202n
  alterparam en_held = 1
  alterparam standby = 0
  alterparam kick_period = 10n
  reset
  tran 10p 206n 0 10p
  meas tran supply find v(vdd) at=205n > /dev/null
  let threshold = 0.5*supply
  meas tran clock_first when v(ckp)=v(ckn) rise=1 td=203n > /dev/null
  meas tran clock_last when v(ckp)=v(ckn) rise=9 td=203n > /dev/null
  let period = (clock_last - clock_first)/8
  let high = v(out) gt threshold
  let points = length(high)
  let crossings = floor(mean(abs(high[1,points-1] - high[0,points-2]))*(points-1) + 0.5)
  let shortest = 1e3
  let k = 1
  let last = 0
  while k <= crossings
    meas tran now when v(out)=$&threshold cross=$&k > /dev/null
    if k > 1
      let phase = (now - last)/period*100
      if phase < shortest
        let shortest = phase
      end
    end
    let last = now
    let k = k + 1
  end
  if crossings < 5
    let shortest = 0
  end
  echo "case ramp $&shortest"
  set phase_worst = "$&shortest"

  * standby run, at the upper frequency only
  * park while the gate is closed, then wake with the clock growing back and open again 60 ns later
  if which eq 1
    alterparam supply_scale = 1
    alterparam ramp = 10p
    alterparam por_release = 1n
    alterparam en_held = 0
    alterparam standby = 1
    alterparam kick_period = 1
    reset
    tran 2p 90n 0 2.6p
    meas tran supply find v(vdd) at=5n > /dev/null
    let threshold = 0.5*supply
    * the period after the enable rises again, when the varactors have settled from wake
    meas tran clock_first when v(ckp)=v(ckn) rise=1 td=85n > /dev/null
    meas tran clock_last when v(ckp)=v(ckn) rise=11 td=85n > /dev/null
    let period = (clock_last - clock_first)/10
    meas tran park_current avg i(vgate) from=21n to=23.9n > /dev/null
    let i_gate_park_ua = -park_current*1e6
    echo "i_gate_park_ua = $&i_gate_park_ua"

    * output edges from 3 ns after the close until the enable rises again, counted without a measure so that none can fail
    let high = v(out) gt threshold
    let points = length(high)
    let quiet = (time gt 13e-9)*(time lt 84e-9)
    let change = abs(high[1,points-1] - high[0,points-2])*quiet[1,points-1]
    let park_edges = floor(mean(change)*(points-1) + 0.5)
    echo "park_edges = $&park_edges"

    let crossings = floor(mean(abs(high[1,points-1] - high[0,points-2]))*(points-1) + 0.5)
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
    echo "partial_pulses = $&partial"
    let shortest = 1e3
    let k = 1
    let last = 0
    while k <= crossings
      meas tran now when v(out)=$&threshold cross=$&k > /dev/null
      if k > 1
        let phase = (now - last)/period*100
        if phase < shortest
          let shortest = phase
        end
      end
      let last = now
      let k = k + 1
    end
    * the gate must pass the clock again once the enable rises
    let reopened = time gt 84e-9
    let late_crossings = floor(mean(abs(high[1,points-1] - high[0,points-2])*reopened[1,points-1])*(points-1) + 0.5)
    if late_crossings < 20
      let shortest = 0
    end
    echo "case standby $&shortest"
    if shortest < $phase_worst
      set phase_worst = "$&shortest"
    end
  end

  echo "min_phase_pct = $phase_worst"
  let which = which + 1
end
.endc
.end
