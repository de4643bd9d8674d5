div2 testbench: tank-like clock at 7.68 and 8.06 GHz, loaded by the MMD and the output gate
.include ../circuits/div2.sp
.include ../circuits/mmd_cml.sp
.include ../circuits/mmd_tspc.sp
.include ../circuits/mmd_retime.sp
.include ../circuits/mmd.sp
.include ../circuits/gate.sp

.param t30=25.7n t31=40.6n
* the shunt gives the TSPC cells of the MMD an operating point
.options method=trap rshunt=1e10

* logic driver, a small standard-cell buffer
.subckt driver in out vdd vss
xm1 mid in vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xm2 mid in vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xm3 out mid vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xm4 out mid vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
.ends

vsupply vdd 0 {vdd}
vdiv2 vdd vdd_div2 0

* tank-like drive
* each side is fed through 120 ohm, half the 236 ohm parallel resistance of the tank at resonance
vclkp srcp 0 sin(0.56 0.58 7.68e9)
vclkn srcn 0 sin(0.56 -0.58 7.68e9)
rsrcp srcp inp 120
rsrcn srcn inn 120

xdut vdd_div2 0 inp inn park_divider ip in qp qn div2

* real loads on the i phase, as in the loop
xmmd vdd 0 ip in p0 p1 p2 p3 restart park fb mmd
xgate vdd 0 ip in vdd 0 0 0 clk_out gate
cclk_out clk_out 0 200f
xfb_load1 fb_load fb 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xfb_load2 fb_load fb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
cfb_wire fb 0 10f $ estimated wire load

* ratio 29, then 30 from t30 and 31 from t31
vrestart restart_source 0 pwl(0 {vdd} 2n {vdd} 2.05n 0)
vp0 p0_source 0 pwl(0 {vdd} {t30} {vdd} {t30+50p} 0 {t31} 0 {t31+50p} {vdd})
vp1 p1_source 0 pwl(0 0 {t30} 0 {t30+50p} {vdd})
xdriver0 p0_source p0 vdd 0 driver
xdriver1 p1_source p1 vdd 0 driver
xdriver2 vdd p2 vdd 0 driver
xdriver3 vdd p3 vdd 0 driver
xdriver4 restart_source restart vdd 0 driver
xdriver5 0 park vdd 0 driver
vpark_divider park_divider_source 0 pwl(0 0 1 0)
xdriver6 park_divider_source park_divider vdd 0 driver

.ic v(ip)=1.2 v(in)=0.8 v(qp)=1.2 v(qn)=0.8

.control

* 7.68 GHz, swing and toggling
tran 2p 8n 0 2p
meas tran isup avg i(vdiv2) from=6n to=8n
let i_div2_ma = isup*1000
let vdiff = v(ip) - v(in)
meas tran vdiffmax max vdiff from=6n to=8n
meas tran vdiffmin min vdiff from=6n to=8n
let swing_low = (vdiffmax - vdiffmin)/2
meas tran common_mode avg v(ip) from=6n to=8n
let common_mode_v = common_mode

* zero crossings after the first nanosecond, counted without a measure
let late = time gt 1n
let clocksign = (v(inp) - v(inn)) gt 0
let isign = (v(ip) - v(in)) gt 0
let qsign = (v(qp) - v(qn)) gt 0
let last = length(time) - 1
let clockedges = last*mean(late[1,last]*abs(clocksign[1,last] - clocksign[0,last-1]))
let iedges = last*mean(late[1,last]*abs(isign[1,last] - isign[0,last-1]))
let qedges = last*mean(late[1,last]*abs(qsign[1,last] - qsign[0,last-1]))
let toggle_low = abs(clockedges - 2*iedges) le 2 and abs(clockedges - 2*qedges) le 2

