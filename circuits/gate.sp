.subckt gate vdd vss ckp ckn en rst por out

* bias
xr_bias vdd bias vss rppd w=1u l=46u $ 12k into the diode gives about 47 uA
xm_bias bias bias vss vss sg13_lv_nmos w=1u l=0.26u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u $ reference, same length as every tail

* clock buffer
* the divider sees only this pair, so the gate adds about 10 fF to each divider output
xr_clock_p vdd clock_p vss rppd w=1u l=2.6u $ 700 ohm keeps the pole near 4 GHz with every latch clock gate on it
xr_clock_n vdd clock_n vss rppd w=1u l=2.6u $ matches clock_p
xm_clock_in_p clock_n ckp clock_tail vss sg13_lv_nmos w=6u l=0.13u ng=1 as=1.74p ad=1.74p ps=12.58u pd=12.58u $ gain above 2 on the divider swing
xm_clock_in_n clock_p ckn clock_tail vss sg13_lv_nmos w=6u l=0.13u ng=1 as=1.74p ad=1.74p ps=12.58u pd=12.58u $ matches clock_in_p
xm_clock_tail clock_tail bias vss vss sg13_lv_nmos w=14u l=0.26u ng=1 as=4.06p ad=4.06p ps=28.58u pd=28.58u $ about 0.8 mA for 0.55 V swing

* enable input
xm_enable_invert_n enable_b en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u $ minimum, drives one 2 um gate
xm_enable_invert_p enable_b en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u $ twice the nmos for equal edges

* synchroniser, first stage
* rst clears master1 only, so a clear always crosses one and a half periods of latches before it reaches the gating latch
xr_master1_p vdd master1_p vss rppd w=1u l=10u $ 2.6k with 190 uA gives 0.5 V, loop gain near 2 for fast resolution
xr_master1_n vdd master1_n vss rppd w=1u l=10u $ matches master1_p
xm_master1_track_p master1_n en master1_track vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u $ full cmos levels steer it, small is enough
xm_master1_track_n master1_p enable_b master1_track vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u $ matches track_p
xm_master1_hold_p master1_n master1_p master1_hold vss sg13_lv_nmos w=3u l=0.13u ng=1 as=0.87p ad=0.87p ps=6.58u pd=6.58u $ low vgs keeps the clock switch below out of triode
xm_master1_hold_n master1_p master1_n master1_hold vss sg13_lv_nmos w=3u l=0.13u ng=1 as=0.87p ad=0.87p ps=6.58u pd=6.58u $ matches hold_p
xm_master1_clock_track master1_track clock_n master1_tail vss sg13_lv_nmos w=3u l=0.13u ng=1 as=0.87p ad=0.87p ps=6.58u pd=6.58u $ off side stays off with the tail near 0.3 V
xm_master1_clock_hold master1_hold clock_p master1_tail vss sg13_lv_nmos w=3u l=0.13u ng=1 as=0.87p ad=0.87p ps=6.58u pd=6.58u $ matches clock_track
xm_master1_tail master1_tail bias vss vss sg13_lv_nmos w=4u l=0.26u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u $ 4x the reference
xm_master1_clear_rst master1_p rst vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u $ overrides the tail and pulls master1_p near 0.3 V
xm_master1_clear_por master1_p por vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u $ same as the rst clear

xr_slave1_p vdd slave1_p vss rppd w=1u l=10u $ as master1
xr_slave1_n vdd slave1_n vss rppd w=1u l=10u $ as master1
xm_slave1_track_p slave1_n master1_p slave1_track vss sg13_lv_nmos w=3u l=0.13u ng=1 as=0.87p ad=0.87p ps=6.58u pd=6.58u $ low vgs on a 0.5 V input
xm_slave1_track_n slave1_p master1_n slave1_track vss sg13_lv_nmos w=3u l=0.13u ng=1 as=0.87p ad=0.87p ps=6.58u pd=6.58u $ matches track_p
xm_slave1_hold_p slave1_n slave1_p slave1_hold vss sg13_lv_nmos w=3u l=0.13u ng=1 as=0.87p ad=0.87p ps=6.58u pd=6.58u $ as master1
xm_slave1_hold_n slave1_p slave1_n slave1_hold vss sg13_lv_nmos w=3u l=0.13u ng=1 as=0.87p ad=0.87p ps=6.58u pd=6.58u $ as master1
xm_slave1_clock_track slave1_track clock_p slave1_tail vss sg13_lv_nmos w=3u l=0.13u ng=1 as=0.87p ad=0.87p ps=6.58u pd=6.58u $ as master1
xm_slave1_clock_hold slave1_hold clock_n slave1_tail vss sg13_lv_nmos w=3u l=0.13u ng=1 as=0.87p ad=0.87p ps=6.58u pd=6.58u $ as master1
xm_slave1_tail slave1_tail bias vss vss sg13_lv_nmos w=4u l=0.26u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u $ as master1
xm_slave1_clear_por slave1_p por vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u $ as master1

