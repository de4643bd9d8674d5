vco testbench, oscillator with coil and divide-by-2 load
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include ../circuits/vco.sp
.include ../circuits/coil.sp
.include ../circuits/div2.sp

.param vdd=1.2
.param band=32
.options method=trap

vcore vddcore 0 {vdd}
vdiv vdddiv 0 {vdd}
vctl vctrl 0 0.6

* band code
vband0 band0 0 {vdd*(floor(band/1) - 2*floor(band/2))}
vband1 band1 0 {vdd*(floor(band/2) - 2*floor(band/4))}
vband2 band2 0 {vdd*(floor(band/4) - 2*floor(band/8))}
vband3 band3 0 {vdd*(floor(band/8) - 2*floor(band/16))}
vband4 band4 0 {vdd*(floor(band/16) - 2*floor(band/32))}
vband5 band5 0 {vdd*(floor(band/32) - 2*floor(band/64))}

* park released at 0.2 ns by a driver of about 500 Ohm
vpark parksrc 0 pulse({vdd} 0 0.2n 50p 50p 1 2)
rpark parksrc park 500

xosc vddcore 0 vctrl band0 band1 band2 band3 band4 band5 park outp outn vco
xcoil outp outn 0 coil
xdiv vdddiv 0 outp outn ip in qp qn div2

* next-stage load of the divider outputs
cloadip ip 0 20f
cloadin in 0 20f
cloadqp qp 0 20f
cloadqn qn 0 20f

* start-up kick of about 2 mV, since the simulator has no noise to start the tank
ikick outn outp pulse(0 50u 0.3n 10p 10p 20p)
.ic v(ip)=1.1 v(in)=0.8 v(qp)=1.1 v(qn)=0.8

.control
foreach vc 0.6 0.3 0.9
  alter vctl dc = $vc
  tran 2p 10n 0 2p
  meas tran tstart when v(outp)=v(outn) rise=1 td=6n
  meas tran tstop when v(outp)=v(outn) rise=21 td=6n
  let fnow = 20 / (tstop - tstart) / 1e9
  set fvc = "$&fnow"
  if $vc = 0.6
    set f06 = "$&fnow"
    meas tran icore avg i(vcore) from=8n to=10n
    let i_core_ma = -icore * 1000
    let vdiff = v(outp) - v(outn)
    meas tran vdiffmax max vdiff from=8n to=10n
    meas tran vdiffmin min vdiff from=8n to=10n
    let amp_diff_v = (vdiffmax - vdiffmin) / 2
    let threshold = 0.9 * amp_diff_v
    meas tran tup when vdiff=$&threshold rise=1
    let startup_ns = (tup - 0.2e-9) * 1e9
    set icore_text = "$&i_core_ma"
    set amp_text = "$&amp_diff_v"
    set startup_text = "$&startup_ns"
  end
  if $vc = 0.3
    set f03 = "$&fnow"
  end
  if $vc = 0.9
    set f09 = "$&fnow"
  end
  destroy all
end

let kvco = ($f09 - $f03) / 0.6 * 1000
echo "f_ghz_at_0p3 = $f03"
echo "f_ghz_at_0p6 = $f06"
echo "f_ghz_at_0p9 = $f09"
echo "kvco_mhz_per_v = $&kvco"
echo "i_core_ma = $icore_text"
echo "amp_diff_v = $amp_text"
echo "startup_ns = $startup_text"
.endc
.end
