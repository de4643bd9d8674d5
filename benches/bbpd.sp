bbpd bench: d and clk from kit inverter drivers at 125 MHz, q into a logic input

.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.include ../circuits/bbpd.sp

.param period=8n edge=40p width=2n
.param early5=-5p late5=5p early1=-1p late1=1p early05=-0.5p late05=0.5p probe=0 warm=0

* driver equal to a small standard-cell buffer
.subckt driver in out vdd vss
xm1 mid in vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
xm2 mid in vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xm3 out mid vss vss sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xm4 out mid vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
.ends

vsupply vdd 0 {vdd}

* clock
vclk clksource 0 pulse(0 {vdd} 1n {edge} {edge} {period/2-edge} {period})
xdrvclk clksource clk vdd 0 driver

* data, one pulse per case, summed in series
vd0 d0 0 pulse(0 {vdd} {1n+warm} {edge} {edge} {width} 1)
vd1 d1 d0 pulse(0 {vdd} {1n+1*period+early5+probe} {edge} {edge} {width} 1)
vd2 d2 d1 pulse(0 {vdd} {1n+2*period+late5} {edge} {edge} {width} 1)
vd3 d3 d2 pulse(0 {vdd} {1n+3*period+early1} {edge} {edge} {width} 1)
vd4 d4 d3 pulse(0 {vdd} {1n+4*period+late1} {edge} {edge} {width} 1)
vd5 d5 d4 pulse(0 {vdd} {1n+5*period+early05} {edge} {edge} {width} 1)
vd6 d6 d5 pulse(0 {vdd} {1n+6*period+late05} {edge} {edge} {width} 1)
xdrvd d6 d vdd 0 driver

xdut vdd 0 d clk q bbpd

* logic input
xmload1 qload q 0 0 sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xmload2 qload q vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u

.options method=trap
.control
tran 1p 58n 0 10p
let half = 0.5*v(vdd)[0]

* decisions, read 6 ns after each clock edge
let correct = 1
let k = 1
foreach case early5 late5 early1 late1 early05 late05
  let sample = 7n + k*8n
  meas tran qk find v(q) at=$&sample > /dev/null
  let decision = qk gt half
  echo "q_{$case} = $&decision"
  let expected = k % 2
  if k lt 5
    if decision ne expected
      let correct = 0
    end
  end
  let k = k + 1
end
echo "resolution_ok = $&correct"

* retimed output timing from the two 5 ps cases, which decide at every corner
* the 1 ps cases may decide either way at a crossing corner, so no measure rests on them
meas tran clkedge when v(clk)=$&half rise=1 td=16.5n > /dev/null
meas tran qfall when v(q)=$&half cross=1 td=16.5n > /dev/null
let qdelay = (qfall - clkedge)*1e9
echo "q_delay_ns = $&qdelay"
meas tran qbefore find v(q) at=12n > /dev/null
if qbefore lt half
  meas tran qrise when v(q)=$&half cross=1 td=8.5n > /dev/null
  let qvalid = (qfall - qrise)*1e9
  echo "q_valid_ns = $&qvalid"
end
set threshold = "$&half"

* decision threshold by bisection on the second cycle, since the first one starts from the
* operating point and decides about 3 ps differently. bounds live in the const plot because
* every run opens a new plot
setplot const
alterparam early5 = 0
let low = -50
let high = 50
let trial = 0
while trial lt 12
  let middle = (low + high)/2
  let seconds = middle*1e-12
  alterparam probe = $&seconds
  reset
  tran 1p 16n 0 10p
  meas tran qk find v(q) at=15n > /dev/null
  let decision = qk gt $threshold
  set early = "$&decision"
  setplot const
  if $early
    let low = middle
  else
    let high = middle
  end
  let trial = trial + 1
end
let offset = (low + high)/2
echo "offset_ps = $&offset"
.endc
.end
