gate bench: div2 into the output gate at both ends of the output range, enable and reset swept across the clock phase, supply ramp under por, park and wake

.include ../circuits/div2.sp
.include ../circuits/gate.sp

.param frequency=7.32g period={2/frequency} edge=40p
.param sweep=1 supply_scale=1 ramp=10p por_release=1n
.param en_start=2n en_step={6.05*period} steady_start={en_start+20*en_step+8*period}
.param rst_start={steady_start+24*period} rst_step={7.1*period}
.param standby=0 close_time=10n park_start=14n park_end=24n open_time=84n

* logic driver, a small standard-cell buffer
.subckt driver in out vdd vss
xm1 mid in vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xm2 mid in vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xm3 out mid vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xm4 out mid vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
.ends

* supplies
vsupply vdd 0 pwl(0 {supply_scale*vdd} {ramp} {vdd})
vgate vdd_gate vdd 0
vdivider vdd_divider vdd 0

* oscillator, tank-like drive through half the tank resistance
* in the standby run the amplitude dies within 1 ns of park and grows back over 2 ns after it, as the oscillator's does
venvelope envelope 0 pwl(0 1 {park_start} 1 {park_start+1n} {1-standby} {park_end} {1-standby} {park_end+2n} 1)
bclock_p clock_source_p 0 v = 0.56 + 0.58*v(envelope)*sin(2*pi*{frequency}*time)
bclock_n clock_source_n 0 v = 0.56 - 0.58*v(envelope)*sin(2*pi*{frequency}*time)
rclockp clock_source_p clock_p 120
rclockn clock_source_n clock_n 120
xdivider vdd_divider 0 clock_p clock_n 0 ckp ckn qp qn div2
* mmd first cell on the q outputs
cqp qp 0 20f
cqn qn 0 20f

* enable: 20 pulses, each 1/20 of a period later in the clock, then held high
* the falling edges stand for the watchdog closing the gate on reference loss, which is asynchronous to the output clock
* in the standby run the enable is high from 3 ns, falls before park as the sequencer's close does, and rises again well after wake
ven_hold en_hold 0 {vdd*(1-sweep)*(1-standby)}
ven_pulses en_pulses en_hold pulse(0 {vdd*sweep} {en_start} {edge} {edge} {3*period} {en_step} 20)
ven_steady en_steady en_pulses pwl(0 0 {steady_start} 0 {steady_start+edge} {vdd*sweep})
ven_standby en_drive en_steady pwl(0 0 3n 0 {3n+edge} {vdd*standby} {close_time} {vdd*standby} {close_time+edge} 0 {open_time} 0 {open_time+edge} {vdd*standby})
xdriver_en en_drive en vdd 0 driver

* reset: 10 pulses of two periods, each 1/10 of a period later
vrst rst_drive 0 pulse(0 {vdd*sweep} {rst_start} {edge} {edge} {2*period} {rst_step} 10)
xdriver_rst rst_drive rst vdd 0 driver

vpor por_drive 0 pwl(0 {vdd} {por_release} {vdd} {por_release+edge} 0)
xdriver_por por_drive por vdd 0 driver

vpark park_drive 0 pwl(0 0 {park_start} 0 {park_start+edge} {vdd*standby} {park_end} {vdd*standby} {park_end+edge} 0)
xdriver_park park_drive park vdd 0 driver

xdut vdd_gate 0 ckp ckn en rst por park out gate
cload out 0 200f

.options method=trap
.control
set cases = ( en_rising en_falling rst )
set standby_run = 0

foreach frequency 7.32g 7.68g
  alterparam frequency = $frequency
  alterparam sweep = 1
  alterparam standby = 0
  alterparam supply_scale = 1
  alterparam ramp = 10p
  alterparam por_release = 1n
  reset

  * sweep run
  tran 2p 66n 0 2.6p
  meas tran supply find v(vdd) at=30n > /dev/null
  let threshold = 0.5*supply
  meas tran clock_first when v(ckp)=v(ckn) rise=1 td=20n > /dev/null
  meas tran clock_last when v(ckp)=v(ckn) rise=11 td=20n > /dev/null
  let period = (clock_last - clock_first)/10
  let en_start = 2e-9
  let en_step = 6.05*period
  let steady_start = en_start + 20*en_step + 8*period
  let rst_start = steady_start + 24*period
  meas tran supply_current avg i(vgate) from=$&clock_first to=$&clock_last > /dev/null
  let gate_current = -supply_current*1e3
  echo "frequency $frequency"
  echo "i_gate_ma = $&gate_current"

  * crossing times
  * out starts low under por, so odd crossings rise and the phase after them is high
  let high = v(out) gt threshold
  let points = length(high)
  let crossings = floor(mean(abs(high[1,points-1] - high[0,points-2]))*(points-1) + 0.5)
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
  let needed[2] = 10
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
  set sweep_worst = "$&worst"

  * ramp run
  * a coarser step is enough here because por holds the output until the supply has settled
  alterparam sweep = 0
  alterparam supply_scale = 0
  alterparam ramp = 200n
  alterparam por_release = 202n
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
  set ramp_worst = "$&shortest"

  * standby run, at the upper frequency only
  * park while the gate is closed, then wake with the clock growing back and open again 60 ns later
  set phase_worst = "$ramp_worst"
  if $sweep_worst < $phase_worst
    set phase_worst = "$sweep_worst"
  end
  if $standby_run = 1
    alterparam standby = 1
    alterparam supply_scale = 1
    alterparam ramp = 10p
    alterparam por_release = 1n
    reset
    tran 2p 90n 0 2.6p
    meas tran supply find v(vdd) at=5n > /dev/null
    let threshold = 0.5*supply
    meas tran clock_first when v(ckp)=v(ckn) rise=1 td=4n > /dev/null
    meas tran clock_last when v(ckp)=v(ckn) rise=11 td=4n > /dev/null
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
  set standby_run = 1
end
.endc
.end
