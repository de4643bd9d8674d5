.subckt gate vdd vss ckp ckn en rst por park out

* park control
* clear follows park at once but is released about 50 ns after park falls at slow, when the bias and the clock are back
xm_park_invert_n park_b park vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u $ minimum, two small gates
xm_park_invert_p park_b park vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u $ twice the nmos
xm_settle_charge settle_feed park vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u $ off in park, so no current flows there
xr_settle settle_feed settle vss rhigh w=0.5u l=40u $ about 110k
xc_settle settle vss cap_cmim w=18u l=18u $ about 0.5 pF
xm_settle_reset settle park vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u $ empties the cap within 100 ps
xm_settle_invert_n settle_b settle vss vss sg13_lv_nmos w=0.5u l=0.26u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u $ long, so the slow ramp draws little crowbar current
xm_settle_invert_p settle_b settle vdd vdd sg13_lv_pmos w=1u l=0.26u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u $ as the nmos
xm_clear_nor_n1 clear_b settle_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u $ minimum
xm_clear_nor_n2 clear_b por vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u $ minimum
xm_clear_nor_p1 clear_stack por vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u $ series pair, twice the inverter pmos
xm_clear_nor_p2 clear_b settle_b clear_stack vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u $ as p1
xm_clear_invert_n clear clear_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u $ drives the clear gates and the cut nor
xm_clear_invert_p clear clear_b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u $ twice the nmos
* the bias is cut only once clear is high, and comes back as soon as park falls
xm_cut_nor_n1 cut park_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u $ minimum
xm_cut_nor_n2 cut clear_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u $ minimum
xm_cut_nor_p1 cut_stack park_b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u $ series pair
xm_cut_nor_p2 cut clear_b cut_stack vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u $ as p1
xm_cut_invert_n cut_b cut vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u $ minimum, one small gate
xm_cut_invert_p cut_b cut vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u $ twice the nmos

* start-up reference for the bias amplifier
xm_start_switch start_feed cut vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u $ a few mV at 47 uA
xr_start start_feed start vss rppd w=1u l=46u $ about 47 uA at typ, accuracy does not matter here
xm_start start start vss vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u $ long, sets only the amplifier tail

* swing reference
* the loop holds the replica load drop at vdd - swing_ref, so every tail that mirrors bias gives the same swing at each corner
xm_divider_switch divider_feed cut vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u $ about 2 mV at 46 uA
xr_divider_top divider_feed swing_ref vss rppd w=0.5u l=21u $ 0.42 of vdd, about 0.5 V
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
xm_bias_cut bias cut vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u $ turns every tail off in park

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
xr_gating_p vdd gating_p vss rppd w=1u l=16u $ 4.2k for two units gives 0.8 V, full levels for the cmos inverter below
xr_gating_n vdd gating_n vss rppd w=1u l=16u $ matches gating_p
xm_gating_track_p gating_n slave2_p gating_track vss sg13_lv_nmos w=3u l=0.13u ng=1 as=0.87p ad=0.87p ps=6.58u pd=6.58u $ as slave1
xm_gating_track_n gating_p slave2_n gating_track vss sg13_lv_nmos w=3u l=0.13u ng=1 as=0.87p ad=0.87p ps=6.58u pd=6.58u $ as slave1
xm_gating_hold_p gating_n gating_p gating_hold vss sg13_lv_nmos w=3u l=0.13u ng=1 as=0.87p ad=0.87p ps=6.58u pd=6.58u $ as master1
xm_gating_hold_n gating_p gating_n gating_hold vss sg13_lv_nmos w=3u l=0.13u ng=1 as=0.87p ad=0.87p ps=6.58u pd=6.58u $ as master1
xm_gating_clock_track gating_track ckn gating_tail vss sg13_lv_nmos w=3u l=0.13u ng=1 as=0.87p ad=0.87p ps=6.58u pd=6.58u $ clocked from the divider directly, so the decision is ready early in the low phase
xm_gating_clock_hold gating_hold ckp gating_tail vss sg13_lv_nmos w=3u l=0.13u ng=1 as=0.87p ad=0.87p ps=6.58u pd=6.58u $ matches clock_track
xm_gating_tail gating_tail bias vss vss sg13_lv_nmos w=8u l=0.26u ng=1 as=2.32p ad=2.32p ps=16.58u pd=16.58u $ two units
xm_gating_clear_por gating_p por vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u $ as master1

