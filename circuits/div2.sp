.subckt div2 vdd vss inp inn park ip in qp qn

* clock bias
* the clock pairs have no tail device and mirror this reference, so the stack is two devices high
xpark_top reference_top park vdd vdd sg13_lv_pmos w=16u l=0.13u ng=4 as=3.84p ad=3.04p ps=25.92u pd=17.52u $ wide, so it moves the clock bias by under 1 %
xrref reference_top ckbias vss rppd w=1u l=16u $ about 130 uA at typ with the park switch, so the divider draws 3.1 mA at typ
xpark_clamp ckbias park vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u $ holds every clock pair off in park, static
xref ckbias ckbias vss vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u $ sets the clock pair current
xcbias ckbias vss cap_cmim w=12u l=12u

* clock coupling
xccp inp ckp cap_cmim w=7.3u l=7.3u $ 80 fF, well above the clock gate load
xccn inn ckn cap_cmim w=7.3u l=7.3u
xrckp ckp ckbias vss rppd w=0.5u l=19u $ 10 kOhm, corner far below the clock
xrckn ckn ckbias vss rppd w=0.5u l=19u

* latch i
xtracki tracki ckp vss vss sg13_lv_nmos w=16u l=0.13u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u $ 4 times the reference
xholdi holdi ckn vss vss sg13_lv_nmos w=16u l=0.13u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u
xdatapi in qn tracki vss sg13_lv_nmos w=16u l=0.13u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u $ as wide as the clock device, for gain into the MMD and gate loads
xdatani ip qp tracki vss sg13_lv_nmos w=16u l=0.13u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u
xkeeppi in ip holdi vss sg13_lv_nmos w=16u l=0.13u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u $ matches the data pair
xkeepni ip in holdi vss sg13_lv_nmos w=16u l=0.13u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u
xloadip vdd ip vss rppd w=2u l=3.8u $ 530 Ohm, which keeps the swing at slow on the smaller latch current
xloadin vdd in vss rppd w=2u l=3.8u

* latch q
xtrackq trackq ckn vss vss sg13_lv_nmos w=16u l=0.13u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u
xholdq holdq ckp vss vss sg13_lv_nmos w=16u l=0.13u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u
xdatapq qn ip trackq vss sg13_lv_nmos w=16u l=0.13u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u
xdatanq qp in trackq vss sg13_lv_nmos w=16u l=0.13u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u
xkeeppq qn qp holdq vss sg13_lv_nmos w=16u l=0.13u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u
xkeepnq qp qn holdq vss sg13_lv_nmos w=16u l=0.13u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u
xloadqp vdd qp vss rppd w=2u l=3.8u
xloadqn vdd qn vss rppd w=2u l=3.8u

* wiring
cwireip ip vss 5f $ estimated wire load
cwirein in vss 5f $ estimated wire load
cwireqp qp vss 5f $ estimated wire load
cwireqn qn vss 5f $ estimated wire load
.ends div2
