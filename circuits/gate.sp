.subckt gate vdd vss ckp ckn en rst por out

* start-up reference for the bias amplifier
xr_start vdd start vss rppd w=1u l=46u $ about 47 uA at typ, accuracy does not matter here
xm_start start start vss vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u $ long, sets only the amplifier tail

* swing reference
* the loop holds the replica load drop at vdd - swing_ref, so every tail that mirrors bias gives the same swing at each corner
xr_divider_top vdd swing_ref vss rppd w=0.5u l=21u $ 0.42 of vdd, about 0.5 V
xr_divider_bottom swing_ref vss vss rppd w=0.5u l=29u $ 26k in all, 46 uA
xr_replica vdd replica vss rppd w=1u l=20u $ 5.3k, one unit of 95 uA for 0.5 V
xm_replica_input replica vdd replica_tail vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u $ an on pair device of a unit latch
xm_replica_tail replica_tail bias vss vss sg13_lv_nmos w=4u l=0.26u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u $ unit tail, every tail is a multiple of it

* bias amplifier
xm_amp_tail amp_tail start vss vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u $ mirrors the start reference
xm_amp_in_replica amp_mirror replica amp_tail vss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u $ long pair for offset
xm_amp_in_reference bias swing_ref amp_tail vss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u $ matches in_replica
xm_amp_mirror amp_mirror amp_mirror vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u $ mirror load
xm_amp_out bias amp_mirror vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u $ matches amp_mirror
xc_bias bias vss cap_cmim w=20u l=20u $ dominant pole, and holds bias against the tail gate kicks

* clock buffer for the synchroniser
xr_clock_p vdd clock_p vss rppd w=1u l=3.37u $ 880 ohm for six units
xr_clock_n vdd clock_n vss rppd w=1u l=3.37u $ matches clock_p
xm_clock_in_p clock_n ckp clock_tail vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u $ steered fully by 0.3 V of divider swing
xm_clock_in_n clock_p ckn clock_tail vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u $ matches clock_in_p
xm_clock_tail clock_tail bias vss vss sg13_lv_nmos w=24u l=0.26u ng=2 as=8.16p ad=4.56p ps=49.36u pd=24.76u $ six units

* enable input
xm_enable_invert_n enable_b en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u $ minimum, drives one 2 um gate
xm_enable_invert_p enable_b en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u $ twice the nmos for equal edges

* synchroniser, first stage
* rst clears master1 only, so a clear always crosses one and a half periods of latches before it reaches the gating latch
xr_master1_p vdd master1_p vss rppd w=1u l=10u $ 2.65k for two units
xr_master1_n vdd master1_n vss rppd w=1u l=10u $ matches master1_p
xm_master1_track_p master1_n en master1_track vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u $ full cmos levels steer it, small is enough
xm_master1_track_n master1_p enable_b master1_track vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u $ matches track_p
xm_master1_hold_p master1_n master1_p master1_hold vss sg13_lv_nmos w=3u l=0.13u ng=1 as=0.87p ad=0.87p ps=6.58u pd=6.58u $ loop gain near 2
xm_master1_hold_n master1_p master1_n master1_hold vss sg13_lv_nmos w=3u l=0.13u ng=1 as=0.87p ad=0.87p ps=6.58u pd=6.58u $ matches hold_p
xm_master1_clock_track master1_track clock_n master1_tail vss sg13_lv_nmos w=3u l=0.13u ng=1 as=0.87p ad=0.87p ps=6.58u pd=6.58u $ steered fully by the buffer swing
xm_master1_clock_hold master1_hold clock_p master1_tail vss sg13_lv_nmos w=3u l=0.13u ng=1 as=0.87p ad=0.87p ps=6.58u pd=6.58u $ matches clock_track
xm_master1_tail master1_tail bias vss vss sg13_lv_nmos w=8u l=0.26u ng=1 as=2.32p ad=2.32p ps=16.58u pd=16.58u $ two units
xm_master1_clear_rst master1_p rst vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u $ overrides the tail
xm_master1_clear_por master1_p por vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u $ same as the rst clear

