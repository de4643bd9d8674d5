.subckt cp_bias vdd vss park nbias pbias

* park inverter
xpark_p parkb park vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u $ static input, minimum size
xpark_n parkb park vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u $ static input, minimum size

* reference divider
xr_top vdd vref vss rppd w=1u l=194u $ 50 kohm over 10 kohm gives vdd/6, 20 uA
xr_bot vref div_low vss rppd w=1u l=38.8u $ 10 kohm
xm_div div_low parkb vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u $ under 1 mV drop at 20 uA

* loop amplifier bias
xm_tb tail_bias tail_bias vdd vdd sg13_lv_pmos w=4u l=1u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u $ 10 uA diode, matches the tail
xr_tb tail_bias tb_low vss rppd w=0.5u l=116u $ 60 kohm for 10 uA
xm_tbs tb_low parkb vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u $ switch, negligible drop
xm_tbp tail_bias parkb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u $ clamp, no dc current

* loop amplifier
xm_tail tail tail_bias vdd vdd sg13_lv_pmos w=4u l=1u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u $ 10 uA tail
xm_in1 fold vref tail vdd sg13_lv_pmos w=8u l=2u ng=2 as=2.32p ad=1.52p ps=17.16u pd=8.76u $ pmos pair for the 0.2 V input, long L for offset
xm_in2 gate vsense tail vdd sg13_lv_pmos w=8u l=2u ng=2 as=2.32p ad=1.52p ps=17.16u pd=8.76u $ pmos pair for the 0.2 V input, long L for offset
xm_ld1 fold fold vss vss sg13_lv_nmos w=2u l=4u ng=2 as=0.58p ad=0.58p ps=5.16u pd=5.16u $ long L, so the diode sits near the gate voltage; two fingers for the common centroid
xm_ld2 gate fold vss vss sg13_lv_nmos w=2u l=4u ng=2 as=0.58p ad=0.58p ps=5.16u pd=5.16u $ long L for gain; two fingers for the common centroid
xc_comp gate vss cap_cmim w=14u l=14u
xm_gpd gate park vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u $ clamp, no dc current

* reference current
xm_force pbias gate vsense vss sg13_lv_nmos w=10u l=0.5u ng=2 as=2.9p ad=1.9p ps=21.16u pd=10.76u $ 40 uA near weak inversion keeps the gate inside the amplifier swing
xr_b vsense vss vss rppd w=2u l=37.5u $ 4.85 kohm, 40 uA with the loop offset included

* pbias diode
xm_pb1 pb_mid pbias vdd vdd sg13_lv_pmos w=15u l=1u ng=2 as=4.35p ad=2.85p ps=31.16u pd=15.76u $ two pump source units at 20 uA
xm_pb2 pbias pbias pb_mid vdd sg13_lv_pmos w=60u l=0.5u ng=2 as=17.4p ad=11.4p ps=121.16u pd=60.76u $ self-cascode top, as in the pump

* nbias diode
xm_nm1 nm_mid pbias vdd vdd sg13_lv_pmos w=7.5u l=1u ng=1 as=2.175p ad=2.175p ps=15.58u pd=15.58u $ one pump source unit, 20 uA
xm_nm2 nbias pbias nm_mid vdd sg13_lv_pmos w=30u l=0.5u ng=1 as=8.7p ad=8.7p ps=60.58u pd=60.58u $ self-cascode top
xm_nb1 nb_mid nbias vss vss sg13_lv_nmos w=3u l=1u ng=1 as=0.87p ad=0.87p ps=6.58u pd=6.58u $ one pump sink unit
xm_nb2 nbias nbias nb_mid vss sg13_lv_nmos w=24u l=0.5u ng=1 as=6.96p ad=6.96p ps=48.58u pd=48.58u $ self-cascode top, as in the pump

* park clamps
xm_pbu pbias parkb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u $ clamp, no dc current
xm_nbd nbias park vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u $ clamp, no dc current

.ends cp_bias