* gating decision to cmos
* gating_n sits at vdd when the gate is closed or unbiased, so the request reads closed in park and while the bias comes back
* the first inverter drives only the second, and two inverters at fanout 3 drive the pass latch inputs, so the request moves in tens of ps rather than the 250 ps that one small inverter took at slow
xm_decision_n decision gating_n vss vss sg13_lv_nmos w=1u l=0.26u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u $ long, so the 0.4 V open level leaves it nearly off
xm_decision_p decision gating_n vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u $ strong against the weak nmos
xm_request_b_n request_b decision vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u $ minimum, a light load on decision
xm_request_b_p request_b decision vdd vdd sg13_lv_pmos w=2.5u l=0.13u ng=1 as=0.725p ad=0.725p ps=5.58u pd=5.58u $ 2.5 times the nmos
xm_request_n request request_b vss vss sg13_lv_nmos w=3u l=0.13u ng=1 as=0.87p ad=0.87p ps=6.58u pd=6.58u $ fanout 3, drives the 12 um of latch input gates
xm_request_p request request_b vdd vdd sg13_lv_pmos w=7.5u l=0.13u ng=1 as=2.175p ad=2.175p ps=15.58u pd=15.58u $ 2.5 times the nmos

* clock stage into the converter, never gated
xr_drive_p vdd drive_p vss rppd w=1u l=3.4u $ about 890 ohm for eight units, so the 0.31 V that the /2 gives at slow under the MMD and the gate still swings each side about 0.4 V
xr_drive_n vdd drive_n vss rppd w=1u l=3.4u $ matches drive_p
xm_drive_clock_p drive_n ckp drive_tail vss sg13_lv_nmos w=12u l=0.13u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u $ no wider, because each um loads the /2 beside the MMD
xm_drive_clock_n drive_p ckn drive_tail vss sg13_lv_nmos w=12u l=0.13u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u $ matches clock_p
xm_drive_tail drive_tail bias vss vss sg13_lv_nmos w=32u l=0.26u ng=2 as=10.88p ad=6.08p ps=65.36u pd=32.76u $ eight units

* cml to cmos
* two converters run in opposite phase and each drives half of buffer1, so every buffer1 edge averages a fast mirror turn-on with a slow turn-off and the duty stays near 50 % at every corner
* in park the headers open, so convert can be held low and opposite high with no current through the input pairs
xm_convert_in_p convert_mirror drive_p convert_tail vss sg13_lv_nmos w=12u l=0.13u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u $ 0.5 V steers it fully
xm_convert_in_n convert drive_n convert_tail vss sg13_lv_nmos w=12u l=0.13u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u $ matches in_p
xm_convert_mirror convert_mirror convert_mirror convert_supply vdd sg13_lv_pmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u $ diode
xm_convert_out convert convert_mirror convert_supply vdd sg13_lv_pmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u $ unity mirror
xm_convert_header convert_supply cut vdd vdd sg13_lv_pmos w=80u l=0.13u ng=8 as=18.2p ad=15.2p ps=103.64u pd=83.04u $ wide, about 20 mV at 0.6 mA at slow
xm_convert_tail convert_tail bias vss vss sg13_lv_nmos w=26u l=0.26u ng=2 as=8.84p ad=4.94p ps=53.36u pd=26.76u $ six and a half units
xm_convert_hold convert cut vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u $ keeps buffer1 out of its crowbar while the converter has no bias

xm_opposite_in_p opposite_mirror drive_n opposite_tail vss sg13_lv_nmos w=12u l=0.13u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u $ as convert_in_p, inputs swapped
xm_opposite_in_n opposite drive_p opposite_tail vss sg13_lv_nmos w=12u l=0.13u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u $ as convert_in_n, inputs swapped
xm_opposite_mirror opposite_mirror opposite_mirror opposite_supply vdd sg13_lv_pmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u $ as convert_mirror
xm_opposite_out opposite opposite_mirror opposite_supply vdd sg13_lv_pmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u $ as convert_out
xm_opposite_header opposite_supply cut vdd vdd sg13_lv_pmos w=80u l=0.13u ng=8 as=18.2p ad=15.2p ps=103.64u pd=83.04u $ as convert_header
xm_opposite_tail opposite_tail bias vss vss sg13_lv_nmos w=26u l=0.26u ng=2 as=8.84p ad=4.94p ps=53.36u pd=26.76u $ as convert_tail
xm_opposite_hold opposite cut_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u $ the opposite level of the convert hold, so both halves of buffer1 agree
xm_restore_n restore opposite vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.435p ad=0.435p ps=3.58u pd=3.58u $ the load of half of buffer1
xm_restore_p restore opposite vdd vdd sg13_lv_pmos w=3.75u l=0.13u ng=1 as=1.0875p ad=1.0875p ps=8.08u pd=8.08u $ 2.5 times the nmos