xr_slave1_p vdd slave1_p vss rppd w=1u l=10u $ as master1
xr_slave1_n vdd slave1_n vss rppd w=1u l=10u $ as master1
xm_slave1_track_p slave1_n master1_p slave1_track vss sg13_lv_nmos w=3u l=0.13u ng=1 as=0.87p ad=0.87p ps=6.58u pd=6.58u $ low vgs on a 0.5 V input
xm_slave1_track_n slave1_p master1_n slave1_track vss sg13_lv_nmos w=3u l=0.13u ng=1 as=0.87p ad=0.87p ps=6.58u pd=6.58u $ matches track_p
xm_slave1_hold_p slave1_n slave1_p slave1_hold vss sg13_lv_nmos w=3u l=0.13u ng=1 as=0.87p ad=0.87p ps=6.58u pd=6.58u $ as master1
xm_slave1_hold_n slave1_p slave1_n slave1_hold vss sg13_lv_nmos w=3u l=0.13u ng=1 as=0.87p ad=0.87p ps=6.58u pd=6.58u $ as master1
xm_slave1_clock_track slave1_track clock_p slave1_tail vss sg13_lv_nmos w=3u l=0.13u ng=1 as=0.87p ad=0.87p ps=6.58u pd=6.58u $ as master1
xm_slave1_clock_hold slave1_hold clock_n slave1_tail vss sg13_lv_nmos w=3u l=0.13u ng=1 as=0.87p ad=0.87p ps=6.58u pd=6.58u $ as master1
xm_slave1_tail slave1_tail bias vss vss sg13_lv_nmos w=8u l=0.26u ng=1 as=2.32p ad=2.32p ps=16.58u pd=16.58u $ as master1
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
xm_master2_tail master2_tail bias vss vss sg13_lv_nmos w=8u l=0.26u ng=1 as=2.32p ad=2.32p ps=16.58u pd=16.58u $ as master1
xm_master2_clear_por master2_p por vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u $ as master1

xr_slave2_p vdd slave2_p vss rppd w=1u l=10u $ as master1
xr_slave2_n vdd slave2_n vss rppd w=1u l=10u $ as master1
xm_slave2_track_p slave2_n master2_p slave2_track vss sg13_lv_nmos w=3u l=0.13u ng=1 as=0.87p ad=0.87p ps=6.58u pd=6.58u $ as slave1
xm_slave2_track_n slave2_p master2_n slave2_track vss sg13_lv_nmos w=3u l=0.13u ng=1 as=0.87p ad=0.87p ps=6.58u pd=6.58u $ as slave1
xm_slave2_hold_p slave2_n slave2_p slave2_hold vss sg13_lv_nmos w=3u l=0.13u ng=1 as=0.87p ad=0.87p ps=6.58u pd=6.58u $ as master1
xm_slave2_hold_n slave2_p slave2_n slave2_hold vss sg13_lv_nmos w=3u l=0.13u ng=1 as=0.87p ad=0.87p ps=6.58u pd=6.58u $ as master1
xm_slave2_clock_track slave2_track clock_p slave2_tail vss sg13_lv_nmos w=3u l=0.13u ng=1 as=0.87p ad=0.87p ps=6.58u pd=6.58u $ as master1
xm_slave2_clock_hold slave2_hold clock_n slave2_tail vss sg13_lv_nmos w=3u l=0.13u ng=1 as=0.87p ad=0.87p ps=6.58u pd=6.58u $ as master1
xm_slave2_tail slave2_tail bias vss vss sg13_lv_nmos w=8u l=0.26u ng=1 as=2.32p ad=2.32p ps=16.58u pd=16.58u $ as master1
xm_slave2_clear_por slave2_p por vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u $ as master1

* gating latch, transparent while the clock is low
xr_gating_p vdd gating_p vss rppd w=1u l=4.2u $ 1.1k for eight units gives 0.8 V, so the open gate leaves the steal device off
xr_gating_n vdd gating_n vss rppd w=1u l=4.2u $ matches gating_p
xm_gating_track_p gating_n slave2_p gating_track vss sg13_lv_nmos w=8u l=0.13u ng=1 as=2.32p ad=2.32p ps=16.58u pd=16.58u $ low vgs at eight units
xm_gating_track_n gating_p slave2_n gating_track vss sg13_lv_nmos w=8u l=0.13u ng=1 as=2.32p ad=2.32p ps=16.58u pd=16.58u $ matches track_p
xm_gating_hold_p gating_n gating_p gating_hold vss sg13_lv_nmos w=8u l=0.13u ng=1 as=2.32p ad=2.32p ps=16.58u pd=16.58u $ as track_p
xm_gating_hold_n gating_p gating_n gating_hold vss sg13_lv_nmos w=8u l=0.13u ng=1 as=2.32p ad=2.32p ps=16.58u pd=16.58u $ as track_p
xm_gating_clock_track gating_track ckn gating_tail vss sg13_lv_nmos w=8u l=0.13u ng=1 as=2.32p ad=2.32p ps=16.58u pd=16.58u $ clocked from the divider directly, so the gate opens and closes early in the low phase
xm_gating_clock_hold gating_hold ckp gating_tail vss sg13_lv_nmos w=8u l=0.13u ng=1 as=2.32p ad=2.32p ps=16.58u pd=16.58u $ matches clock_track
xm_gating_tail gating_tail bias vss vss sg13_lv_nmos w=32u l=0.26u ng=2 as=10.88p ad=6.08p ps=65.36u pd=32.76u $ eight units
xm_gating_clear_por gating_p por vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u $ as master1

