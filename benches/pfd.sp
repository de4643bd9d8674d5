pfd bench: ref and fb from kit inverter drivers, 10 fF pump switch gate on every output

.include ../circuits/pfd.sp

.param period=8n edge=40p width=4n
.param zero=0 late100=100p late20=20p late1=1p early100=-100p early20=-20p early1=-1p

* driver equal to a small standard-cell buffer
.subckt driver in out vdd vss
xm1 mid in vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
xm2 mid in vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xm3 out mid vss vss sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xm4 out mid vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
.ends

vsupply vdd 0 {vdd}

* reference, one edge every period
vref refsource 0 pulse(0 {vdd} 1n {edge} {edge} {width} {period})
xdrvref refsource ref vdd 0 driver

* feedback, one pulse per case, summed in series
vfb0 fb0 0 pulse(0 {vdd} {1n} {edge} {edge} {width} 1)
vfb1 fb1 fb0 pulse(0 {vdd} {1n+1*period+zero} {edge} {edge} {width} 1)
vfb2 fb2 fb1 pulse(0 {vdd} {1n+2*period+late100} {edge} {edge} {width} 1)
vfb3 fb3 fb2 pulse(0 {vdd} {1n+3*period+late20} {edge} {edge} {width} 1)
vfb4 fb4 fb3 pulse(0 {vdd} {1n+4*period+late1} {edge} {edge} {width} 1)
vfb5 fb5 fb4 pulse(0 {vdd} {1n+5*period+early100} {edge} {edge} {width} 1)
vfb6 fb6 fb5 pulse(0 {vdd} {1n+6*period+early20} {edge} {edge} {width} 1)
vfb7 fb7 fb6 pulse(0 {vdd} {1n+7*period+early1} {edge} {edge} {width} 1)
xdrvfb fb7 fb vdd 0 driver

xdut vdd 0 ref fb up upb dn dnb pfd

* pump switch gates
cup up 0 10f
cupb upb 0 10f
cdn dn 0 10f
cdnb dnb 0 10f

.options method=trap
.control
tran 1p 65n 0 5p
let half = 0.5*v(vdd)[0]
let upwidth = vector(8)
let dnwidth = vector(8)
let offset = vector(8)
let skew = vector(8)
let pair = vector(4)
let k = 1
foreach case zero late100 late20 late1 early100 early20 early1
  let start = 0.5n + k*8n
  meas tran tref when v(ref)=$&half rise=1 td=$&start > /dev/null
  meas tran tfb when v(fb)=$&half rise=1 td=$&start > /dev/null
  meas tran uprise when v(up)=$&half rise=1 td=$&start > /dev/null
  meas tran upfall when v(up)=$&half fall=1 td=$&start > /dev/null
  meas tran dnrise when v(dn)=$&half rise=1 td=$&start > /dev/null
  meas tran dnfall when v(dn)=$&half fall=1 td=$&start > /dev/null
  meas tran upbfall when v(upb)=$&half fall=1 td=$&start > /dev/null
  meas tran upbrise when v(upb)=$&half rise=1 td=$&start > /dev/null
  meas tran dnbfall when v(dnb)=$&half fall=1 td=$&start > /dev/null
  meas tran dnbrise when v(dnb)=$&half rise=1 td=$&start > /dev/null
  let upwidth[k] = (upfall - uprise)*1e12
  let dnwidth[k] = (dnfall - dnrise)*1e12
  let offset[k] = (tfb - tref)*1e12
  let pair[0] = upbfall - uprise
  let pair[1] = upbrise - upfall
  let pair[2] = dnbfall - dnrise
  let pair[3] = dnbrise - dnfall
  let skew[k] = vecmax(abs(pair))*1e12
  let upw = upwidth[k]
  let dnw = dnwidth[k]
  if k > 1
    echo "up_{$case}_ps = $&upw"
    echo "dn_{$case}_ps = $&dnw"
  end

  * both high at zero phase
  if k = 1
    let lastrise = uprise
    if dnrise > uprise
      let lastrise = dnrise
    end
    let firstfall = upfall
    if dnfall < upfall
      let firstfall = dnfall
    end
    let overlap = (firstfall - lastrise)*1e12
  end

  * both high to both low, taken on the late cases
  if k = 2
    let lastfall = dnfall
    if upfall > dnfall
      let lastfall = upfall
    end
    let reset = (lastfall - dnrise)*1e12
  end
  let k = k + 1
end

* balance point from the two 1 ps cases
let late = upwidth[4] - dnwidth[4]
let early = upwidth[7] - dnwidth[7]
let balance = offset[4] - late*(offset[4] - offset[7])/(late - early)
let minpulse = upwidth[1]
if dnwidth[1] < minpulse
  let minpulse = dnwidth[1]
end
let maxskew = vecmax(skew)
echo "overlap_ps = $&overlap"
echo "reset_ps = $&reset"
echo "min_pulse_ps = $&minpulse"
echo "balance_ps = $&balance"
echo "skew_ps = $&maxskew"
.endc
.end
