.subckt vco vdd vss vctrl band0 band1 band2 band3 band4 band5 park outp outn

* park header
xheader top park vdd vdd sg13_lv_pmos w=100u l=0.13u ng=25 as=29p ad=29p ps=214.5u pd=214.5u $ switch, about 0.1 V drop at 4.9 mA

* cross-coupled pairs
xpmos1 outp outn top top sg13_lv_pmos w=160u l=0.15u ng=40 as=46.4p ad=46.4p ps=343.2u pd=343.2u $ 0.15 um for lower gds than minimum length
xpmos2 outn outp top top sg13_lv_pmos w=160u l=0.15u ng=40 as=46.4p ad=46.4p ps=343.2u pd=343.2u
xnmos1 outp outn vss vss sg13_lv_nmos w=160u l=0.15u ng=40 as=46.4p ad=46.4p ps=343.2u pd=343.2u $ same width as the pmos to hold the common mode near 0.5 V
xnmos2 outn outp vss vss sg13_lv_nmos w=160u l=0.15u ng=40 as=46.4p ad=46.4p ps=343.2u pd=343.2u

* varactors
xvar1 vctrl outp vctrl vctrl sg13_lv_pmos w=24u l=0.5u ng=24 as=6.96p ad=6.96p ps=61.92u pd=61.92u $ about -100 MHz/V across the control window
xvar2 vctrl outn vctrl vctrl sg13_lv_pmos w=24u l=0.5u ng=24 as=6.96p ad=6.96p ps=61.92u pd=61.92u

* fixed tank capacitance
xfixed outp outn cap_cmim w=8.80u l=8.80u $ puts band 32 near 7.5 GHz

* switched bank
* an off switch has its nodes pulled to vdd through the resistors, so the tank swing cannot turn it on
* band bit 0
xcap0p outp bank0p cap_cmim w=2.55u l=2.55u $ 9.8 fF unit, about 17 MHz a step
xcap0n outn bank0n cap_cmim w=2.55u l=2.55u
xswitch0 bank0p band0 bank0n vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.16p ad=1.16p ps=9.16u pd=9.16u $ switch q about 25 at 7.5 GHz
xpull0p bank0p bandb0 vss rppd w=0.5u l=40u $ 20 kOhm, holds an off switch at vdd
xpull0n bank0n bandb0 vss rppd w=0.5u l=40u
xinv0n bandb0 band0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u $ minimum, static
xinv0p bandb0 band0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u

* band bit 1
xcap1p outp bank1p cap_cmim w=3.61u l=3.61u
xcap1n outn bank1n cap_cmim w=3.61u l=3.61u
xswitch1 bank1p band1 bank1n vss sg13_lv_nmos w=8u l=0.13u ng=4 as=2.32p ad=2.32p ps=18.32u pd=18.32u $ binary weight
xpull1p bank1p bandb1 vss rppd w=0.5u l=40u
xpull1n bank1n bandb1 vss rppd w=0.5u l=40u
xinv1n bandb1 band1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xinv1p bandb1 band1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u

* band bit 2
xcap2p outp bank2p cap_cmim w=5.10u l=5.10u
xcap2n outn bank2n cap_cmim w=5.10u l=5.10u
xswitch2 bank2p band2 bank2n vss sg13_lv_nmos w=16u l=0.13u ng=8 as=4.64p ad=4.64p ps=36.64u pd=36.64u $ binary weight
xpull2p bank2p bandb2 vss rppd w=0.5u l=40u
xpull2n bank2n bandb2 vss rppd w=0.5u l=40u
xinv2n bandb2 band2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xinv2p bandb2 band2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u

* band bit 3
xcap3p outp bank3p cap_cmim w=7.21u l=7.21u
xcap3n outn bank3n cap_cmim w=7.21u l=7.21u
xswitch3 bank3p band3 bank3n vss sg13_lv_nmos w=32u l=0.13u ng=16 as=9.28p ad=9.28p ps=73.28u pd=73.28u $ binary weight
xpull3p bank3p bandb3 vss rppd w=0.5u l=40u
xpull3n bank3n bandb3 vss rppd w=0.5u l=40u
xinv3n bandb3 band3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xinv3p bandb3 band3 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u

* band bit 4
xcap4p outp bank4p cap_cmim w=10.20u l=10.20u
xcap4n outn bank4n cap_cmim w=10.20u l=10.20u
xswitch4 bank4p band4 bank4n vss sg13_lv_nmos w=64u l=0.13u ng=32 as=18.56p ad=18.56p ps=146.6u pd=146.6u $ binary weight
xpull4p bank4p bandb4 vss rppd w=0.5u l=40u
xpull4n bank4n bandb4 vss rppd w=0.5u l=40u
xinv4n bandb4 band4 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xinv4p bandb4 band4 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u

* band bit 5
xcap5p outp bank5p cap_cmim w=14.42u l=14.42u
xcap5n outn bank5n cap_cmim w=14.42u l=14.42u
xswitch5 bank5p band5 bank5n vss sg13_lv_nmos w=128u l=0.13u ng=64 as=37.12p ad=37.12p ps=293.1u pd=293.1u $ binary weight
xpull5p bank5p bandb5 vss rppd w=0.5u l=40u
xpull5n bank5n bandb5 vss rppd w=0.5u l=40u
xinv5n bandb5 band5 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xinv5p bandb5 band5 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u

* wiring
cwirep outp vss 10f $ estimated wire load
cwiren outn vss 10f $ estimated wire load
.ends vco
