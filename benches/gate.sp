gate bench: div2 into the output gate, enable and reset swept across the clock phase, supply ramp under por

.include ../circuits/div2.sp
.include ../circuits/gate.sp

.param period=266.667p edge=40p
.param sweep=1 supply_start={vdd} ramp=10p por_release=1n
.param en_start=2n en_step={6.05*period} steady_start=34.5n rst_start=39.5n rst_step={7.1*period}

* logic driver, a small standard-cell buffer
.subckt driver in out vdd vss
xm1 mid in vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xm2 mid in vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xm3 out mid vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xm4 out mid vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
.ends

* supplies
vsupply vdd 0 pwl(0 {supply_start} {ramp} {vdd})
vgate vdd_gate vdd 0
vdivider vdd_divider vdd 0

* oscillator, tank-like drive through half the tank resistance
vclockp clock_source_p 0 sin(0.56 0.58 7.5g)
vclockn clock_source_n 0 sin(0.56 -0.58 7.5g)
rclockp clock_source_p clock_p 120
rclockn clock_source_n clock_n 120
xdivider vdd_divider 0 clock_p clock_n 0 ckp ckn qp qn div2
* mmd first cell on the q outputs
cqp qp 0 20f
cqn qn 0 20f

* enable: 20 pulses, each 1/20 of a period later in the clock, then held high
* the falling edges stand for the watchdog closing the gate on reference loss, which is asynchronous to the output clock
ven_hold en_hold 0 {vdd*(1-sweep)}
ven_pulses en_pulses en_hold pulse(0 {vdd*sweep} {en_start} {edge} {edge} {3*period} {en_step} 20)
ven_steady en_drive en_pulses pwl(0 0 {steady_start} 0 {steady_start+edge} {vdd*sweep})
xdriver_en en_drive en vdd 0 driver

* reset: 10 pulses of two periods, each 1/10 of a period later
vrst rst_drive 0 pulse(0 {vdd*sweep} {rst_start} {edge} {edge} {2*period} {rst_step} 10)
xdriver_rst rst_drive rst vdd 0 driver

vpor por_drive 0 pwl(0 {vdd} {por_release} {vdd} {por_release+edge} 0)
xdriver_por por_drive por vdd 0 driver

xdut vdd_gate 0 ckp ckn en rst por out gate
cload out 0 200f

.options method=trap
.control
set cases = ( en_rising en_falling rst )
let needed = vector(3)
let needed[0] = 20
let needed[1] = 20
let needed[2] = 10

* sweep run
tran 2p 59n 0 2.6p
meas tran supply find v(vdd) at=36n > /dev/null
let threshold = 0.5*supply
meas tran clock_first when v(ckp)=v(ckn) rise=1 td=36.2n > /dev/null
meas tran clock_last when v(ckp)=v(ckn) rise=11 td=36.2n > /dev/null
let period = (clock_last - clock_first)/10
meas tran supply_current avg i(vgate) from=$&clock_first to=$&clock_last > /dev/null
let gate_current = -supply_current*1e3
echo "i_gate_ma = $&gate_current"
meas tran divider_current avg i(vdivider) from=$&clock_first to=$&clock_last > /dev/null
let divider_current_ma = -divider_current*1e3
echo "i_div2_ma = $&divider_current_ma"

let high = v(out) gt threshold
let points = length(high)
let change = abs(high[1,points-1] - high[0,points-2])
let crossings = floor(mean(change)*(points-1) + 0.5)
let late = time[1,points-1] gt 34.8e-9
let late_crossings = floor(mean(change*late)*(points-1) + 0.5)

* delay of the first pulse after the steady enable, found through the gated stage because it exceeds a period
if late_crossings > 0
  meas tran gated_rise when v(xdut.gated_p)=v(xdut.gated_n) rise=1 td=34.8n > /dev/null
  let launch_search = gated_rise - 0.75*period
  meas tran clock_edge when v(ckp)=v(ckn) rise=1 td=$&launch_search > /dev/null
  meas tran out_rise when v(out)=$&threshold rise=1 td=$&gated_rise > /dev/null
  let gate_delay = (out_rise - clock_edge)*1e12
  echo "gate_delay_ps = $&gate_delay"
end

* shortest phase of each case
* a case with too few phases reports 0, so a gate that never opens fails
let shortest = vector(3) + 1e3
let count = vector(3)
let en_start = 2e-9
let en_step = 6.05*period
let rst_start = 39.5e-9
let k = 1
let last = 0
while k <= crossings
  meas tran now when v(out)=$&threshold cross=$&k > /dev/null
  if k > 1
    let phase = (now - last)/period*100
    let case = -1
    if last >= rst_start
      let case = 2
    else
      if last >= en_start
        let offset = last - en_start - floor((last - en_start)/en_step)*en_step
        let case = 1
        if offset < 4.5*period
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
  end
  let last = now
  let k = k + 1
end

let index = 0
foreach name $cases
  let value = shortest[index]
  if count[index] < needed[index]
    let value = 0
  end
  echo "case $name"
  echo "min_phase_pct = $&value"
  let index = index + 1
end

* ramp run
* a coarser step is enough here because por holds the output until the supply has settled
alterparam sweep=0
alterparam supply_start=0
alterparam ramp=200n
alterparam por_release=202n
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
echo "case ramp"
echo "min_phase_pct = $&shortest"
.endc
.end