* output chain
xm_buffer1_n buffer1 convert vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.435p ad=0.435p ps=3.58u pd=3.58u $ half of a 3 um inverter
xm_buffer1_p buffer1 convert vdd vdd sg13_lv_pmos w=3.75u l=0.13u ng=1 as=1.0875p ad=1.0875p ps=8.08u pd=8.08u $ 2.5 times the nmos balances the edges at slow
xm_buffer1_restore_n buffer1 restore vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.435p ad=0.435p ps=3.58u pd=3.58u $ the other half
xm_buffer1_restore_p buffer1 restore vdd vdd sg13_lv_pmos w=3.75u l=0.13u ng=1 as=1.0875p ad=1.0875p ps=8.08u pd=8.08u $ as buffer1_p
xm_buffer2_n buffer2 buffer1 vss vss sg13_lv_nmos w=6u l=0.13u ng=1 as=1.74p ad=1.74p ps=12.58u pd=12.58u $ fanout 2, because a fanout 3 stage takes about 85 ps at slow
xm_buffer2_p buffer2 buffer1 vdd vdd sg13_lv_pmos w=15u l=0.13u ng=2 as=5.1p ad=2.85p ps=31.36u pd=15.76u $ as buffer1

* gating at the last stage
* the converter and the chain up to buffer2 run whenever the clock runs, so the first pulse after opening starts from the same levels as every later one
* the pass latch is transparent while buffer1 is high, and its output moves about two stage delays later, after buffer2 has fallen
xm_latch_in_p1 latch_in_pstack request vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u $ series pair, twice the nmos
xm_latch_in_p2 pass_b buffer2 latch_in_pstack vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u $ as p1
xm_latch_in_n2 pass_b buffer1 latch_in_nstack vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u $ series pair, flips pass_b within a stage delay at slow
xm_latch_in_n1 latch_in_nstack request vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u $ as n2
xm_latch_keep_p1 latch_keep_pstack pass vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u $ minimum keeper
xm_latch_keep_p2 pass_b buffer1 latch_keep_pstack vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u $ minimum keeper
xm_latch_keep_n2 pass_b buffer2 latch_keep_nstack vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u $ minimum keeper
xm_latch_keep_n1 latch_keep_nstack pass vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u $ minimum keeper
xm_latch_clear pass_b clear_b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u $ sets the latch closed, and wins against the input pair because the request is low whenever clear is high
xm_pass_n pass pass_b vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u $ drives the 36 um gating device
xm_pass_p pass pass_b vdd vdd sg13_lv_pmos w=10u l=0.13u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u $ 2.5 times the nmos

xm_buffer3_gating buffer3 pass select vss sg13_lv_nmos w=36u l=0.13u ng=4 as=9.54p ad=6.84p ps=56.12u pd=37.52u $ series pair with xm_select, sized with buffer3_p so that buffer3 nearly reaches the rails at slow
xm_select select buffer2 vss vss sg13_lv_nmos w=36u l=0.13u ng=4 as=9.54p ad=6.84p ps=56.12u pd=37.52u $ the clock sits at the bottom, so buffer2 sees the same load whether the gate is open or closed
xm_buffer3_p buffer3 buffer2 vdd vdd sg13_lv_pmos w=50u l=0.13u ng=4 as=13.25p ad=9.5p ps=77.12u pd=51.52u $ balances the series pair at slow, where 1 um moves the duty by about a point
xm_buffer3_hold buffer3 pass vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u $ only holds buffer3 high while the gate is closed
xm_driver_n out buffer3 vss vss sg13_lv_nmos w=30u l=0.13u ng=4 as=7.95p ad=5.7p ps=47.12u pd=31.52u $ 200 fF within half a period at slow
xm_driver_p out buffer3 vdd vdd sg13_lv_pmos w=75u l=0.13u ng=6 as=18p ad=14.25p ps=102.88u pd=77.28u $ as buffer1

* wire loads
c_wire_ckp ckp vss 10f $ estimated wire load
c_wire_ckn ckn vss 10f $ estimated wire load
c_wire_clock_p clock_p vss 10f $ estimated wire load
c_wire_clock_n clock_n vss 10f $ estimated wire load
c_wire_drive_p drive_p vss 3f $ estimated wire load
c_wire_drive_n drive_n vss 3f $ estimated wire load
c_wire_buffer3 buffer3 vss 5f $ estimated wire load
c_wire_out out vss 5f $ estimated wire load
.ends gate
