vco_bands testbench, every band at both ends of the control window
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include ../circuits/vco.sp
.include ../circuits/coil.sp
.include ../circuits/div2.sp

.options method=trap

vsup vdd 0 {vdd}
vctl vctrl 0 0.3

* band code, set from the control loop
* the bits are held as stiff as in the loop benches, because a band line with about 1 kOhm behind it
* lets the switch gates follow the tank and raises the frequency by about 12 MHz
vband0 band0 0 0
vband1 band1 0 0
vband2 band2 0 0
vband3 band3 0 0
vband4 band4 0 0
vband5 band5 0 0

vpark parksrc 0 0
rpark parksrc park 500

xosc vdd 0 vctrl band0 band1 band2 band3 band4 band5 park outp outn vco
xcoil outp outn 0 coil
xdiv vdd 0 outp outn ip in qp qn div2

* divide-by-2 loads as in the loop benches
cloadip ip 0 25f
cloadin in 0 25f
cloadqp qp 0 15f
cloadqn qn 0 15f

* a kick of about 0.1 V starts the tank, since the simulator has no noise
ikick outn outp pulse(0 5m 20p 5p 5p 15p)
.ic v(ip)=0.8 v(in)=1.1 v(qp)=1.1 v(qn)=0.8

.control
* bands first_band to last_band - 1 into the table; benches/vco_bands.sh runs four such parts
set first_band = 0
set last_band = 64
set table = vco_bands.txt

let supply = @vsup[dc]
let window_high = supply - 0.3
echo "window 0.3 $&window_high" > $table

* the band figures read the window ends alone
set vlist = ( 0.3 $&window_high )

let band = $first_band
while band lt $last_band
  let code = band
  let bit = 0
  while bit lt 6
    let level = (code - 2 * floor(code / 2)) * supply
    alter vband$&bit dc = $&level
    let code = floor(code / 2)
    let bit = bit + 1
  end

  foreach vc $vlist
    alter vctl dc = $vc
    tran 2p 2.5n 0 2p
    let vdiff = v(outp) - v(outn)
    meas tran swing max vdiff from=1.4n to=2.5n
    meas tran tfirst when vdiff=0 rise=1 td=1.2n
    meas tran tlast when vdiff=0 rise=8 td=1.2n
    let freq = 7 / (tlast - tfirst) / 1e9
    if swing lt 0.2
      echo "$&band $vc nan" >> $table
    else
      echo "$&band $vc $&freq" >> $table
    end
    destroy all
  end
  let band = band + 1
end
.endc
.end
