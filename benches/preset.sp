preset bench: vctrl from either rail to mid-window while the logic presets it during bias
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../circuits/cp_bias.sp
.include ../circuits/cp.sp
.include ../circuits/cp_amp.sp
.include ../circuits/filter.sp
.include ../circuits/preset.sp
.options method=trap

.param edge=40p

* logic driver, a small standard-cell buffer
.subckt driver in out vdd vss
xm1 mid in vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xm2 mid in vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xm3 out mid vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xm4 out mid vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
.ends

vdd vdd 0 {vdd}
vlogic vdd_logic 0 {vdd}

* bias state: oscillator running, pump in tri-state, filter connected, preset asserted at 100 ns
* and the search starting 8 us later, after the 1000 reference periods of bias
vpreset preset_source 0 pwl(0 0 100n 0 {100n+edge} {vdd})
xdriver_preset preset_source preset vdd_logic 0 driver
xdriver_park 0 park vdd_logic 0 driver
vhigh high_source 0 {vdd}
xdriver_hiz high_source hiz vdd_logic 0 driver
xdriver_iso 0 iso vdd_logic 0 driver

* two loops, vctrl left at ground and at vdd, pump at code 14 and trim 8 as in the loop
xbias_low vdd 0 park nbias_low pbias_low cp_bias
xcp_low vdd 0 0 vdd 0 vdd cpout_low idle_low nbias_low pbias_low 0 vdd vdd vdd 0 0 0 0 vdd hiz cp
xamp_low vdd 0 cpout_low idle_low park idle_low cp_amp
xfilter_low vdd 0 cpout_low vctrl_low iso filter
xpreset_low vdd 0 cpout_low preset park preset

xbias_high vdd 0 park nbias_high pbias_high cp_bias
xcp_high vdd 0 0 vdd 0 vdd cpout_high idle_high nbias_high pbias_high 0 vdd vdd vdd 0 0 0 0 vdd hiz cp
xamp_high vdd 0 cpout_high idle_high park idle_high cp_amp
xfilter_high vdd 0 cpout_high vctrl_high iso filter
xpreset_high vdd 0 cpout_high preset park preset

.ic v(vctrl_low)=0 v(xfilter_low.zero)=0 v(cpout_low)=0
.ic v(vctrl_high)={vdd} v(xfilter_high.zero)={vdd} v(cpout_high)={vdd}

.control
tran 20n 8.1u 0 20n
let tmp = v(vdd)[0]
set vsup = "$&tmp"

* error against mid-window at the end of bias, when the search starts
meas tran low_end find v(vctrl_low) at=8.1u
meas tran high_end find v(vctrl_high) at=8.1u
let error_low = (low_end - $vsup/2)*1000
let error_high = (high_end - $vsup/2)*1000
echo "preset_error_mv = $&error_low"
echo "preset_error_mv = $&error_high"

.endc
.end
