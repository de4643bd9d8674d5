refdiv4 bench: reference from a kit inverter driver, reset pulses, tog into a logic input

.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.include ../circuits/refdiv4.sp

.param period=8n edge=40p
.csparam refperiod={period}

* driver equal to a small standard-cell buffer
.subckt driver in out vdd vss
xm1 mid in vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
xm2 mid in vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xm3 out mid vss vss sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xm4 out mid vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
.ends

vsupply vdd 0 {vdd}
vref refsource 0 pulse(0 {vdd} 1n {edge} {edge} {period/2-edge} {period})
xdrvref refsource ref vdd 0 driver

* reset at start, then again while tog is high
vrst0 rst0 0 pulse({vdd} 0 10n {edge} {edge} 1 2)
vrst1 rstsource rst0 pulse(0 {vdd} 120n {edge} {edge} 3n 1)
xdrvrst rstsource rst vdd 0 driver

xdut vdd 0 ref rst tog refdiv4

* logic input
xmload1 togload tog 0 0 sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xmload2 togload tog vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u

.options method=trap
.control
tran 1p 170n 0 20p
let half = 0.5*v(vdd)[0]

* toggle half periods after the first reset, in reference periods
meas tran release1 when v(rst)=$&half fall=1 > /dev/null
meas tran firstrise when v(tog)=$&half rise=1 td=10n > /dev/null
meas tran firstfall when v(tog)=$&half fall=1 td=10n > /dev/null
meas tran secondrise when v(tog)=$&half rise=2 td=10n > /dev/null
let highrefs = (firstfall - firstrise)/refperiod
let lowrefs = (secondrise - firstfall)/refperiod
echo "tog_half_period_refs = $&highrefs"
echo "tog_half_period_refs = $&lowrefs"

* delay from the reference edge just before
let window = firstrise - 8n
meas tran refedge when v(ref)=$&half rise=1 td=$&window > /dev/null
let togdelay = (firstrise - refedge)*1e12
echo "tog_delay_ps = $&togdelay"

* tog low during both resets, and its first rise after each release on the fourth reference edge
meas tran before find v(tog) at=9.5n > /dev/null
meas tran tighigh find v(tog) at=119n > /dev/null
meas tran cleared find v(tog) at=122n > /dev/null
meas tran fourth1 when v(ref)=$&half rise=4 td=$&release1 > /dev/null
meas tran fifth1 when v(ref)=$&half rise=5 td=$&release1 > /dev/null
meas tran release2 when v(rst)=$&half fall=2 > /dev/null
meas tran fourth2 when v(ref)=$&half rise=4 td=$&release2 > /dev/null
meas tran fifth2 when v(ref)=$&half rise=5 td=$&release2 > /dev/null
meas tran early1 max v(tog) from=$&release1 to=$&fourth1 > /dev/null
meas tran early2 max v(tog) from=$&release2 to=$&fourth2 > /dev/null
meas tran risen1 find v(tog) at=$&fifth1 > /dev/null
meas tran risen2 find v(tog) at=$&fifth2 > /dev/null
let restart1 = (early1 lt half) & (risen1 gt half)
let restart2 = (early2 lt half) & (risen2 gt half)
let resetok = (before lt half) & (tighigh gt half) & (cleared lt half) & restart1 & restart2
echo "reset_ok = $&resetok"
.endc
.end