* synchroniser, second stage
xr_master2_p vdd master2_p vss rppd w=1u l=10u $ as master1
xr_master2_n vdd master2_n vss rppd w=1u l=10u $ as master1
xm_master2_track_p master2_n slave1_p master2_track vss sg13_lv_nmos w=3u l=0.13u ng=1 as=0.87p ad=0.87p ps=6.58u pd=6.58u $ as slave1
xm_master2_track_n master2_p slave1_n master2_track vss sg13_lv_nmos w=3u l=0.13u ng=1 as=0.87p ad=0.87p ps=6.58u pd=6.58u $ as slave1
xm_master2_hold_p master2_n master2_p master2_hold vss sg13_lv_nmos w=3u l=0.13u ng=1 as=0.87p ad=0.87p ps=6.58u pd=6.58u $ as master1
xm_master2_hold_n master2_p master2_n master2_hold vss sg13_lv_nmos w=3u l=0.13u ng=1 as=0.87p ad=0.87p ps=6.58u pd=6.58u $ as master1
xm_master2_clock_track master2_track clock_n master2_tail vss sg13_lv_nmos w=3u l=0.13u ng=1 as=0.87p ad=0.87p ps=6.58u pd=6.58u $ as master1
xm_master2_clock_hold master2_hold clock_p master2_tail vss sg13_lv_nmos w=3u l=0.13u ng=1 as=0.87p ad=0.87p ps=6.58u pd=6.58u $ as master1
xm_master2_tail master2_tail bias vss vss sg13_lv_nmos w=4u l=0.26u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u $ as master1
xm_master2_clear_por master2_p por vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u $ as master1

xr_slave2_p vdd slave2_p vss rppd w=1u l=10u $ as master1
xr_slave2_n vdd slave2_n vss rppd w=1u l=10u $ as master1
xm_slave2_track_p slave2_n master2_p slave2_track vss sg13_lv_nmos w=3u l=0.13u ng=1 as=0.87p ad=0.87p ps=6.58u pd=6.58u $ as slave1
xm_slave2_track_n slave2_p master2_n slave2_track vss sg13_lv_nmos w=3u l=0.13u ng=1 as=0.87p ad=0.87p ps=6.58u pd=6.58u $ as slave1
xm_slave2_hold_p slave2_n slave2_p slave2_hold vss sg13_lv_nmos w=3u l=0.13u ng=1 as=0.87p ad=0.87p ps=6.58u pd=6.58u $ as master1
xm_slave2_hold_n slave2_p slave2_n slave2_hold vss sg13_lv_nmos w=3u l=0.13u ng=1 as=0.87p ad=0.87p ps=6.58u pd=6.58u $ as master1
xm_slave2_clock_track slave2_track clock_p slave2_tail vss sg13_lv_nmos w=3u l=0.13u ng=1 as=0.87p ad=0.87p ps=6.58u pd=6.58u $ as master1
xm_slave2_clock_hold slave2_hold clock_n slave2_tail vss sg13_lv_nmos w=3u l=0.13u ng=1 as=0.87p ad=0.87p ps=6.58u pd=6.58u $ as master1
xm_slave2_tail slave2_tail bias vss vss sg13_lv_nmos w=4u l=0.26u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u $ as master1
xm_slave2_clear_por slave2_p por vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u $ as master1

* gating latch, transparent while the clock is low
xr_gating_p vdd gating_p vss rppd w=1u l=4.2u $ 1.1k with 490 uA gives 0.55 V, enough to steer the enable switch fully
xr_gating_n vdd gating_n vss rppd w=1u l=4.2u $ matches gating_p
xm_gating_track_p gating_n slave2_p gating_track vss sg13_lv_nmos w=8u l=0.13u ng=1 as=2.32p ad=2.32p ps=16.58u pd=16.58u $ low vgs at 490 uA
xm_gating_track_n gating_p slave2_n gating_track vss sg13_lv_nmos w=8u l=0.13u ng=1 as=2.32p ad=2.32p ps=16.58u pd=16.58u $ matches track_p
xm_gating_hold_p gating_n gating_p gating_hold vss sg13_lv_nmos w=8u l=0.13u ng=1 as=2.32p ad=2.32p ps=16.58u pd=16.58u $ as track_p
xm_gating_hold_n gating_p gating_n gating_hold vss sg13_lv_nmos w=8u l=0.13u ng=1 as=2.32p ad=2.32p ps=16.58u pd=16.58u $ as track_p
xm_gating_clock_track gating_track clock_n gating_tail vss sg13_lv_nmos w=7u l=0.13u ng=1 as=2.03p ad=2.03p ps=14.58u pd=14.58u $ switch for 490 uA with the tail near 0.3 V
xm_gating_clock_hold gating_hold clock_p gating_tail vss sg13_lv_nmos w=7u l=0.13u ng=1 as=2.03p ad=2.03p ps=14.58u pd=14.58u $ matches clock_track
xm_gating_tail gating_tail bias vss vss sg13_lv_nmos w=10u l=0.26u ng=1 as=2.9p ad=2.9p ps=20.58u pd=20.58u $ 10x the reference
xm_gating_clear_por gating_p por vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u $ as master1

