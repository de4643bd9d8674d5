filter bench: zero of the loop filter, seen from vctrl with the filter connected
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../circuits/filter.sp
.options method=trap

vdd vdd 0 {vdd}

* filter connected, driven at mid-window through a source resistance
xfilter vdd 0 in vctrl iso filter
viso iso 0 dc 0
xrsource in drive 0 rppd w=0.5u l=50u $ about 26 kOhm of source resistance
vdrive drive 0 dc {vdd/2} ac 1

.control
* the zero node follows vctrl through R1 into C1, so its transfer falls by 3 dB at the zero
ac dec 50 10k 100meg
let transfer = vdb(xfilter.zero) - vdb(vctrl)
let frequency_mhz = frequency/1e6
meas ac zero_mhz find frequency_mhz when transfer=-3.0103 fall=1
.endc

.end
