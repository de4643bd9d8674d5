.subckt cp_amp vdd vss inp inn park out

* constant-gm bias
xm_nref nb_ref nb_ref vss vss sg13_lv_nmos w=2u l=1u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u $ about 45 uA at typ
xm_nbig pb_ref nb_ref rs vss sg13_lv_nmos w=8u l=1u ng=2 as=2.32p ad=1.52p ps=17.16u pd=8.76u $ 4x the diode
xr_bias rs vss vss rppd w=1u l=8u $ 2.1 kohm sets gm, so gbw holds better over corners
xm_pref pb_ref pb_ref vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u $ mirror, half the tail
xm_pmir nb_ref pb_ref vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u $ mirror, 1:1
xm_start nb_ref park vdd vdd sg13_lv_pmos w=0.15u l=20u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u $ start-up leak under 1 uA, off in park
xm_park_ref nb_ref park vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u $ bias cut in park, static

* tail and current switch
* Above about 0.45 vdd the switch takes the whole tail into the nmos pair, so gm stays near flat across the window.
xm_ptail ptail pb_ref vdd vdd sg13_lv_pmos w=8u l=0.5u ng=2 as=2.32p ad=1.52p ps=17.16u pd=8.76u $ 90 uA shared by both pairs
xm_park_sw sw_top park vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u $ cuts the divider in park, 12 uA drops a few mV
xr_sw1 sw_top vsw vss rppd w=0.5u l=110u $ 56 kohm
xr_sw2 vsw vss vss rppd w=0.5u l=90u $ 46 kohm
xm_sw steer vsw ptail vdd sg13_lv_pmos w=32u l=0.25u ng=8 as=6.88p ad=6.08p ps=43.44u pd=35.04u $ wide for low vsg, keeps the tail in saturation
xm_steer steer steer vss vss sg13_lv_nmos w=8u l=0.5u ng=2 as=2.32p ad=1.52p ps=17.16u pd=8.76u $ 1:1 with the nmos tail
xm_ntail ntail steer vss vss sg13_lv_nmos w=8u l=0.5u ng=2 as=2.32p ad=1.52p ps=17.16u pd=8.76u $ short L for headroom at 0.5 V input

* nmos pair
xm_n1 na1 inp ntail vss sg13_lv_nmos w=8u l=0.25u ng=2 as=2.32p ad=1.52p ps=17.16u pd=8.76u $ moderate inversion at 45 uA
xm_n2 na2 inn ntail vss sg13_lv_nmos w=8u l=0.25u ng=2 as=2.32p ad=1.52p ps=17.16u pd=8.76u $ moderate inversion at 45 uA
xm_na1 na1 na_cm vdd vdd sg13_lv_pmos w=12u l=0.25u ng=3 as=2.68p ad=2.68p ps=17.34u pd=17.34u $ a fifth of the output device
xm_na2 na2 na_cm vdd vdd sg13_lv_pmos w=12u l=0.25u ng=3 as=2.68p ad=2.68p ps=17.34u pd=17.34u $ a fifth of the output device
xr_na1 na1 na_cm vss rppd w=1u l=58.2u $ 15 kohm common-mode feedback, lifts the weaker pmos output path
xr_na2 na2 na_cm vss rppd w=1u l=58.2u $ 15 kohm
xm_npo out na1 vdd vdd sg13_lv_pmos w=60u l=0.25u ng=12 as=12.4p ad=11.4p ps=74.96u pd=64.56u $ 5x, sources 920 uA with vsd of 0.3 V
xm_npc nc na2 vdd vdd sg13_lv_pmos w=12u l=0.25u ng=3 as=2.68p ad=2.68p ps=17.34u pd=17.34u $ 1:1 copy
xm_ncd nc nc vss vss sg13_lv_nmos w=4u l=0.25u ng=2 as=1.16p ad=0.76p ps=9.16u pd=4.76u $ diode
xm_nno out nc vss vss sg13_lv_nmos w=20u l=0.25u ng=4 as=4.8p ad=3.8p ps=31.92u pd=21.52u $ 5x, sinks 920 uA

* pmos pair
xm_p1 pa1 inp ptail vdd sg13_lv_pmos w=16u l=0.25u ng=4 as=3.84p ad=3.04p ps=25.92u pd=17.52u $ twice the nmos width for similar gm
xm_p2 pa2 inn ptail vdd sg13_lv_pmos w=16u l=0.25u ng=4 as=3.84p ad=3.04p ps=25.92u pd=17.52u $ twice the nmos width for similar gm
xm_pa1 pa1 pa_cm vss vss sg13_lv_nmos w=4u l=0.25u ng=2 as=1.16p ad=0.76p ps=9.16u pd=4.76u $ a fifth of the output device
xm_pa2 pa2 pa_cm vss vss sg13_lv_nmos w=4u l=0.25u ng=2 as=1.16p ad=0.76p ps=9.16u pd=4.76u $ a fifth of the output device
xr_pa1 pa1 pa_cm vss rppd w=1u l=38.8u $ 10 kohm common-mode feedback for class-AB drive
xr_pa2 pa2 pa_cm vss rppd w=1u l=38.8u $ 10 kohm
xm_pno out pa1 vss vss sg13_lv_nmos w=20u l=0.25u ng=4 as=4.8p ad=3.8p ps=31.92u pd=21.52u $ 5x, sinks 920 uA
xm_pnc pc pa2 vss vss sg13_lv_nmos w=4u l=0.25u ng=2 as=1.16p ad=0.76p ps=9.16u pd=4.76u $ 1:1 copy
xm_pcd pc pc vdd vdd sg13_lv_pmos w=12u l=0.25u ng=3 as=2.68p ad=2.68p ps=17.34u pd=17.34u $ diode
xm_ppo out pc vdd vdd sg13_lv_pmos w=60u l=0.25u ng=12 as=12.4p ad=11.4p ps=74.96u pd=64.56u $ 5x, sources 920 uA

.ends cp_amp
