amp bench: open-loop ac of the pump error amplifier on the pump idle node
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../circuits/cp_bias.sp
.include ../circuits/cp.sp
.include ../circuits/cp_amp.sp
.options method=trap

vdd vdd 0 {vdd}

* amplifier with its feedback opened at dc only
xamp vdd 0 inp inn idle cp_amp
vin inp 0 dc 0.6 ac 1
lbreak idle inn 1e6
cbreak inn 0 1

* the pump at its highest code as load, both currents steered to idle
xbias vdd 0 0 nbias pbias cp_bias
xcp vdd 0 0 vdd 0 vdd ctrl idle nbias pbias vdd vdd vdd vdd vdd 0 0 0 vdd 0 cp
vctrl ctrl 0 dc 0.6

.control
op
let tmp = v(vdd)
set vsup = "$&tmp"
let tmp = $vsup/2
set vmid = "$&tmp"
let tmp = $vsup - 0.3
set vhi = "$&tmp"

* gain, unity crossing and margin at both ends and the middle of the window
foreach vo 0.3 $vmid $vhi
  alter vin dc = $vo
  alter vctrl dc = $vo
  ac dec 50 1k 10g
  let gain = vdb(idle)
  let phase = 180/pi*cph(v(idle))
  let freq = real(frequency)
  let above = gain gt 0
  let k = mean(above)*length(above)
  let gbelow = gain[$&k]
  let gabove = gain[$&k - 1]
  let share = gabove/(gabove - gbelow)
  let gbw = freq[$&k - 1]*(freq[$&k]/freq[$&k - 1])^share/1e6
  let pm = 180 + phase[$&k - 1] + share*(phase[$&k] - phase[$&k - 1])
  let g0 = gain[0]
  echo "gbw_mhz = $&gbw"
  echo "gain_db = $&g0"
  echo "phase_margin_deg = $&pm"
end
.endc
.end
