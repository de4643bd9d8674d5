filter_leak bench: vctrl leakage in standby and pump leakage in tri-state
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../circuits/cp_bias.sp
.include ../circuits/cp.sp
.include ../circuits/cp_amp.sp
.include ../circuits/filter.sp
.options method=trap

vdd vdd 0 {vdd}

* pump at code 14 and trim 8, amplifier, bias and filter as connected in the loop
xbias vdd 0 park nbias pbias cp_bias
xcp vdd 0 0 vdd 0 vdd cpout idle nbias pbias 0 vdd vdd vdd 0 0 0 0 vdd hiz cp
xamp vdd 0 cpout idle park idle cp_amp
xfilter vdd 0 cpout vctrl iso filter

vhold vctrl 0 dc 0.6
vpark park 0 dc {vdd}
vhiz hiz 0 dc {vdd}
viso iso 0 dc {vdd}

.control
op
let tmp = v(vdd)
set vsup = "$&tmp"
let tmp = $vsup/2
set vmid = "$&tmp"
let tmp = $vsup - 0.3
set vhi = "$&tmp"

* standby: pump parked and in tri-state, filter isolated
foreach vo 0.3 $vmid $vhi
  alter vhold dc = $vo
  op
  let signed = i(vhold)*1e9
  let leak = abs(signed)
  echo "leak_na = $&leak"
  echo "leak_signed_na = $&signed"
end

* reference loss: bias running, pump in tri-state, filter connected
alter vpark dc = 0
alter viso dc = 0
foreach vo 0.3 $vmid $vhi
  alter vhold dc = $vo
  op
  let signed = i(vhold)*1e9
  echo "pump_leak_na = $&signed"
end
.endc
.end
