.subckt mmd_cml vdd vss ckp ckn modin p reset out clock clockb

* bias
xr0 vdd bias vss rppd w=0.5u l=20u $ 50 uA reference, so tails and loads track the rppd sheet
xm0 bias bias vss vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u $ reference diode, long L for matching to the tails
xcbias bias vss cap_cmim w=10u l=10u $ 150 fF holds the tails against the swallow pull switching

* clock bias
* the clock buffer and clock converter get their own reference, so that the swallow pull
* cannot move the fb edge through a shared bias line
xr1 vdd clock_bias vss rppd w=0.5u l=20u
xm1 clock_bias clock_bias vss vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xcclockbias clock_bias vss cap_cmim w=10u l=10u

* divider flip-flop, master
xromp vdd om_p vss rppd w=1u l=6.6u $ 1.8 kOhm, 0.45 V swing at 250 uA
xromn vdd om_n vss rppd w=1u l=6.6u
xmom1 om_n o_n om_sample vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u $ low overdrive, steers fully at 0.2 V
xmom2 om_p o_p om_sample vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
xmom3 om_n om_p om_hold vss sg13_lv_nmos w=3u l=0.13u ng=1 as=0.87p ad=0.87p ps=6.58u pd=6.58u $ small-signal loop gain above 2
xmom4 om_p om_n om_hold vss sg13_lv_nmos w=3u l=0.13u ng=1 as=0.87p ad=0.87p ps=6.58u pd=6.58u
xmom5 om_sample latch_clock_n om_tail vss sg13_lv_nmos w=3u l=0.13u ng=1 as=0.87p ad=0.87p ps=6.58u pd=6.58u $ switch, the buffered clock turns the off side fully off
xmom6 om_hold latch_clock_p om_tail vss sg13_lv_nmos w=3u l=0.13u ng=1 as=0.87p ad=0.87p ps=6.58u pd=6.58u
xmom7 om_tail bias vss vss sg13_lv_nmos w=5u l=0.5u ng=1 as=1.45p ad=1.45p ps=10.58u pd=10.58u $ 250 uA tail, 5 times the reference
comp om_p vss 3f $ estimated wire load
comn om_n vss 3f $ estimated wire load
xmomr om_n reset vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u $ restart holds the flip-flop at 1

* swallow pull
* while prev, modin and p are all high, 500 uA pulls om_p down against the 250 uA sample pair
* to force a 0 into the master. It never acts on a master holding 1, so it needs no clock.
xmsw1 om_p prev_p swallow_c vss sg13_lv_nmos w=3u l=0.13u ng=1 as=0.87p ad=0.87p ps=6.58u pd=6.58u $ steers fully at 0.3 V swing
xmsw2 vdd prev_n swallow_c vss sg13_lv_nmos w=3u l=0.13u ng=1 as=0.87p ad=0.87p ps=6.58u pd=6.58u
xmsw3 swallow_c modin swallow_a vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u $ CMOS level switch, low drop
xmsw4 swallow_a p swallow_b vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u $ CMOS level switch, low drop
xmsw5 swallow_b bias vss vss sg13_lv_nmos w=10u l=0.5u ng=1 as=2.9p ad=2.9p ps=20.58u pd=20.58u $ 500 uA, twice the sample current

* divider flip-flop, slave
xrosp vdd o_p vss rppd w=1u l=6.6u
xrosn vdd o_n vss rppd w=1u l=6.6u
xmos1 o_n om_p os_sample vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
xmos2 o_p om_n os_sample vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
xmos3 o_n o_p os_hold vss sg13_lv_nmos w=3u l=0.13u ng=1 as=0.87p ad=0.87p ps=6.58u pd=6.58u
xmos4 o_p o_n os_hold vss sg13_lv_nmos w=3u l=0.13u ng=1 as=0.87p ad=0.87p ps=6.58u pd=6.58u
xmos5 os_sample latch_clock_p os_tail vss sg13_lv_nmos w=3u l=0.13u ng=1 as=0.87p ad=0.87p ps=6.58u pd=6.58u
xmos6 os_hold latch_clock_n os_tail vss sg13_lv_nmos w=3u l=0.13u ng=1 as=0.87p ad=0.87p ps=6.58u pd=6.58u
xmos7 os_tail bias vss vss sg13_lv_nmos w=5u l=0.5u ng=1 as=1.45p ad=1.45p ps=10.58u pd=10.58u
cosp o_p vss 3f $ estimated wire load
cosn o_n vss 3f $ estimated wire load
xmosr o_n reset vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u

* previous-state flip-flop, master
xrpmp vdd pm_p vss rppd w=1u l=6.6u
xrpmn vdd pm_n vss rppd w=1u l=6.6u
xmpm1 pm_n o_p pm_sample vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
xmpm2 pm_p o_n pm_sample vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
xmpm3 pm_n pm_p pm_hold vss sg13_lv_nmos w=3u l=0.13u ng=1 as=0.87p ad=0.87p ps=6.58u pd=6.58u
xmpm4 pm_p pm_n pm_hold vss sg13_lv_nmos w=3u l=0.13u ng=1 as=0.87p ad=0.87p ps=6.58u pd=6.58u
xmpm5 pm_sample latch_clock_n pm_tail vss sg13_lv_nmos w=3u l=0.13u ng=1 as=0.87p ad=0.87p ps=6.58u pd=6.58u
xmpm6 pm_hold latch_clock_p pm_tail vss sg13_lv_nmos w=3u l=0.13u ng=1 as=0.87p ad=0.87p ps=6.58u pd=6.58u
xmpm7 pm_tail bias vss vss sg13_lv_nmos w=5u l=0.5u ng=1 as=1.45p ad=1.45p ps=10.58u pd=10.58u
cpmp pm_p vss 3f $ estimated wire load
cpmn pm_n vss 3f $ estimated wire load
xmpmr pm_p reset vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u $ restart holds the flip-flop at 0