* 8.06 GHz, swing, toggling and the MMD dividing by 29, 30 and 31
setplot const
let i_div2_ma = tran1.i_div2_ma
let common_mode_v = tran1.common_mode_v
let swing_low = tran1.swing_low
let toggle_low = tran1.toggle_low
alter @vclkp[sin] = [ 0.56 0.58 8.06e9 ]
alter @vclkn[sin] = [ 0.56 -0.58 8.06e9 ]
tran 2p 56n 0 2p
let half = 0.5*v(vdd)[0]
let vdiff = v(ip) - v(in)
meas tran vdiffmax max vdiff from=12n to=14n
meas tran vdiffmin min vdiff from=12n to=14n
let swing_high = (vdiffmax - vdiffmin)/2
let late = time gt 1n
let clocksign = (v(inp) - v(inn)) gt 0
let isign = (v(ip) - v(in)) gt 0
let last = length(time) - 1
let clockedges = last*mean(late[1,last]*abs(clocksign[1,last] - clocksign[0,last-1]))
let iedges = last*mean(late[1,last]*abs(isign[1,last] - isign[0,last-1]))
let toggle_high = abs(clockedges - 2*iedges) le 2

* fb rises, each preset so that a missing edge reads as a miscount
let tperiod = 1e-9/4.03
let edge_rise2 = -1
let edge_rise3 = -2
let edge_rise4 = -3
let edge_rise5 = -4
let edge_rise6 = -5
let edge_rise7 = -6
let edge_rise8 = -7
meas tran edge_rise2 when v(fb)=half rise=2
meas tran edge_rise3 when v(fb)=half rise=3
meas tran edge_rise4 when v(fb)=half rise=4
meas tran edge_rise5 when v(fb)=half rise=5
meas tran edge_rise6 when v(fb)=half rise=6
meas tran edge_rise7 when v(fb)=half rise=7
meas tran edge_rise8 when v(fb)=half rise=8
let error29 = max(abs(floor((edge_rise3 - edge_rise2)/tperiod + 0.5) - 29), abs(floor((edge_rise4 - edge_rise3)/tperiod + 0.5) - 29))
let error30 = max(abs(floor((edge_rise5 - edge_rise4)/tperiod + 0.5) - 30), abs(floor((edge_rise6 - edge_rise5)/tperiod + 0.5) - 30))
let error31 = max(abs(floor((edge_rise7 - edge_rise6)/tperiod + 0.5) - 31), abs(floor((edge_rise8 - edge_rise7)/tperiod + 0.5) - 31))

* park released at 1 ns with the clock running, bias and toggling back
let vsup = v(vdd)[0]
alter @vpark_divider[pwl] = [ 0 $&vsup 1n $&vsup 1.05n 0 ]
tran 2p 12n 0 2p
let bias = v(xdut.ckbias)
let final = bias[length(bias) - 1]
let outside = abs(bias - final) gt 0.01*final
let bias_on_ns = (vecmax(time*outside) - 1.05n)*1e9
let late = time gt 8n
let clocksign = (v(inp) - v(inn)) gt 0
let isign = (v(ip) - v(in)) gt 0
let last = length(time) - 1
let clockedges = last*mean(late[1,last]*abs(clocksign[1,last] - clocksign[0,last-1]))
let iedges = last*mean(late[1,last]*abs(isign[1,last] - isign[0,last-1]))
let toggle_wake = abs(clockedges - 2*iedges) le 2

setplot const
let bias_on_ns = tran3.bias_on_ns
let toggle_wake = tran3.toggle_wake
let swing_high = tran2.swing_high
let out_swing_v = swing_low
if swing_high lt swing_low
  let out_swing_v = swing_high
end
let ratio_error = tran2.error29 + tran2.error30 + tran2.error31
let div2_ok = 0
if toggle_low and tran2.toggle_high and ratio_error eq 0 and out_swing_v gt 0.1
  let div2_ok = 1
end

echo "div2_ok = $&div2_ok"
echo "out_swing_v = $&out_swing_v"
echo "swing_7g68_v = $&swing_low"
echo "swing_8g06_v = $&swing_high"
echo "common_mode_v = $&common_mode_v"
echo "i_div2_ma = $&i_div2_ma"
echo "mmd_ratio_error = $&ratio_error"
echo "wake_toggle = $&toggle_wake"
echo "bias_on_ns = $&bias_on_ns"
.endc
.end
