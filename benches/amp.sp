amp bench: open-loop ac of the pump error amplifier on the pump idle node
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../circuits/cp_bias.sp
.include ../circuits/cp.sp
.include ../circuits/cp_amp.sp
.options method=trap

vdd vdd 0 {vdd}
vamp vdd vdd_amp 0
vpark park 0 dc 0 pwl(0 0 1 0)

* amplifier with its feedback opened at dc only
xamp vdd_amp 0 inp inn park idle cp_amp
vin inp 0 dc 0.6 ac 1
lbreak idle inn 1e6
cbreak inn 0 1

* the pump at its highest code as load, both currents steered to idle
xbias vdd 0 park nbias pbias cp_bias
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

* current in park, and bias back after park is released at 50 ns
alter vin dc = $vmid
alter vctrl dc = $vmid
alter vpark dc = $vsup
op
let tmp = i(vamp)*1e6
echo "i_park_ua = $&tmp"
alter @vpark[pwl] = [ 0 $vsup 50n $vsup 52n 0 ]
tran 1n 600n
let bias = v(xamp.nb_ref)
let final = bias[length(bias) - 1]
let outside = abs(bias - final) gt 0.01*final
let tmp = (vecmax(time*outside) - 50n)*1e9
echo "bias_on_ns = $&tmp"
.endc
.end
