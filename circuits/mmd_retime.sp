.subckt mmd_retime vdd vss clock_p clock_n bias clock2 modoutb4 restart park reset fb

* park
xmpk1 parkb park vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u $ minimum, static
xmpk2 parkb park vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u

* restart synchroniser
* clocked on clock2, which runs through restart because the first cell has no reset
xmy1 sync_or restart vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u $ sized for a 250 ps low phase at slow
xmy2 sync1 clock2 sync_or vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xmy3 sync1 restart vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xmy4 sync2 clock2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xmy5 sync2 sync1 sync2_s vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xmy6 sync2_s clock2 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xmy7 resetb_sync sync2 vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.435p ad=0.435p ps=3.58u pd=3.58u $ drives the reset inverter
xmy8 resetb_sync clock2 sync3_s vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xmy9 sync3_s sync2 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xmrs1 reset resetb_sync vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u $ drives about 40 fF of reset gates
xmrs2 reset resetb_sync vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.16p ad=0.58p ps=9.16u pd=4.58u
xmrs3 resetb reset vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u $ minimum, three gates of load
xmrs4 resetb reset vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
creset reset vss 10f $ estimated wire load

* first retiming flip-flop on clock2
* modoutb4 settles three cell delays after a clock2 edge and clock2 runs at half rate or less,
* so this stage takes the ripple out before the full-rate stage
xmt1 retime_or modoutb4 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u $ same sizes as the synchroniser
xmt2 retime1 clock2 retime_or vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xmt3 retime1 modoutb4 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xmt4 retime1 reset vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u $ restart sets the stage
xmt5 retime2 clock2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xmt6 retime2 retime1 retime2_s vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xmt7 retime2_s clock2 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xmt8 retime2 resetb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u $ holds the precharged node while restart sets the stage
xmt9 retimeb retime2 vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.435p ad=0.435p ps=3.58u pd=3.58u
xmt10 retimeb clock2 retime3_s vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xmt11 retime3_s retime2 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xmt12 retimeb reset vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u $ beats the 1.5 um pullup
xmt13 retimed retimeb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u $ drives the output master pair
xmt14 retimed retimeb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xmt15 retimed_b retimed vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xmt16 retimed_b retimed vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u

* output flip-flop on the input clock, master
* its clock devices hang on the first cell clock nodes and its data change only once a division,
* so a quarter of the first cell current is enough
xrmp vdd master_p vss rppd w=1u l=5.8u $ 1.6 kOhm
xrmn vdd master_n vss rppd w=1u l=5.8u
xmm1 master_n retimed_b master_sample vss sg13_lv_nmos w=2u l=0.13u ng=2 as=0.58p ad=0.29p ps=5.16u pd=2.58u $ rail-to-rail data
xmm2 master_p retimed master_sample vss sg13_lv_nmos w=2u l=0.13u ng=2 as=0.58p ad=0.29p ps=5.16u pd=2.58u
xmm3 master_n master_p master_hold vss sg13_lv_nmos w=1.5u l=0.13u ng=2 as=0.435p ad=0.2175p ps=4.16u pd=2.08u $ loop gain near 2
xmm4 master_p master_n master_hold vss sg13_lv_nmos w=1.5u l=0.13u ng=2 as=0.435p ad=0.2175p ps=4.16u pd=2.08u
xmm5 master_sample clock_n vss vss sg13_lv_nmos w=1.5u l=0.13u ng=2 as=0.435p ad=0.2175p ps=4.16u pd=2.08u $ one and a half times the replica
xmm6 master_hold clock_p vss vss sg13_lv_nmos w=1.5u l=0.13u ng=2 as=0.435p ad=0.2175p ps=4.16u pd=2.08u
cmp master_p vss 2f $ estimated wire load
cmn master_n vss 2f $ estimated wire load

* output flip-flop, slave
xrsp vdd slave_p vss rppd w=1u l=5.8u
xrsn vdd slave_n vss rppd w=1u l=5.8u
xml1 slave_n master_p slave_sample vss sg13_lv_nmos w=2u l=0.13u ng=2 as=0.58p ad=0.29p ps=5.16u pd=2.58u $ steers fully at the master swing
xml2 slave_p master_n slave_sample vss sg13_lv_nmos w=2u l=0.13u ng=2 as=0.58p ad=0.29p ps=5.16u pd=2.58u
xml3 slave_n slave_p slave_hold vss sg13_lv_nmos w=1.5u l=0.13u ng=2 as=0.435p ad=0.2175p ps=4.16u pd=2.08u
xml4 slave_p slave_n slave_hold vss sg13_lv_nmos w=1.5u l=0.13u ng=2 as=0.435p ad=0.2175p ps=4.16u pd=2.08u
xml5 slave_sample clock_p vss vss sg13_lv_nmos w=1.5u l=0.13u ng=2 as=0.435p ad=0.2175p ps=4.16u pd=2.08u
xml6 slave_hold clock_n vss vss sg13_lv_nmos w=1.5u l=0.13u ng=2 as=0.435p ad=0.2175p ps=4.16u pd=2.08u
csp slave_p vss 2f $ estimated wire load
csn slave_n vss 2f $ estimated wire load

* converter
* a differential pair into a 1:1 mirror, so the trip point follows the slave common mode
xmcv1 cv_mirror slave_p cv_tail vss sg13_lv_nmos w=2u l=0.13u ng=2 as=0.58p ad=0.29p ps=5.16u pd=2.58u $ steers fully at the slave swing
xmcv2 cv_out slave_n cv_tail vss sg13_lv_nmos w=2u l=0.13u ng=2 as=0.58p ad=0.29p ps=5.16u pd=2.58u
xmcv3 cv_mirror cv_mirror vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2 as=0.58p ad=0.29p ps=5.16u pd=2.58u
xmcv4 cv_out cv_mirror vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2 as=0.58p ad=0.29p ps=5.16u pd=2.58u
xmcv5 cv_tail bias vss vss sg13_lv_nmos w=1u l=0.13u ng=2 as=0.29p ad=0.145p ps=3.16u pd=1.58u $ as the replica, enough at the fb rate
xmcv6 cv_out parkb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u $ holds the output up while the bias is cut
xmcv7 cv_b cv_out vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u $ trip point inside the amplifier swing
xmcv8 cv_b cv_out vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u

* fb driver
* park holds fb low by itself, so fb stays silent whatever state the dividers froze in
xmf1 fbb cv_b fbb_s1 vss sg13_lv_nmos w=3u l=0.13u ng=1 as=0.87p ad=0.87p ps=6.58u pd=6.58u $ three in series, as fast as one 1 um pulldown
xmf2 fbb_s1 resetb fbb_s2 vss sg13_lv_nmos w=3u l=0.13u ng=1 as=0.87p ad=0.87p ps=6.58u pd=6.58u
xmf3 fbb_s2 parkb vss vss sg13_lv_nmos w=3u l=0.13u ng=1 as=0.87p ad=0.87p ps=6.58u pd=6.58u
xmf4 fbb cv_b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xmf5 fbb resetb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xmf6 fbb parkb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xmf7 fb fbb vss vss sg13_lv_nmos w=2u l=0.13u ng=2 as=0.58p ad=0.29p ps=5.16u pd=2.58u $ drives the DTC input and its wire
xmf8 fb fbb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.16p ad=0.58p ps=9.16u pd=4.58u
cfb fb vss 5f $ estimated wire load

.ends mmd_retime