* gated clock
* a closed gate sends the tail current into gated_p just as a low clock does, so the first pulse starts from the usual level
xr_gated_p vdd gated_p vss rppd w=1u l=5u $ 1.3k with 330 uA gives 0.45 V
xr_gated_n vdd gated_n vss rppd w=1u l=5u $ matches gated_p
xm_gated_clock_p gated_n clock_p gated_clock vss sg13_lv_nmos w=5u l=0.13u ng=1 as=1.45p ad=1.45p ps=10.58u pd=10.58u $ low vgs leaves headroom for the enable switch
xm_gated_clock_n gated_p clock_n gated_clock vss sg13_lv_nmos w=5u l=0.13u ng=1 as=1.45p ad=1.45p ps=10.58u pd=10.58u $ matches clock_p
xm_gated_enable_p gated_clock gating_p gated_tail vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u $ switch, steered fully by 0.55 V
xm_gated_enable_n gated_p gating_n gated_tail vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u $ matches enable_p
xm_gated_tail gated_tail bias vss vss sg13_lv_nmos w=7u l=0.26u ng=1 as=2.03p ad=2.03p ps=14.58u pd=14.58u $ 7x the reference

* cml to cmos
xm_convert_in_p convert_mirror gated_p convert_tail vss sg13_lv_nmos w=8u l=0.13u ng=1 as=2.32p ad=2.32p ps=16.58u pd=16.58u $ wide so 0.45 V steers it fully
xm_convert_in_n convert gated_n convert_tail vss sg13_lv_nmos w=8u l=0.13u ng=1 as=2.32p ad=2.32p ps=16.58u pd=16.58u $ matches in_p
xm_convert_mirror convert_mirror convert_mirror vdd vdd sg13_lv_pmos w=6u l=0.13u ng=1 as=1.74p ad=1.74p ps=12.58u pd=12.58u $ diode sized for 760 uA
xm_convert_out convert convert_mirror vdd vdd sg13_lv_pmos w=9u l=0.13u ng=1 as=2.61p ad=2.61p ps=18.58u pd=18.58u $ mirror gain 1.5 centres the duty cycle at the next inverter
xm_convert_tail convert_tail bias vss vss sg13_lv_nmos w=14u l=0.26u ng=1 as=4.06p ad=4.06p ps=28.58u pd=28.58u $ 760 uA, slew for 3.8 GHz

* output chain
xm_buffer1_n buffer1 convert vss vss sg13_lv_nmos w=3u l=0.13u ng=1 as=0.87p ad=0.87p ps=6.58u pd=6.58u $ light load on the converter
xm_buffer1_p buffer1 convert vdd vdd sg13_lv_pmos w=6u l=0.13u ng=1 as=1.74p ad=1.74p ps=12.58u pd=12.58u $ twice the nmos for equal edges
xm_hold_n1 buffer2 buffer1 vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u $ fanout about 2
xm_hold_n2 buffer2 por vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u $ por holds out low
xm_hold_p1 hold_series por vdd vdd sg13_lv_pmos w=12u l=0.13u ng=1 as=3.48p ad=3.48p ps=24.58u pd=24.58u $ series pair, twice the width of an inverter pmos
xm_hold_p2 buffer2 buffer1 hold_series vdd sg13_lv_pmos w=12u l=0.13u ng=1 as=3.48p ad=3.48p ps=24.58u pd=24.58u $ as hold_p1
xm_buffer3_n buffer3 buffer2 vss vss sg13_lv_nmos w=9u l=0.13u ng=1 as=2.61p ad=2.61p ps=18.58u pd=18.58u $ fanout about 3 into the driver
xm_buffer3_p buffer3 buffer2 vdd vdd sg13_lv_pmos w=18u l=0.13u ng=1 as=5.22p ad=5.22p ps=36.58u pd=36.58u $ twice the nmos
xm_driver_n out buffer3 vss vss sg13_lv_nmos w=18u l=0.13u ng=4 as=3.915p ad=2.61p ps=28.74u pd=19.16u $ 200 fF in about 40 ps
xm_driver_p out buffer3 vdd vdd sg13_lv_pmos w=36u l=0.13u ng=4 as=7.83p ad=5.22p ps=55.74u pd=37.16u $ twice the nmos

* wire loads
c_wire_ckp ckp vss 10f $ estimated wire load
c_wire_ckn ckn vss 10f $ estimated wire load
c_wire_clock_p clock_p vss 10f $ estimated wire load
c_wire_clock_n clock_n vss 10f $ estimated wire load
c_wire_gated_p gated_p vss 3f $ estimated wire load
c_wire_gated_n gated_n vss 3f $ estimated wire load
c_wire_buffer3 buffer3 vss 5f $ estimated wire load
c_wire_out out vss 5f $ estimated wire load
.ends gate
