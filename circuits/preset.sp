.subckt preset vdd vss out preset park

* enable, preset while the oscillator runs
xinv_p presetb preset vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u $ static input, minimum size
xinv_n presetb preset vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u $ static input, minimum size
xnor_p1 nor_mid presetb vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.348p ad=0.348p ps=2.98u pd=2.98u $ two in series, twice the width
xnor_p2 en park nor_mid vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.348p ad=0.348p ps=2.98u pd=2.98u $ two in series, twice the width
xnor_n1 en presetb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u $ minimum
xnor_n2 en park vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u $ minimum
xenb_p enb en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u $ drives three gates
xenb_n enb en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u $ drives three gates

* mid-rail divider, 60 uA only while enabled
xhead top enb vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.32p ad=1.52p ps=17.16u pd=8.76u $ a few mV of drop at 60 uA
xr_top top mid vss rppd w=1u l=38.8u $ 10 kohm, so the source is 5 kohm and vctrl settles well inside the 8 us of bias
xr_bot mid bottom vss rppd w=1u l=38.8u $ 10 kohm, equal to the top
xfoot bottom en vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u $ half the header's width for the same drop

* output switch onto the pump side of the isolation switch
* the switch drives the pump output rather than vctrl, so in standby its leakage stays on the
* pump side and the isolated filter holds its charge
xsw_n out en mid vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u $ a few hundred ohms at mid-rail against the 5 kohm source
xsw_p out enb mid vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u $ twice the nmos

cmid mid vss 5f $ estimated wire load
cout out vss 10f $ estimated wire load, the route to the pump output

.ends preset
