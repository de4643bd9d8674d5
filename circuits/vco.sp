.subckt vco vdd vss vctrl band0 band1 band2 band3 band4 band5 park outp outn

* park header
xheader top park vdd vdd sg13_lv_pmos w=100u l=0.13u ng=25 as=19.6p ad=19.6p ps=113.8u pd=113.8u $ switch, about 0.1 V drop at 4.9 mA

* cross-coupled pairs
xpmos1 outp outn top top sg13_lv_pmos w=160u l=0.15u ng=40 as=31.6p ad=30.4p ps=183.8u pd=175.2u $ 0.15 um for lower gds than minimum length
xpmos2 outn outp top top sg13_lv_pmos w=160u l=0.15u ng=40 as=31.6p ad=30.4p ps=183.8u pd=175.2u
xnmos1 outp outn vss vss sg13_lv_nmos w=160u l=0.15u ng=40 as=31.6p ad=30.4p ps=183.8u pd=175.2u $ same width as the pmos to hold the common mode near 0.5 V
xnmos2 outn outp vss vss sg13_lv_nmos w=160u l=0.15u ng=40 as=31.6p ad=30.4p ps=183.8u pd=175.2u

* varactor gate bias
* the transition sits near vctrl = vgate + 0.6 V once the tank swing is included, so the gates
* are held only a few tens of millivolts above ground
xbiastop vdd vbias vss rppd w=0.5u l=60u $ about 30 kOhm, 40 uA
xbiasbottom vbias vss vss rppd w=0.5u l=1.15u $ about 28 mV at typ, as high as the fast corner's gain near mid-window allows
xbiascap vbias vss cap_cmim w=12u l=12u

* varactors, wide-swing group
* inversion mode with the n-well on vdd, so the C-V curve never folds back into accumulation
xvarwidep vctrl gatewidep vctrl vdd sg13_lv_pmos w=6u l=0.5u ng=6 as=1.44p ad=1.14p ps=10.88u pd=8.28u $ centred near 0.65 V, broad
xvarwiden vctrl gatewiden vctrl vdd sg13_lv_pmos w=6u l=0.5u ng=6 as=1.44p ad=1.14p ps=10.88u pd=8.28u
xcouplewidep outp gatewidep cap_cmim w=18.5u l=18.5u $ about 14 times the largest varactor capacitance, so the gate sees most of the swing
xcouplewiden outn gatewiden cap_cmim w=18.5u l=18.5u
xfeedwidep gatewidep vbias vss rppd w=0.5u l=20u $ 10 kOhm, far above the tank impedance
xfeedwiden gatewiden vbias vss rppd w=0.5u l=20u

* varactors, narrow-swing group
* a small coupling capacitor keeps the swing low and pulls this group's transition under mid-window,
* which flattens the sum of both groups
xvarnarrowp vctrl gatenarrowp vctrl vdd sg13_lv_pmos w=4u l=0.5u ng=4 as=1.06p ad=0.76p ps=8.12u pd=5.52u $ centred near 0.5 V
xvarnarrown vctrl gatenarrown vctrl vdd sg13_lv_pmos w=4u l=0.5u ng=4 as=1.06p ad=0.76p ps=8.12u pd=5.52u
xcouplenarrowp outp gatenarrowp cap_cmim w=3.8u l=3.8u
xcouplenarrown outn gatenarrown cap_cmim w=3.8u l=3.8u
xfeednarrowp gatenarrowp vbias vss rppd w=0.5u l=20u
xfeednarrown gatenarrown vbias vss rppd w=0.5u l=20u

* fixed tank capacitance
xfixed outp outn cap_cmim w=9.88u l=9.88u $ band 0 near 8.04 GHz at typ and 7.71 GHz with ff transistors and wcs passives at 1.26 V

