.subckt mmd_cml vdd vss ckp ckn modin p park out clock_p clock_n bias

* park
xmpk1 parkb park vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u $ minimum, static
xmpk2 parkb park vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u

* amplifier bias
xmab1 amp_feed park vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u $ cut in park
xrab amp_feed amp_bias vss rppd w=0.5u l=40u $ about 30 uA
xmab2 amp_bias amp_bias vss vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u $ long, so the tail copies it closely
xmab3 amp_bias park vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u

* replica reference, a quarter of vdd below vdd
xmref replica_feed park vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.16p ad=0.58p ps=9.16u pd=4.58u $ cut in park, which also turns the amplifier pair off
xrref1 replica_feed replica_ref vss rppd w=0.5u l=8u
xrref2 replica_ref vss vss rppd w=0.5u l=24u

* replica clock device
* held at a current density a little above threshold, which the coupled clock swings about
xrrep vdd replica vss rppd w=0.5u l=12u $ about 48 uA at typ
xmrp replica bias vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u $ a sixth of a divider clock device

* replica loop
* the replica node drives the diode side, so a rising replica voltage raises the bias
xmra1 amp_mirror replica amp_tail vss sg13_lv_nmos w=8u l=0.5u ng=2 as=2.32p ad=1.16p ps=17.16u pd=8.58u $ long, for gain and matching
xmra2 bias replica_ref amp_tail vss sg13_lv_nmos w=8u l=0.5u ng=2 as=2.32p ad=1.16p ps=17.16u pd=8.58u
xmra3 amp_mirror amp_mirror vdd vdd sg13_lv_pmos w=16u l=0.3u ng=4 as=3.48p ad=2.32p ps=25.74u pd=17.16u $ wide, so the mirror leaves the input pair in saturation near vdd
xmra4 bias amp_mirror vdd vdd sg13_lv_pmos w=16u l=0.3u ng=4 as=3.48p ad=2.32p ps=25.74u pd=17.16u
xmra5 amp_tail amp_bias vss vss sg13_lv_nmos w=8u l=0.5u ng=2 as=2.32p ad=1.16p ps=17.16u pd=8.58u $ eight times the reference, so the bias and the clock levels come up within a few ns of park release
xcbias bias vss cap_cmim w=10u l=10u $ about 150 fF, dominant pole and small enough to charge quickly from park
xmra6 bias park vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u $ bias cut in park

* clock buffer
* the divide-by-2 swings only about 0.3 V at slow, too little to switch tail-less latches
xrbp vdd buffer_p vss rppd w=1u l=3.6u $ 1 kOhm
xrbn vdd buffer_n vss rppd w=1u l=3.6u
xmb1 buffer_n ckp buffer_tail vss sg13_lv_nmos w=8u l=0.13u ng=4 as=1.74p ad=1.16p ps=13.74u pd=9.16u $ steers fully at 0.3 V differential
xmb2 buffer_p ckn buffer_tail vss sg13_lv_nmos w=8u l=0.13u ng=4 as=1.74p ad=1.16p ps=13.74u pd=9.16u
xmb3 buffer_tail bias vss vss sg13_lv_nmos w=24u l=0.13u ng=4 as=5.22p ad=3.48p ps=37.74u pd=25.16u $ 24 times the replica, about 1.1 mA
cbp buffer_p vss 3f $ estimated wire load
cbn buffer_n vss 3f $ estimated wire load

* clock coupling
xccp buffer_p clock_p cap_cmim w=9u l=9u $ about 120 fF, three times the gate load
xccn buffer_n clock_n cap_cmim w=9u l=9u
xrcp clock_p bias vss rppd w=0.5u l=6u $ 3.3 kOhm, corner 10 times below the clock, and the clock level follows the bias within 1 ns
xrcn clock_n bias vss rppd w=0.5u l=6u
ccp clock_p vss 5f $ estimated wire load, the retimer clock included
ccn clock_n vss 5f $ estimated wire load, the retimer clock included

