mmd testbench: 4.03 GHz CML clock, ratios 29, 30 and 31 in turn, fb into the DTC input inverter

.param vdd=1.2
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include ../circuits/mmd_cml.sp
.include ../circuits/mmd_tspc.sp
.include ../circuits/mmd.sp

.param period={1/4.03g} amplitude=0.125 edge=50p
.options method=trap

* logic driver, a small standard-cell buffer
.subckt driver in out vdd vss
xm1 mid in vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
xm2 mid in vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xm3 out mid vss vss sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xm4 out mid vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
.ends

vsupply vdd 0 {vdd}
vdut vdd vdd_mmd 0

* input clock
* 0.5 V differential around vdd - 0.25 V, through 370 ohm for the divide-by-2 load resistors
vclockp clock_source_p 0 pulse({vdd-0.25-amplitude} {vdd-0.25+amplitude} 0 {edge} {edge} {period/2-edge} {period})
vclockn clock_source_n 0 pulse({vdd-0.25+amplitude} {vdd-0.25-amplitude} 0 {edge} {edge} {period/2-edge} {period})
rclockp clock_source_p ckp 370
rclockn clock_source_n ckn 370

* restart, then 29 until 1 ns after the fourth fb edge, 30 until 1 ns after the sixth, then 31
vrestart restart_source 0 pwl(0 {vdd} 2n {vdd} 2.05n 0)
vp0 p0_source 0 pwl(0 {vdd} 26.6n {vdd} 26.65n 0 41.5n 0 41.55n {vdd})
vp1 p1_source 0 pwl(0 0 26.6n 0 26.65n {vdd})
xdriver0 p0_source p0 vdd 0 driver
xdriver1 p1_source p1 vdd 0 driver
xdriver2 vdd p2 vdd 0 driver
xdriver3 vdd p3 vdd 0 driver
xdriver4 restart_source restart vdd 0 driver

xmmd vdd_mmd 0 ckp ckn p0 p1 p2 p3 restart fb mmd

* DTC input inverter and 10 fF of wire
xload1 fb_load fb 0 0 sg13_lv_nmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xload2 fb_load fb vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.16p ad=1.16p ps=8.58u pd=8.58u
cwire fb 0 10f

.control
tran 4p 56.5n
let half = 0.5*vdd
let tperiod = 1/4.03e9

* fb edges
meas tran edge_rise2 when v(fb)=half rise=2 > /dev/null
meas tran edge_rise3 when v(fb)=half rise=3 > /dev/null
meas tran edge_rise4 when v(fb)=half rise=4 > /dev/null
meas tran edge_rise5 when v(fb)=half rise=5 > /dev/null
meas tran edge_rise6 when v(fb)=half rise=6 > /dev/null
meas tran edge_rise7 when v(fb)=half rise=7 > /dev/null
meas tran edge_rise8 when v(fb)=half rise=8 > /dev/null
meas tran edge_fall2 when v(fb)=half fall=2 > /dev/null
meas tran edge_fall3 when v(fb)=half fall=3 > /dev/null
meas tran edge_fall4 when v(fb)=half fall=4 > /dev/null
meas tran edge_fall5 when v(fb)=half fall=5 > /dev/null
meas tran edge_fall6 when v(fb)=half fall=6 > /dev/null
meas tran edge_fall7 when v(fb)=half fall=7 > /dev/null

* input cycles per division
let count29a = floor((edge_rise3 - edge_rise2)/tperiod + 0.5)
let count29b = floor((edge_rise4 - edge_rise3)/tperiod + 0.5)
let count30a = floor((edge_rise5 - edge_rise4)/tperiod + 0.5)
let count30b = floor((edge_rise6 - edge_rise5)/tperiod + 0.5)
let count31a = floor((edge_rise7 - edge_rise6)/tperiod + 0.5)
let count31b = floor((edge_rise8 - edge_rise7)/tperiod + 0.5)
let error29 = max(abs(count29a - 29), abs(count29b - 29))
let error30 = max(abs(count30a - 30), abs(count30b - 30))
let error31 = max(abs(count31a - 31), abs(count31b - 31))

* shortest high and low phases
let high = vector(6)
let low = vector(6)
let high[0] = edge_fall2 - edge_rise2
let high[1] = edge_fall3 - edge_rise3
let high[2] = edge_fall4 - edge_rise4
let high[3] = edge_fall5 - edge_rise5
let high[4] = edge_fall6 - edge_rise6
let high[5] = edge_fall7 - edge_rise7
let low[0] = edge_rise3 - edge_fall2
let low[1] = edge_rise4 - edge_fall3
let low[2] = edge_rise5 - edge_fall4
let low[3] = edge_rise6 - edge_fall5
let low[4] = edge_rise7 - edge_fall6
let low[5] = edge_rise8 - edge_fall7
let fb_high_ns = 1e9*minimum(high)
let fb_low_ns = 1e9*minimum(low)

* input clock edge to fb, through the output flip-flop clock
* each step is shorter than one input period, so the edge before is the one that launched fb
let window = edge_rise5 - tperiod
meas tran edge_clock when v(xmmd.clock)=half rise=1 td=$&window > /dev/null
let window = edge_clock - tperiod
meas tran edge_input when v(ckp)=v(ckn) rise=1 td=$&window > /dev/null
let t_clk_fb_ps = 1e12*(edge_rise5 - edge_input)

meas tran supply avg i(vdut) from=edge_rise2 to=edge_rise8 > /dev/null
let i_mmd_ma = 1e3*supply

echo "ratio_error = $&error29"
echo "ratio_error = $&error30"
echo "ratio_error = $&error31"
echo "fb_high_ns = $&fb_high_ns"
echo "fb_low_ns = $&fb_low_ns"
echo "t_clk_fb_ps = $&t_clk_fb_ps"
echo "i_mmd_ma = $&i_mmd_ma"
.endc

.end