* switched bank
* an off switch has its nodes pulled to vdd through the resistors, so the tank swing cannot turn it on
* the capacitors are sized for binary steps at the tank, not binary area, because the switch junctions
* and pull-ups left in series with an off bit take a larger share of the small bits
* band bit 0
xcap0p outp bank0p cap_cmim w=2.75u l=2.75u $ about 11.7 fF, 14 to 21 MHz a step at typ
xcap0n outn bank0n cap_cmim w=2.75u l=2.75u
xswitch0 bank0p band0 bank0n vss sg13_lv_nmos w=5u l=0.13u ng=2 as=1.7p ad=0.95p ps=11.36u pd=5.76u $ switch q about 25 at 7.5 GHz, kept because this bit carries a sixty-third of the bank loss
xpull0p bank0p bandb0 vss rppd w=0.5u l=40u $ 20 kOhm, holds an off switch at vdd
xpull0n bank0n bandb0 vss rppd w=0.5u l=40u
xinv0n bandb0 band0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum, static
xinv0p bandb0 band0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* band bit 1
xcap1p outp bank1p cap_cmim w=3.84u l=3.84u
xcap1n outn bank1n cap_cmim w=3.84u l=3.84u
xswitch1 bank1p band1 bank1n vss sg13_lv_nmos w=12.5u l=0.13u ng=5 as=2.75p ad=2.75p ps=17.2u pd=17.2u $ a quarter over binary weight for q about 31, as wide as the top band allows at the fast-and-hot crossing
xpull1p bank1p bandb1 vss rppd w=0.5u l=40u
xpull1n bank1n bandb1 vss rppd w=0.5u l=40u
xinv1n bandb1 band1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xinv1p bandb1 band1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* band bit 2
xcap2p outp bank2p cap_cmim w=5.36u l=5.36u
xcap2n outn bank2n cap_cmim w=5.36u l=5.36u
xswitch2 bank2p band2 bank2n vss sg13_lv_nmos w=25u l=0.13u ng=10 as=5.5p ad=4.75p ps=34.4u pd=28.8u $ binary weight
xpull2p bank2p bandb2 vss rppd w=0.5u l=40u
xpull2n bank2n bandb2 vss rppd w=0.5u l=40u
xinv2n bandb2 band2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xinv2p bandb2 band2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* band bit 3
xcap3p outp bank3p cap_cmim w=7.53u l=7.53u
xcap3n outn bank3n cap_cmim w=7.53u l=7.53u
xswitch3 bank3p band3 bank3n vss sg13_lv_nmos w=50u l=0.13u ng=20 as=10.25p ad=9.5p ps=63.2u pd=57.6u $ binary weight
xpull3p bank3p bandb3 vss rppd w=0.5u l=40u
xpull3n bank3n bandb3 vss rppd w=0.5u l=40u
xinv3n bandb3 band3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xinv3p bandb3 band3 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* band bit 4
xcap4p outp bank4p cap_cmim w=10.62u l=10.62u
xcap4n outn bank4n cap_cmim w=10.62u l=10.62u
xswitch4 bank4p band4 bank4n vss sg13_lv_nmos w=100u l=0.13u ng=40 as=19.75p ad=19p ps=120.8u pd=115.2u $ binary weight
xpull4p bank4p bandb4 vss rppd w=0.5u l=40u
xpull4n bank4n bandb4 vss rppd w=0.5u l=40u
xinv4n bandb4 band4 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xinv4p bandb4 band4 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* band bit 5
xcap5p outp bank5p cap_cmim w=15.02u l=15.02u
xcap5n outn bank5n cap_cmim w=15.02u l=15.02u
xswitch5 bank5p band5 bank5n vss sg13_lv_nmos w=200u l=0.13u ng=80 as=38.75p ad=38p ps=236u pd=230.4u $ binary weight
xpull5p bank5p bandb5 vss rppd w=0.5u l=40u
xpull5n bank5n bandb5 vss rppd w=0.5u l=40u
xinv5n bandb5 band5 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xinv5p bandb5 band5 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* wiring
cwirep outp vss 10f $ estimated wire load
cwiren outn vss 10f $ estimated wire load
.ends vco