* divider flip-flop, master
xromp vdd om_p vss rppd w=1u l=3.2u $ 0.9 kOhm
xromn vdd om_n vss rppd w=1u l=3.2u
xmom1 om_n o_n om_sample vss sg13_lv_nmos w=8u l=0.13u ng=4 as=1.74p ad=1.16p ps=13.74u pd=9.16u $ near threshold, gain near 2 into the load
xmom2 om_p o_p om_sample vss sg13_lv_nmos w=8u l=0.13u ng=4 as=1.74p ad=1.16p ps=13.74u pd=9.16u
xmom3 om_n om_p om_hold vss sg13_lv_nmos w=10u l=0.13u ng=4 as=2.175p ad=1.45p ps=16.74u pd=11.16u $ gain to leave the balanced state while the clock grows after park, which 6 um lacked at slow
xmom4 om_p om_n om_hold vss sg13_lv_nmos w=10u l=0.13u ng=4 as=2.175p ad=1.45p ps=16.74u pd=11.16u
xmom5 om_sample clock_n vss vss sg13_lv_nmos w=6u l=0.13u ng=2 as=1.74p ad=0.87p ps=13.16u pd=6.58u $ six times the replica
xmom6 om_hold clock_p vss vss sg13_lv_nmos w=6u l=0.13u ng=2 as=1.74p ad=0.87p ps=13.16u pd=6.58u
* a weak pull of a few uA on one master output gives the divider a direction to start from,
* which a balanced latch pair never finds in simulation
xmstart om_n parkb vss vss sg13_lv_nmos w=0.5u l=2u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
comp om_p vss 3f $ estimated wire load
comn om_n vss 3f $ estimated wire load

* swallow
* the pull source is driven rail to rail, so it always outruns the sample pair
xmen1 enable_b modin enable_s1 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u $ three in series, each as wide as an inverter pulldown
xmen2 enable_s1 p enable_s2 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xmen3 enable_s2 parkb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xmen4 enable_b modin vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xmen5 enable_b p vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xmen6 enable_b parkb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xmen7 enable enable_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u $ drives the 4 um pull source
xmen8 enable enable_b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xmsw1 om_p prev_p swallow_c vss sg13_lv_nmos w=6u l=0.13u ng=2 as=1.74p ad=0.87p ps=13.16u pd=6.58u $ steers fully at the previous-state swing
xmsw2 vdd prev_n swallow_c vss sg13_lv_nmos w=6u l=0.13u ng=2 as=1.74p ad=0.87p ps=13.16u pd=6.58u
xmsw3 swallow_c enable vss vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.16p ad=0.58p ps=9.16u pd=4.58u $ at least twice the sample current at every corner

* divider flip-flop, slave
xrosp vdd o_p vss rppd w=1u l=3.2u
xrosn vdd o_n vss rppd w=1u l=3.2u
xmos1 o_n om_p os_sample vss sg13_lv_nmos w=8u l=0.13u ng=4 as=1.74p ad=1.16p ps=13.74u pd=9.16u
xmos2 o_p om_n os_sample vss sg13_lv_nmos w=8u l=0.13u ng=4 as=1.74p ad=1.16p ps=13.74u pd=9.16u
xmos3 o_n o_p os_hold vss sg13_lv_nmos w=10u l=0.13u ng=4 as=2.175p ad=1.45p ps=16.74u pd=11.16u
xmos4 o_p o_n os_hold vss sg13_lv_nmos w=10u l=0.13u ng=4 as=2.175p ad=1.45p ps=16.74u pd=11.16u
xmos5 os_sample clock_p vss vss sg13_lv_nmos w=6u l=0.13u ng=2 as=1.74p ad=0.87p ps=13.16u pd=6.58u
xmos6 os_hold clock_n vss vss sg13_lv_nmos w=6u l=0.13u ng=2 as=1.74p ad=0.87p ps=13.16u pd=6.58u
cosp o_p vss 3f $ estimated wire load
cosn o_n vss 3f $ estimated wire load

