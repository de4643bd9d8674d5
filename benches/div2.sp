div2 testbench, tank-like clock at 7.68 GHz
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include ../circuits/div2.sp

.param vdd=1.2
.param fin=7.68e9
.options method=trap

vsup vdd 0 {vdd}

* tank-like drive
* each side is fed through 120 Ohm, half the 236 Ohm parallel resistance of the tank at resonance
vclkp srcp 0 sin(0.56 0.58 {fin})
vclkn srcn 0 sin(0.56 -0.58 {fin})
rsrcp srcp inp 120
rsrcn srcn inn 120

xdut vdd 0 inp inn ip in qp qn div2

* next-stage load, mmd first cell or output gate
cloadip ip 0 20f
cloadin in 0 20f
cloadqp qp 0 20f
cloadqn qn 0 20f

* defined starting state
.ic v(ip)=1.2 v(in)=0.8 v(qp)=1.2 v(qn)=0.8

.control
let period = 1/7.68e9
tran 2p 6n 0 2p

* current and swing over the last nanosecond
meas tran isup avg i(vsup) from=5n to=6n
let i_div2_ma = -isup * 1000
let vdiff = v(ip) - v(in)
meas tran vdiffmax max vdiff from=5n to=6n
meas tran vdiffmin min vdiff from=5n to=6n
let out_swing_v = (vdiffmax - vdiffmin) / 2

* count zero crossings after the first nanosecond
let late = time gt 1n
let clocksign = (v(inp) - v(inn)) gt 0
let isign = (v(ip) - v(in)) gt 0
let qsign = (v(qp) - v(qn)) gt 0
let last = length(time) - 1
let clockedges = last * mean(late[1,last] * abs(clocksign[1,last] - clocksign[0,last - 1]))
let iedges = last * mean(late[1,last] * abs(isign[1,last] - isign[0,last - 1]))
let qedges = last * mean(late[1,last] * abs(qsign[1,last] - qsign[0,last - 1]))
let div2_ok = 0
if abs(clockedges - 2 * iedges) le 2 and abs(clockedges - 2 * qedges) le 2 and out_swing_v gt 0.1
  let div2_ok = 1
end

echo "div2_ok = $&div2_ok"
echo "i_div2_ma = $&i_div2_ma"
echo "out_swing_v = $&out_swing_v"

* delay from the clock edge that opens latch i
if div2_ok = 1
  meas tran tout when v(ip)=v(in) cross=30
  let tfrom = tout - period
  meas tran tclk when v(inp)=v(inn) rise=1 td=$&tfrom
  let tpd_ps = (tout - tclk) * 1e12
  echo "tpd_ps = $&tpd_ps"
end
.endc
.end
