cp bench: drain-switched pump with its bias and error amplifier
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../circuits/cp_bias.sp
.include ../circuits/cp.sp
.include ../circuits/cp_amp.sp
.options method=trap

vdd vdd 0 {vdd}
vdrv vdrv 0 {vdd}

* bias, pump and amplifier as connected in the loop
xbias vdd 0 park nbias pbias cp_bias
xcp vdd 0 up upb dn dnb out idle nbias pbias icp0 icp1 icp2 icp3 icp4 trim0 trim1 trim2 trim3 hiz cp
xamp vdd 0 out idle park idle cp_amp

* output held by the instrument
vout out 0 dc 0.6

* register bits, code 14 and trim 8
vicp0 icp0 0 dc 0
vicp1 icp1 0 dc {vdd}
vicp2 icp2 0 dc {vdd}
vicp3 icp3 0 dc {vdd}
vicp4 icp4 0 dc 0
vtrim0 trim0 0 dc 0
vtrim1 trim1 0 dc 0
vtrim2 trim2 0 dc 0
vtrim3 trim3 0 dc {vdd}
vhiz hiz 0 dc 0
vpark park 0 dc 0 pwl(0 {vdd} 50n {vdd} 52n 0)

* pfd-like drivers on their own supply
* The dc values set the static states; the pulses give 150 ps overlap at 125 MHz.
vup_in up_src 0 dc 0 pulse(0 {vdd} 2n 30p 30p 150p 8n)
vupb_in upb_src 0 dc {vdd} pulse({vdd} 0 2n 30p 30p 150p 8n)
vdn_in dn_src 0 dc 0 pulse(0 {vdd} 2n 30p 30p 150p 8n)
vdnb_in dnb_src 0 dc {vdd} pulse({vdd} 0 2n 30p 30p 150p 8n)
rup up_src up_a 200
rupb upb_src upb_a 200
rdn dn_src dn_a 200
rdnb dnb_src dnb_a 200
xdu1 up_a up_x vdrv 0 driver
xdu2 up_x up vdrv 0 driver
xdub1 upb_a upb_x vdrv 0 driver
xdub2 upb_x upb vdrv 0 driver
xdd1 dn_a dn_x vdrv 0 driver
xdd2 dn_x dn vdrv 0 driver
xddb1 dnb_a dnb_x vdrv 0 driver
xddb2 dnb_x dnb vdrv 0 driver

.subckt driver in out vdd vss
xp out in vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xn out in vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
.ends driver

.control
op
let tmp = v(vdd)
set vsup = "$&tmp"
let tmp = $vsup/2
set vmid = "$&tmp"
let tmp = $vsup - 0.3
set vhi = "$&tmp"

* currents across the window
set worst = 0
foreach vo 0.3 $vmid $vhi
  alter vout dc = $vo
  alter vup_in dc = $vsup
  alter vupb_in dc = 0
  op
  let tmp = -i(vout)*1e6
  set iup = "$&tmp"
  alter vup_in dc = 0
  alter vupb_in dc = $vsup
  alter vdn_in dc = $vsup
  alter vdnb_in dc = 0
  op
  let idn = i(vout)*1e6
  alter vdn_in dc = 0
  alter vdnb_in dc = $vsup
  let mismatch = 200*abs($iup - idn)/($iup + idn)
  if mismatch > $worst
    set worst = "$&mismatch"
  end
  echo "i_up_ua = $iup"
  echo "i_dn_ua = $&idn"
end
echo "mismatch_pct = $worst"