* gated clock
* the steal device shares the tail with the clock pair, so a closed gate puts the tail current into gated_p exactly as a low clock does
* the steal device is kept no wider than a clock device because the divider's low clock level puts gated_tail near 0.2 V at slow, and a wider one still conducts from its open gate level and shortens the first pulse
xr_gated_p vdd gated_p vss rppd w=1u l=2.53u $ 660 ohm for eight units
xr_gated_n vdd gated_n vss rppd w=1u l=2.53u $ matches gated_p
xm_gated_clock_p gated_n ckp gated_tail vss sg13_lv_nmos w=12u l=0.13u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u $ steered fully by 0.3 V of divider swing
xm_gated_clock_n gated_p ckn gated_tail vss sg13_lv_nmos w=12u l=0.13u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u $ matches clock_p
xm_gated_steal gated_p gating_n gated_tail vss sg13_lv_nmos w=12u l=0.13u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u $ as a clock device, and its gate sits above the clock high level when closed
xm_gated_dummy gated_n vss vss vss sg13_lv_nmos w=12u l=0.13u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u $ balances the steal drain load
xm_gated_tail gated_tail bias vss vss sg13_lv_nmos w=32u l=0.26u ng=2 as=10.88p ad=6.08p ps=65.36u pd=32.76u $ eight units

* cml to cmos
xm_convert_in_p convert_mirror gated_p convert_tail vss sg13_lv_nmos w=12u l=0.13u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u $ 0.5 V steers it fully
xm_convert_in_n convert gated_n convert_tail vss sg13_lv_nmos w=12u l=0.13u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u $ matches in_p
xm_convert_mirror convert_mirror convert_mirror vdd vdd sg13_lv_pmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u $ diode
xm_convert_out convert convert_mirror vdd vdd sg13_lv_pmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u $ unity mirror
xm_convert_tail convert_tail bias vss vss sg13_lv_nmos w=26u l=0.26u ng=2 as=8.84p ad=4.94p ps=53.36u pd=26.76u $ six and a half units, trimmed against the high phase stretch of the output chain

* output chain
* por pulls convert low and the chain holds out low from there, so no gate in the fast path carries a series stack
xm_hold convert por vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u $ sinks the whole mirror current
xm_buffer1_n buffer1 convert vss vss sg13_lv_nmos w=3u l=0.13u ng=1 as=0.87p ad=0.87p ps=6.58u pd=6.58u $ light load on the converter
xm_buffer1_p buffer1 convert vdd vdd sg13_lv_pmos w=7.5u l=0.13u ng=1 as=2.175p ad=2.175p ps=15.58u pd=15.58u $ 2.5 times the nmos balances the edges at slow
xm_buffer2_n buffer2 buffer1 vss vss sg13_lv_nmos w=6u l=0.13u ng=1 as=1.74p ad=1.74p ps=12.58u pd=12.58u $ fanout 2, because a fanout 3 stage takes about 85 ps at slow
xm_buffer2_p buffer2 buffer1 vdd vdd sg13_lv_pmos w=15u l=0.13u ng=2 as=5.1p ad=2.85p ps=31.36u pd=15.76u $ as buffer1
xm_buffer3_n buffer3 buffer2 vss vss sg13_lv_nmos w=14u l=0.13u ng=2 as=4.76p ad=2.66p ps=29.36u pd=14.76u $ fanout 2
xm_buffer3_p buffer3 buffer2 vdd vdd sg13_lv_pmos w=35u l=0.13u ng=4 as=9.275p ad=6.65p ps=54.62u pd=36.52u $ as buffer1
xm_driver_n out buffer3 vss vss sg13_lv_nmos w=30u l=0.13u ng=4 as=7.95p ad=5.7p ps=47.12u pd=31.52u $ 200 fF within half a period at slow
xm_driver_p out buffer3 vdd vdd sg13_lv_pmos w=75u l=0.13u ng=6 as=18p ad=14.25p ps=102.88u pd=77.28u $ as buffer1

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
