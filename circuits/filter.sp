.subckt filter vdd vss in vctrl iso

* standby control
xm1 isob iso vss vss sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u $ about 0.4 pF of switch gate
xm2 isob iso vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u $ about 0.4 pF of switch gate

* isolation switch
* each path is two devices in series, and in standby the middle nodes are pulled to the far rail
* so that the devices on the vctrl side sit at a reverse gate-source voltage and leak little at 125 C.
* what remains is gate-induced drain leakage of xm6, so keep that device narrow
xm3 in isob midn vss sg13_lv_nmos w=80u l=0.13u ng=8 as=17.2p ad=15.2p ps=103.44u pd=83.04u $ widest that keeps standby leakage under 4 nA at 125 C
xm4 vctrl isob midn vss sg13_lv_nmos w=80u l=0.13u ng=8 as=17.2p ad=15.2p ps=103.44u pd=83.04u $ widest that keeps standby leakage under 4 nA at 125 C
xm5 in iso midp vdd sg13_lv_pmos w=80u l=0.13u ng=8 as=17.2p ad=15.2p ps=103.44u pd=83.04u $ carries the upper part of the window
xm6 midp iso vctrl vdd sg13_lv_pmos w=24u l=0.13u ng=3 as=5.36p ad=5.36p ps=33.34u pd=33.34u $ width capped by its drain leakage into vctrl at 125 C (about 0.12 nA/um)
xm7 midn isob vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u $ standby pull-up, speed irrelevant
xm8 midp iso vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u $ standby pull-down, speed irrelevant

* zero
xr1 vctrl zero vss rppd w=2u l=70u $ 9.1 kOhm, 2 um wide for matching and current density
xc1 zero vss cap_cmim w=69u l=69u $ c1 is eight plates of 7.1 pF
xc2 zero vss cap_cmim w=69u l=69u $ c1 plate
xc3 zero vss cap_cmim w=69u l=69u $ c1 plate
xc4 zero vss cap_cmim w=69u l=69u $ c1 plate
xc5 zero vss cap_cmim w=69u l=69u $ c1 plate
xc6 zero vss cap_cmim w=69u l=69u $ c1 plate
xc7 zero vss cap_cmim w=69u l=69u $ c1 plate
xc8 zero vss cap_cmim w=69u l=69u $ c1 plate

* ripple pole
xc9 vctrl vss cap_cmim w=44.7u l=44.7u $ c2 of 3.0 pF

.ends filter
