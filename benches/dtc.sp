dtc code sweep and code change inside an edge
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.include ../circuits/dtc.sp
.options method=trap
.csparam rail={vdd}

vsupply vdd 0 {vdd}
vground vss 0 0
vdut vddut vdd 0

* fb from the divider retimer, 125 MHz
vclock fbdrive vss pulse({vdd} 0 1n 50p 50p 3.95n 8n)
xdrvn in fbdrive vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xdrvp in fbdrive vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u

* codes change 1 ns after each rising edge of in, and edges 1 to 11 run at codes
* 0 1 2 4 8 16 32 63 64 95 127. Edge 12 runs at code 0 while the inputs move to
* 127 about 50 ps after it enters, and edge 13 must then run at 127.
vcode0 code0b vss pwl(0n {vdd} 10n {vdd} 10.04n {0} 18n {0} 18.04n {vdd} 58n {vdd} 58.04n {0} 66n {0} 66.04n {vdd} 74n {vdd} 74.04n {0} 90n {0} 90.04n {vdd} 97.07n {vdd} 97.11n {0})
vcode1 code1b vss pwl(0n {vdd} 18n {vdd} 18.04n {0} 26n {0} 26.04n {vdd} 58n {vdd} 58.04n {0} 66n {0} 66.04n {vdd} 74n {vdd} 74.04n {0} 90n {0} 90.04n {vdd} 97.07n {vdd} 97.11n {0})
vcode2 code2b vss pwl(0n {vdd} 26n {vdd} 26.04n {0} 34n {0} 34.04n {vdd} 58n {vdd} 58.04n {0} 66n {0} 66.04n {vdd} 74n {vdd} 74.04n {0} 90n {0} 90.04n {vdd} 97.07n {vdd} 97.11n {0})
vcode3 code3b vss pwl(0n {vdd} 34n {vdd} 34.04n {0} 42n {0} 42.04n {vdd} 58n {vdd} 58.04n {0} 66n {0} 66.04n {vdd} 74n {vdd} 74.04n {0} 90n {0} 90.04n {vdd} 97.07n {vdd} 97.11n {0})
vcode4 code4b vss pwl(0n {vdd} 42n {vdd} 42.04n {0} 50n {0} 50.04n {vdd} 58n {vdd} 58.04n {0} 66n {0} 66.04n {vdd} 74n {vdd} 74.04n {0} 90n {0} 90.04n {vdd} 97.07n {vdd} 97.11n {0})
vcode5 code5b vss pwl(0n {vdd} 50n {vdd} 50.04n {0} 66n {0} 66.04n {vdd} 82n {vdd} 82.04n {0} 90n {0} 90.04n {vdd} 97.07n {vdd} 97.11n {0})
vcode6 code6b vss pwl(0n {vdd} 66n {vdd} 66.04n {0} 90n {0} 90.04n {vdd} 97.07n {vdd} 97.11n {0})
xcd0n c0 code0b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xcd0p c0 code0b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xcd1n c1 code1b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xcd1p c1 code1b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xcd2n c2 code2b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xcd2p c2 code2b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xcd3n c3 code3b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xcd3p c3 code3b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xcd4n c4 code4b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xcd4p c4 code4b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xcd5n c5 code5b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xcd5p c5 code5b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xcd6n c6 code6b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xcd6p c6 code6b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u

xdut vddut vss in c0 c1 c2 c3 c4 c5 c6 out dtc

* pfd and bbpd input inverters
xpfdn pfdin out vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xpfdp pfdin out vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xbbpdn bbpdin out vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xbbpdp bbpdin out vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
cwire out vss 10f $ estimated wire load

