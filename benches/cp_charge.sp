cp_charge bench: pump charge per reference cycle at zero and at large phase errors, through the transistor PFD
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../circuits/pfd.sp
.include ../circuits/cp_bias.sp
.include ../circuits/cp.sp
.include ../circuits/cp_amp.sp
.include ../circuits/filter.sp
* the shunt lets the operating point settle the PFD flip-flops
.options method=trap rshunt=1e10

vdd vdd 0 {vdd}

* ref and fb edges from kit buffers
* fb has its own source so that the error probes can move it. Both sources are identical otherwise.
vrefsrc refsrc 0 pulse(0 {vdd} 1n 60p 60p 3.94n 8n)
vfbsrc fbsrc 0 pulse(0 {vdd} 1n 60p 60p 3.94n 8n)
xrefbuf ref refsrc vdd 0 sg13g2_buf_4
xfbbuf fb fbsrc vdd 0 sg13g2_buf_4

* pfd, pump, amplifier, bias and filter as connected in the loop
xpfd vdd 0 ref fb up upb dn dnb pfd
xbias vdd 0 0 nbias pbias cp_bias
xcp vdd 0 up upb dn dnb cpout idle nbias pbias icp0 icp1 icp2 icp3 icp4 trim0 trim1 trim2 trim3 0 cp
xamp vdd 0 cpout idle 0 idle cp_amp
xfilter vdd 0 cpout vctrl 0 filter

* control voltage held at the lock point
vhold vctrl 0 dc 0.6

* pump code 14
vicp0 icp0 0 dc 0
vicp1 icp1 0 dc {vdd}
vicp2 icp2 0 dc {vdd}
vicp3 icp3 0 dc {vdd}
vicp4 icp4 0 dc 0

vtrim0 trim0 0 dc 0
vtrim1 trim1 0 dc 0
vtrim2 trim2 0 dc 0
vtrim3 trim3 0 dc {vdd}

.control
op
let tmp = v(vdd)
set vsup = "$&tmp"
let tmp = $vsup/2
set vmid = "$&tmp"
let tmp = $vsup - 0.3
set vhi = "$&tmp"
let tmp = $vsup - 0.45
set vupper = "$&tmp"

* one cycle after one to settle: three cycles after two gave zero-phase and 100 ps ratios within
* 0.004 of these at every voltage and corner, and 30 ps ratios within 0.007, on the extracted
* netlists (signoff sim of 25 December, throughput note), in three times the time
set window = "from=4.5n to=12.5n"

* charge at trim codes 0, 8 and 15 across the window, with points between the ends and the
* middle, where the drain switches once handed the current over
foreach vo 0.3 0.45 $vmid $vupper $vhi
  alter vhold dc = $vo
  alter vtrim3 dc = 0
  tran 5p 12.5n 0 10p
  meas tran q integ i(vhold) $window > /dev/null
  set q0 = "$&q"
  alter vtrim3 dc = $vsup
  tran 5p 12.5n 0 10p
  meas tran q integ i(vhold) $window > /dev/null
  set q8 = "$&q"
  alter vtrim0 dc = $vsup
  alter vtrim1 dc = $vsup
  alter vtrim2 dc = $vsup
  tran 5p 12.5n 0 10p
  meas tran q integ i(vhold) $window > /dev/null
  alter vtrim0 dc = 0
  alter vtrim1 dc = 0
  alter vtrim2 dc = 0
  let charge = $q8*1e15
  let reach = (q - $q0)*1e15
  let ratio = abs(charge)/abs(reach/2)
  let step = reach/15
  echo "charge_fc = $&charge"
  echo "reach_fc = $&reach"
  echo "trim_step_fc = $&step"
  echo "charge_ratio = $&ratio"
end

* charge against phase error at trim code 8 and pump code 28, the highest of the pump table,
* over the lock span, where the isolation switch is weakest
let tmp = $vsup/2 - 0.12
set vspanlow = "$&tmp"
let tmp = $vsup/2 + 0.06
set vspanhigh = "$&tmp"
let tmp = $vsup/2 + 0.12
set vspantop = "$&tmp"
alter vicp1 dc = 0
alter vicp4 dc = $vsup
foreach vo $vspanlow $vmid $vspanhigh $vspantop
  alter vhold dc = $vo
  foreach error 1 30 100
    let tmp = 1n + $error * 1p
    set delay = "$&tmp"
    alter @vfbsrc[pulse] = [ 0 $vsup $delay 60p 60p 3.94n 8n ]
    tran 5p 12.5n 0 10p
    meas tran q integ i(vhold) $window > /dev/null
    let tmp = q*1e15
    set qlate$error = "$&tmp"
    let tmp = 1n - $error * 1p
    set delay = "$&tmp"
    alter @vfbsrc[pulse] = [ 0 $vsup $delay 60p 60p 3.94n 8n ]
    tran 5p 12.5n 0 10p
    meas tran q integ i(vhold) $window > /dev/null
    let tmp = q*1e15
    set qearly$error = "$&tmp"
  end

  * the charge at zero error is taken out, so that the ratios show compression alone
  let offset = ($qearly1 + $qlate1)/2
  let slope = ($qearly1 - $qlate1)/2
  let late30 = (offset - $qlate30)/(30*slope)
  let early30 = ($qearly30 - offset)/(30*slope)
  let late100 = (offset - $qlate100)/(100*slope)
  let early100 = ($qearly100 - offset)/(100*slope)
  echo "slope_fc_per_ps = $&slope"
  echo "charge_ratio_30ps_late = $&late30"
  echo "charge_ratio_30ps_early = $&early30"
  echo "charge_ratio_100ps_late = $&late100"
  echo "charge_ratio_100ps_early = $&early100"
end
.endc
.end
