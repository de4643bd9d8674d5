mmd testbench: ratios 29, 30 and 31 at 4.03 GHz, park with the clock running, highest dividing frequency, start from park

.include ../circuits/div2.sp
.include ../circuits/mmd_cml.sp
.include ../circuits/mmd_tspc.sp
.include ../circuits/mmd_retime.sp
.include ../circuits/mmd.sp

.param frequency_ghz=4.03
.param t30=25.7n t31=40.6n park_start=57n
.param grow=1p parked=0 park_release=0.2n
.options method=trap
* the first cell's latches are bistable, and without a nodeset the operating point at the typical corner does not converge
* benches/mmd.sh puts an .ic on every MMD latch (mmd_start) in place of this nodeset, which ss_cold needs
.nodeset v(xmmd.x1.om_p)=1.1 v(xmmd.x1.om_n)=0.7 v(xmmd.x1.o_p)=1.1 v(xmmd.x1.o_n)=0.7

* logic driver, a small standard-cell buffer
.subckt driver in out vdd vss
xm1 mid in vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xm2 mid in vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xm3 out mid vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xm4 out mid vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
.ends

vsupply vdd 0 {vdd}
vdut vdd vdd_mmd 0

* input clock from the divide-by-2, itself driven like the tank through half its resistance
* the amplitude can grow over the time grow, as the oscillator's does after park
btank_p tank_source_p 0 v = 0.56 + 0.58*min(time/{grow}, 1)*sin({2e9*frequency_ghz}*2*pi*time)
btank_n tank_source_n 0 v = 0.56 - 0.58*min(time/{grow}, 1)*sin({2e9*frequency_ghz}*2*pi*time)
rtank_p tank_source_p tank_p 120
rtank_n tank_source_n tank_n 120
xdivider vdd 0 tank_p tank_n 0 ckp ckn qp qn div2
.ic v(ckp)=1.2 v(ckn)=0.8 v(qp)=1.2 v(qn)=0.8

* output gate on the same phase and the unused phase, as the divide-by-2 bench loads them
cgate_p ckp 0 20f
cgate_n ckn 0 20f
cq_p qp 0 15f
cq_n qn 0 15f

* restart, then 29 until 1 ns after the fourth fb edge, 30 until 1 ns after the sixth, then 31,
* then park with the clock still running
vrestart restart_source 0 pwl(0 {vdd} 2n {vdd} 2.05n 0)
vp0 p0_source 0 pwl(0 {vdd} {t30} {vdd} {t30+50p} 0 {t31} 0 {t31+50p} {vdd})
vp1 p1_source 0 pwl(0 0 {t30} 0 {t30+50p} {vdd})
vpark park_source 0 pwl(0 {parked*vdd} {park_release} {parked*vdd} {park_release+50p} 0 {park_start} 0 {park_start+50p} {vdd})
xdriver0 p0_source p0 vdd 0 driver
xdriver1 p1_source p1 vdd 0 driver
xdriver2 vdd p2 vdd 0 driver
xdriver3 vdd p3 vdd 0 driver
xdriver4 restart_source restart vdd 0 driver
xdriver5 park_source park vdd 0 driver

xmmd vdd_mmd 0 ckp ckn p0 p1 p2 p3 restart park fb mmd

* DTC input inverter and 10 fF of wire
xload1 fb_load fb 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xload2 fb_load fb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
cwire fb 0 10f

.control
* parts of the bench; benches/mmd.sh runs each as a deck of its own, side by side
set run_main = 1
set run_start = 1

setplot const
let threshold = 0
let sample = 0

if $run_main
tran 4p 76n
let half = 0.5*v(vdd)[0]
let tperiod = 1e-9/4.03

* fb edges
* each fall is taken after its own rise, because fb may start high before restart
meas tran edge_rise2 when v(fb)=half rise=2 > /dev/null
meas tran edge_rise3 when v(fb)=half rise=3 > /dev/null
meas tran edge_rise4 when v(fb)=half rise=4 > /dev/null
meas tran edge_rise5 when v(fb)=half rise=5 > /dev/null
meas tran edge_rise6 when v(fb)=half rise=6 > /dev/null
meas tran edge_rise7 when v(fb)=half rise=7 > /dev/null
meas tran edge_rise8 when v(fb)=half rise=8 > /dev/null
meas tran edge_fall2 when v(fb)=half fall=1 td=$&edge_rise2 > /dev/null
meas tran edge_fall3 when v(fb)=half fall=1 td=$&edge_rise3 > /dev/null
meas tran edge_fall4 when v(fb)=half fall=1 td=$&edge_rise4 > /dev/null
meas tran edge_fall5 when v(fb)=half fall=1 td=$&edge_rise5 > /dev/null
meas tran edge_fall6 when v(fb)=half fall=1 td=$&edge_rise6 > /dev/null
meas tran edge_fall7 when v(fb)=half fall=1 td=$&edge_rise7 > /dev/null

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

* input clock edge to fb, modulo one input period
let window = edge_rise5 - tperiod
meas tran edge_input when v(ckp)=v(ckn) rise=1 td=$&window > /dev/null
let t_clk_fb_ps = 1e12*(edge_rise5 - edge_input)

* supply current, running and parked
meas tran supply avg i(vdut) from=edge_rise2 to=edge_rise8 > /dev/null
meas tran supply_park avg i(vdut) from=65n to=76n > /dev/null
let i_mmd_ma = 1e3*supply
let i_park_ua = 1e6*supply_park

* fb edges in park, counted without a measure so that none can fail
let parked = time gt 60e-9
let fb_high_now = v(fb) gt half
let points = length(time)
let rising = (fb_high_now[1,points-1] gt fb_high_now[0,points-2])*parked[1,points-1]
let park_edges = floor(mean(rising)*(points-1) + 0.5)

echo "ratio_error = $&error29"
echo "ratio_error = $&error30"
echo "ratio_error = $&error31"
echo "fb_high_ns = $&fb_high_ns"
echo "fb_low_ns = $&fb_low_ns"
echo "t_clk_fb_ps = $&t_clk_fb_ps"
echo "i_mmd_ma = $&i_mmd_ma"
echo "park_edges = $&park_edges"
echo "i_park_ua = $&i_park_ua"
end

* the start part divides by 29 throughout, and the main part's park comes after its end
alterparam t30=1u
alterparam t31=2u
alterparam park_start=3u

* start from park
* park is released as the clock starts to grow, as the oscillator's does over about 2 ns after park.
* Restart may end before the first cell runs, so the first division is skipped: fb must repeat
* after 29 input periods and rise twice in 58 from 12 ns on, which a miscount of one period in
* either division breaks.
if $run_start
alterparam frequency_ghz = 4.03
alterparam grow = 2n
alterparam parked = 1
reset
setplot const
let sample = 1e-9/4.03/40
tran $&sample 28n
let const.threshold = 0.5*v(vdd)[0]
linearize v(fb)
let first = floor(12e-9/const.sample + 0.5)
let span = 29*40
let repeat_error = maximum(abs(v(fb)[first,first+span-1] - v(fb)[first+span,first+2*span-1]))
let fb_level = v(fb) gt const.threshold
let edges = fb_level[first+1,first+2*span] gt fb_level[first,first+2*span-1]
let rises = floor(mean(edges)*2*span + 0.5)
let start_ratio_error = 1
if repeat_error lt 0.3 and rises eq 2
  let start_ratio_error = 0
end
echo "start_ratio_error = $&start_ratio_error"
end
.endc

.end