* dac ends at mid-window
alter vout dc = $vmid
alter vicp1 dc = 0
alter vicp2 dc = 0
alter vicp3 dc = 0
alter vup_in dc = $vsup
alter vupb_in dc = 0
op
let tmp = -i(vout)*1e6
set iup0 = "$&tmp"
alter vup_in dc = 0
alter vupb_in dc = $vsup
alter vdn_in dc = $vsup
alter vdnb_in dc = 0
op
let icode0 = ($iup0 + i(vout)*1e6)/2
echo "i_code0_ua = $&icode0"
alter vicp0 dc = $vsup
alter vicp1 dc = $vsup
alter vicp2 dc = $vsup
alter vicp3 dc = $vsup
alter vicp4 dc = $vsup
op
let tmp = i(vout)*1e6
set idn31 = "$&tmp"
alter vdn_in dc = 0
alter vdnb_in dc = $vsup
alter vup_in dc = $vsup
alter vupb_in dc = 0
op
let icode31 = ($idn31 - i(vout)*1e6)/2
echo "i_code31_ua = $&icode31"

* trim step from code 8 to 9, code 14
alter vicp0 dc = 0
alter vicp4 dc = 0
op
let tmp = -i(vout)*1e6
set itrim8 = "$&tmp"
alter vtrim0 dc = $vsup
op
let trimstep = 100*(-i(vout)*1e6 - $itrim8)/$itrim8
echo "trim_step_pct = $&trimstep"
alter vtrim0 dc = 0
alter vup_in dc = 0
alter vupb_in dc = $vsup

* bias start-up, park released at 50 ns
* Source and sink are timed in turn, each held on into the output.
alter @vdn_in[pulse] = [ $vsup $vsup 0 30p 30p 1u 2u ]
alter @vdnb_in[pulse] = [ 0 0 0 30p 30p 1u 2u ]
alter @vup_in[pulse] = [ 0 0 0 30p 30p 1u 2u ]
alter @vupb_in[pulse] = [ $vsup $vsup 0 30p 30p 1u 2u ]
tran 1n 1.05u
let ipump = i(vout)
let ifinal = ipump[length(ipump) - 1]
let outside = abs(ipump - ifinal) gt 0.01*abs(ifinal)
let tmp = (vecmax(time*outside) - 50n)*1e6
set settle_source = "$&tmp"
alter @vdn_in[pulse] = [ 0 0 0 30p 30p 1u 2u ]
alter @vdnb_in[pulse] = [ $vsup $vsup 0 30p 30p 1u 2u ]
alter @vup_in[pulse] = [ $vsup $vsup 0 30p 30p 1u 2u ]
alter @vupb_in[pulse] = [ 0 0 0 30p 30p 1u 2u ]
tran 1n 1.05u
let ipump = i(vout)
let ifinal = ipump[length(ipump) - 1]
let outside = abs(ipump - ifinal) gt 0.01*abs(ifinal)
let settle = (vecmax(time*outside) - 50n)*1e6
if settle < $settle_source
  let settle = $settle_source
end
echo "bias_settle_us = $&settle"

* overlap pulses across the window, bias already up
alter @vpark[pwl] = [ 0 0 1n 0 ]
alter @vdn_in[pulse] = [ 0 $vsup 2n 30p 30p 150p 8n ]
alter @vdnb_in[pulse] = [ $vsup 0 2n 30p 30p 150p 8n ]
alter @vup_in[pulse] = [ 0 $vsup 2n 30p 30p 150p 8n ]
alter @vupb_in[pulse] = [ $vsup 0 2n 30p 30p 150p 8n ]
set idle_worst = 0
foreach vo 0.3 $vhi $vmid
  alter vout dc = $vo
  tran 10p 26n 0 10p
  let late = time ge 10n
  let idle_error = vecmax(abs(v(idle) - v(out))*late)*1000
  if idle_error > $idle_worst
    set idle_worst = "$&idle_error"
  end
end
echo "idle_error_mv = $idle_worst"

* supply of pump, amplifier and bias over the last two cycles at mid-window
linearize i(vdd)
let late = time ge 10n
let isupply = -1000*mean(i(vdd)*late)/mean(late)
echo "i_supply_ma = $&isupply"
.endc
.end