.control
tran 10p 110n
let half = rail / 2
* meas results go to /dev/null because their lines would read as figures
meas tran rise1 trig v(in) val=$&half rise=2 targ v(out) val=$&half rise=2 > /dev/null
meas tran rise2 trig v(in) val=$&half rise=3 targ v(out) val=$&half rise=3 > /dev/null
meas tran rise3 trig v(in) val=$&half rise=4 targ v(out) val=$&half rise=4 > /dev/null
meas tran rise4 trig v(in) val=$&half rise=5 targ v(out) val=$&half rise=5 > /dev/null
meas tran rise5 trig v(in) val=$&half rise=6 targ v(out) val=$&half rise=6 > /dev/null
meas tran rise6 trig v(in) val=$&half rise=7 targ v(out) val=$&half rise=7 > /dev/null
meas tran rise7 trig v(in) val=$&half rise=8 targ v(out) val=$&half rise=8 > /dev/null
meas tran rise8 trig v(in) val=$&half rise=9 targ v(out) val=$&half rise=9 > /dev/null
meas tran rise9 trig v(in) val=$&half rise=10 targ v(out) val=$&half rise=10 > /dev/null
meas tran rise10 trig v(in) val=$&half rise=11 targ v(out) val=$&half rise=11 > /dev/null
meas tran rise11 trig v(in) val=$&half rise=12 targ v(out) val=$&half rise=12 > /dev/null
meas tran rise12 trig v(in) val=$&half rise=13 targ v(out) val=$&half rise=13 > /dev/null
meas tran rise13 trig v(in) val=$&half rise=14 targ v(out) val=$&half rise=14 > /dev/null
meas tran fall11 trig v(in) val=$&half fall=12 targ v(out) val=$&half fall=12 > /dev/null
meas tran supply avg i(vdut) from=9n to=105n > /dev/null

* end-point line
let lsb = (rise11 - rise1) / 127
compose codes values 0 0 1 2 4 8 16 32 63 64 95 127
let delays = 0 * vector(12)
let delays[0] = rise1
let delays[1] = rise1
let delays[2] = rise2
let delays[3] = rise3
let delays[4] = rise4
let delays[5] = rise5
let delays[6] = rise6
let delays[7] = rise7
let delays[8] = rise8
let delays[9] = rise9
let delays[10] = rise10
let delays[11] = rise11
let error = abs(delays - rise1 - codes * lsb)
let inl = vecmax(error)

let range_ps = (rise11 - rise1) * 1e12
let lsb_ps = lsb * 1e12
let delay0_ps = rise1 * 1e12
let inl_ps = inl * 1e12
let dr8_edge_delay_ps = rise12 * 1e12
let dr8_error_ps = (rise12 - rise1) * 1e12
let dr8_next_delay_ps = rise13 * 1e12
let fall127_ps = fall11 * 1e12
let power_uw = -supply * rail * 1e6
echo "range_ps = $&range_ps"
echo "lsb_ps = $&lsb_ps"
echo "delay0_ps = $&delay0_ps"
echo "inl_ps = $&inl_ps"
echo "dr8_edge_delay_ps = $&dr8_edge_delay_ps"
echo "dr8_error_ps = $&dr8_error_ps"
echo "dr8_next_delay_ps = $&dr8_next_delay_ps"
echo "fall127_ps = $&fall127_ps"
echo "power_uw = $&power_uw"

* supply sensitivity at codes 0 and 127, from runs with the supply 10 mV above and below
* each run makes a new plot, so the delays are carried as variables
let tmp = rail + 0.01
set supply = "$&tmp"
let tmp = (rail + 0.01)/2
set threshold = "$&tmp"
alter vsupply dc = $supply
tran 10p 92n
meas tran uprise1 trig v(in) val=$threshold rise=2 targ v(out) val=$threshold rise=2 > /dev/null
meas tran uprise11 trig v(in) val=$threshold rise=12 targ v(out) val=$threshold rise=12 > /dev/null
set up0 = "$&uprise1"
set up127 = "$&uprise11"
let tmp = rail - 0.01
set supply = "$&tmp"
let tmp = (rail - 0.01)/2
set threshold = "$&tmp"
alter vsupply dc = $supply
tran 10p 92n
meas tran downrise1 trig v(in) val=$threshold rise=2 targ v(out) val=$threshold rise=2 > /dev/null
meas tran downrise11 trig v(in) val=$threshold rise=12 targ v(out) val=$threshold rise=12 > /dev/null
let supply_code0_ps_per_mv = ($up0 - downrise1) * 1e12 / 20
let supply_code127_ps_per_mv = ($up127 - downrise11) * 1e12 / 20
echo "supply_code0_ps_per_mv = $&supply_code0_ps_per_mv"
echo "supply_code127_ps_per_mv = $&supply_code127_ps_per_mv"
.endc

.end