* previous-state flip-flop, slave
xrpsp vdd prev_p vss rppd w=1u l=6.6u
xrpsn vdd prev_n vss rppd w=1u l=6.6u
xmps1 prev_n pm_p ps_sample vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
xmps2 prev_p pm_n ps_sample vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
xmps3 prev_n prev_p ps_hold vss sg13_lv_nmos w=3u l=0.13u ng=1 as=0.87p ad=0.87p ps=6.58u pd=6.58u
xmps4 prev_p prev_n ps_hold vss sg13_lv_nmos w=3u l=0.13u ng=1 as=0.87p ad=0.87p ps=6.58u pd=6.58u
xmps5 ps_sample latch_clock_p ps_tail vss sg13_lv_nmos w=3u l=0.13u ng=1 as=0.87p ad=0.87p ps=6.58u pd=6.58u
xmps6 ps_hold latch_clock_n ps_tail vss sg13_lv_nmos w=3u l=0.13u ng=1 as=0.87p ad=0.87p ps=6.58u pd=6.58u
xmps7 ps_tail bias vss vss sg13_lv_nmos w=5u l=0.5u ng=1 as=1.45p ad=1.45p ps=10.58u pd=10.58u
cpsp prev_p vss 3f $ estimated wire load
cpsn prev_n vss 3f $ estimated wire load
xmpsr prev_p reset vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u

* converter for the divided output
xmcd1 cd_mirror o_p cd_tail vss sg13_lv_nmos w=6u l=0.13u ng=1 as=1.74p ad=1.74p ps=12.58u pd=12.58u $ full steering at 0.45 V differential input
xmcd2 cd_amp o_n cd_tail vss sg13_lv_nmos w=6u l=0.13u ng=1 as=1.74p ad=1.74p ps=12.58u pd=12.58u
xmcd3 cd_mirror cd_mirror vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u $ mirror pole near 10 GHz
xmcd4 cd_amp cd_mirror vdd vdd sg13_lv_pmos w=6u l=0.13u ng=1 as=1.74p ad=1.74p ps=12.58u pd=12.58u $ mirror gain 1.5 evens out the slow pull-up
xmcd5 cd_tail bias vss vss sg13_lv_nmos w=8u l=0.5u ng=1 as=2.32p ad=2.32p ps=16.58u pd=16.58u $ 400 uA, slews 15 fF at 25 V/ns
xmcd6 outb cd_amp vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u $ trip point near the amplifier mid level
xmcd7 outb cd_amp vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=0.87p ad=0.87p ps=6.58u pd=6.58u
xmcd8 out outb vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u $ drives about 30 fF of clock gates and wire
xmcd9 out outb vdd vdd sg13_lv_pmos w=6u l=0.13u ng=1 as=1.74p ad=1.74p ps=12.58u pd=12.58u
cout out vss 5f $ estimated wire load

* clock buffer
* dc coupled into the latch clock switches, with swing enough to turn the off side fully off
* even though the switches sit near triode at this common mode
xrbp vdd latch_clock_p vss rppd w=1u l=3.6u $ 1 kOhm, 0.5 V swing
xrbn vdd latch_clock_n vss rppd w=1u l=3.6u
xmb1 latch_clock_n ckp buffer_tail vss sg13_lv_nmos w=8u l=0.13u ng=1 as=2.32p ad=2.32p ps=16.58u pd=16.58u $ low overdrive, steers fully at 0.3 V input
xmb2 latch_clock_p ckn buffer_tail vss sg13_lv_nmos w=8u l=0.13u ng=1 as=2.32p ad=2.32p ps=16.58u pd=16.58u
xmb3 buffer_tail clock_bias vss vss sg13_lv_nmos w=10u l=0.5u ng=1 as=2.9p ad=2.9p ps=20.58u pd=20.58u $ 500 uA, 10 times the reference
cbp latch_clock_p vss 5f $ estimated wire load
cbn latch_clock_n vss 5f $ estimated wire load

* CMOS clocks for the output flip-flop and the restart synchroniser
xmcc1 cc_mirror latch_clock_p cc_tail vss sg13_lv_nmos w=6u l=0.13u ng=1 as=1.74p ad=1.74p ps=12.58u pd=12.58u
xmcc2 cc_amp latch_clock_n cc_tail vss sg13_lv_nmos w=6u l=0.13u ng=1 as=1.74p ad=1.74p ps=12.58u pd=12.58u
xmcc3 cc_mirror cc_mirror vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
xmcc4 cc_amp cc_mirror vdd vdd sg13_lv_pmos w=6u l=0.13u ng=1 as=1.74p ad=1.74p ps=12.58u pd=12.58u
xmcc5 cc_tail clock_bias vss vss sg13_lv_nmos w=8u l=0.5u ng=1 as=2.32p ad=2.32p ps=16.58u pd=16.58u
xmcc6 clockb cc_amp vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xmcc7 clockb cc_amp vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=0.87p ad=0.87p ps=6.58u pd=6.58u
xmcc8 clock clockb vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xmcc9 clock clockb vdd vdd sg13_lv_pmos w=6u l=0.13u ng=1 as=1.74p ad=1.74p ps=12.58u pd=12.58u
cclock clock vss 5f $ estimated wire load
cclockb clockb vss 3f $ estimated wire load

.ends mmd_cml