* previous-state flip-flop, master
* half the divider current into twice the load, because it drives only the swallow pair
xrpmp vdd pm_p vss rppd w=1u l=5.8u $ 1.6 kOhm
xrpmn vdd pm_n vss rppd w=1u l=5.8u
xmpm1 pm_n o_p pm_sample vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.16p ad=0.58p ps=9.16u pd=4.58u
xmpm2 pm_p o_n pm_sample vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.16p ad=0.58p ps=9.16u pd=4.58u
xmpm3 pm_n pm_p pm_hold vss sg13_lv_nmos w=3u l=0.13u ng=2 as=0.87p ad=0.435p ps=7.16u pd=3.58u
xmpm4 pm_p pm_n pm_hold vss sg13_lv_nmos w=3u l=0.13u ng=2 as=0.87p ad=0.435p ps=7.16u pd=3.58u
xmpm5 pm_sample clock_n vss vss sg13_lv_nmos w=3u l=0.13u ng=2 as=0.87p ad=0.435p ps=7.16u pd=3.58u
xmpm6 pm_hold clock_p vss vss sg13_lv_nmos w=3u l=0.13u ng=2 as=0.87p ad=0.435p ps=7.16u pd=3.58u
cpmp pm_p vss 3f $ estimated wire load
cpmn pm_n vss 3f $ estimated wire load

* previous-state flip-flop, slave
xrpsp vdd prev_p vss rppd w=1u l=5.8u
xrpsn vdd prev_n vss rppd w=1u l=5.8u
xmps1 prev_n pm_p ps_sample vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.16p ad=0.58p ps=9.16u pd=4.58u
xmps2 prev_p pm_n ps_sample vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.16p ad=0.58p ps=9.16u pd=4.58u
xmps3 prev_n prev_p ps_hold vss sg13_lv_nmos w=3u l=0.13u ng=2 as=0.87p ad=0.435p ps=7.16u pd=3.58u
xmps4 prev_p prev_n ps_hold vss sg13_lv_nmos w=3u l=0.13u ng=2 as=0.87p ad=0.435p ps=7.16u pd=3.58u
xmps5 ps_sample clock_p vss vss sg13_lv_nmos w=3u l=0.13u ng=2 as=0.87p ad=0.435p ps=7.16u pd=3.58u
xmps6 ps_hold clock_n vss vss sg13_lv_nmos w=3u l=0.13u ng=2 as=0.87p ad=0.435p ps=7.16u pd=3.58u
cpsp prev_p vss 3f $ estimated wire load
cpsn prev_n vss 3f $ estimated wire load

* converter
* a differential pair into a 1:1 mirror switches where o_p crosses o_n, whatever the common mode
xmcv1 cv_mirror o_p cv_tail vss sg13_lv_nmos w=2u l=0.13u ng=2 as=0.58p ad=0.29p ps=5.16u pd=2.58u $ steers fully at the divider swing
xmcv2 cv_out o_n cv_tail vss sg13_lv_nmos w=2u l=0.13u ng=2 as=0.58p ad=0.29p ps=5.16u pd=2.58u
xmcv3 cv_mirror cv_mirror vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2 as=0.58p ad=0.29p ps=5.16u pd=2.58u
xmcv4 cv_out cv_mirror vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2 as=0.58p ad=0.29p ps=5.16u pd=2.58u
xmcv5 cv_tail bias vss vss sg13_lv_nmos w=2u l=0.13u ng=2 as=0.58p ad=0.29p ps=5.16u pd=2.58u $ twice the replica
xmcv6 cv_out parkb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u $ holds the output up while the bias is cut
xmcv7 out_b cv_out vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xmcv8 out_b cv_out vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xmcv9 out out_b vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u $ drives the second cell and the retimer clocks
xmcv10 out out_b vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
cout out vss 5f $ estimated wire load

.ends mmd_cml
