standby bench: top level parked as in standby, reference running, supply current of the IP

.include ../circuits/vco.sp
.include ../circuits/coil.sp
.include ../circuits/div2.sp
.include ../circuits/mmd_cml.sp
.include ../circuits/mmd_tspc.sp
.include ../circuits/mmd_retime.sp
.include ../circuits/mmd.sp
.include ../circuits/dtc.sp
.include ../circuits/bbpd.sp
.include ../circuits/pfd.sp
.include ../circuits/cp_bias.sp
.include ../circuits/cp.sp
.include ../circuits/cp_amp.sp
.include ../circuits/filter.sp
.include ../circuits/gate.sp
.include ../circuits/refdiv4.sp
.include ../circuits/preset.sp
.include ../circuits/datapathclock.sp

.param period=8n edge=40p

* the shunt gives the TSPC cells of the MMD an operating point
.options method=trap rshunt=1e10

* logic driver, a small standard-cell buffer
.subckt driver in out vdd vss
xm1 mid in vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xm2 mid in vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xm3 out mid vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xm4 out mid vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
.ends

* logic input, a small standard-cell inverter
.subckt receiver in vdd vss
xm1 out in vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xm2 out in vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
.ends

* supplies
* the logic has its own supply, so that vsupply carries the analog current alone
vsupply vdd 0 {vdd}
vlogic vdd_logic 0 {vdd}

xip vdd 0 ref clk_out
+ band0 band1 band2 band3 band4 band5 icp0 icp1 icp2 icp3 icp4 trim0 trim1 trim2 trim3
+ p0 p1 c0 c1 c2 c3 c4 c5 c6 park hiz iso restart gate_en gate_rst por refdiv_rst preset
+ fb bbpd_q tog datapathclock

* reference
vref ref_source 0 pulse(0 {vdd} 1n {edge} {edge} {period/2-edge} {period})
xdriver_ref ref_source ref vdd_logic 0 driver

* standby controls
vhigh high_source 0 {vdd}
xdriver_park high_source park vdd_logic 0 driver
xdriver_hiz high_source hiz vdd_logic 0 driver
xdriver_iso high_source iso vdd_logic 0 driver
xdriver_restart high_source restart vdd_logic 0 driver
xdriver_gate_en 0 gate_en vdd_logic 0 driver
xdriver_preset 0 preset vdd_logic 0 driver
xdriver_gate_rst 0 gate_rst vdd_logic 0 driver
xdriver_por 0 por vdd_logic 0 driver
xdriver_refdiv_rst 0 refdiv_rst vdd_logic 0 driver

* held codes, band 32, pump code 14, trim 8
xdriver_band0 0 band0 vdd_logic 0 driver
xdriver_band1 0 band1 vdd_logic 0 driver
xdriver_band2 0 band2 vdd_logic 0 driver
xdriver_band3 0 band3 vdd_logic 0 driver
xdriver_band4 0 band4 vdd_logic 0 driver
xdriver_band5 high_source band5 vdd_logic 0 driver
xdriver_icp0 0 icp0 vdd_logic 0 driver
xdriver_icp1 high_source icp1 vdd_logic 0 driver
xdriver_icp2 high_source icp2 vdd_logic 0 driver
xdriver_icp3 high_source icp3 vdd_logic 0 driver
xdriver_icp4 0 icp4 vdd_logic 0 driver
xdriver_trim0 0 trim0 vdd_logic 0 driver
xdriver_trim1 0 trim1 vdd_logic 0 driver
xdriver_trim2 0 trim2 vdd_logic 0 driver
xdriver_trim3 high_source trim3 vdd_logic 0 driver
xdriver_p0 0 p0 vdd_logic 0 driver
xdriver_p1 high_source p1 vdd_logic 0 driver
xdriver_c0 0 c0 vdd_logic 0 driver
xdriver_c1 0 c1 vdd_logic 0 driver
xdriver_c2 0 c2 vdd_logic 0 driver
xdriver_c3 0 c3 vdd_logic 0 driver
xdriver_c4 0 c4 vdd_logic 0 driver
xdriver_c5 0 c5 vdd_logic 0 driver
xdriver_c6 0 c6 vdd_logic 0 driver

* outputs into their loads
xload_clk_out clk_out 0 cap_cmim w=11.5u l=11.5u $ 200 fF of fabric clock load
xreceiver_fb fb vdd_logic 0 receiver
xreceiver_bbpd_q bbpd_q vdd_logic 0 receiver
xreceiver_tog tog vdd_logic 0 receiver

.control
tran 20p 168n 0 50p
linearize v(vdd) v(tog) i(vsupply)

* supply current over one toggle period of refdiv4, eight reference cycles
let window = time ge 104n
let i_standby_ma = -1000*mean(i(vsupply)*window)/mean(window)

* tog edges in that window, counted without a measure
let last = length(time) - 1
let togsign = v(tog) gt 0.5*v(vdd)[0]
let tog_edges = last*mean(window[1,last]*abs(togsign[1,last] - togsign[0,last-1]))

echo "tog_edges = $&tog_edges"
if tog_edges eq 2
  echo "i_standby_ma = $&i_standby_ma"
else
  echo "standby: refdiv4 did not toggle once each way in the window, so no current is given"
end
.endc
.end
