.subckt bbpd vdd vss d clk q

* data input
xm1 db d vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u $ same load on fb_dtc as the pfd input
xm2 db d vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u $ same load on fb_dtc as the pfd input
xm3 dd1 db vss vss sg13_lv_nmos w=0.56u l=0.13u as=0.1624p ad=0.1624p ps=1.7u pd=1.7u $ trimmed so the decision threshold sits at the pfd balance point
xm4 dd1 db vdd vdd sg13_lv_pmos w=1.12u l=0.13u as=0.3248p ad=0.3248p ps=2.82u pd=2.82u $ threshold trim
xm5 dd2 dd1 vss vss sg13_lv_nmos w=1.2u l=0.13u as=0.348p ad=0.348p ps=2.98u pd=2.98u $ threshold trim
xm6 dd2 dd1 vdd vdd sg13_lv_pmos w=2.4u l=0.13u as=0.696p ad=0.696p ps=5.38u pd=5.38u $ threshold trim
xm7 di dd2 vss vss sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u $ matched to the pass gate beside it
xm8 di dd2 vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u $ matched to the pass gate beside it
xm9 dn vdd dd2 vss sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u $ always on, delay equal to one inverter
xm10 dn vss dd2 vdd sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u $ always on, delay equal to one inverter
xm11 dn di vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u $ weak cross-coupled pair aligns the crossing
xm12 dn di vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u $ weak cross-coupled pair
xm13 di dn vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u $ weak cross-coupled pair
xm14 di dn vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u $ weak cross-coupled pair

* clock input
xm15 cb clk vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u $ same load on ref as the pfd input
xm16 cb clk vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u $ same load on ref as the pfd input
xm17 ci cb vss vss sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u $ copy of the pfd second stage
xm18 ci cb vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u $ copy of the pfd second stage

* sense amplifier
xm19 tail ci vss vss sg13_lv_nmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u $ fast evaluation
xm20 p1 di tail vss sg13_lv_nmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u $ input pair, gain for sub-ps resolution
xm21 p2 dn tail vss sg13_lv_nmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u $ input pair
xm22 p1 vdd p2 vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u $ always on, keeps a discharge path when the input flips inside the window
xm23 o1 o2 p1 vss sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u $ regenerative pair
xm24 o2 o1 p2 vss sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u $ regenerative pair
xm25 o1 o2 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u $ regenerative pair
xm26 o2 o1 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u $ regenerative pair
xm27 o1 ci vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u $ precharge within the low half period
xm28 o2 ci vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u $ precharge
xm29 p1 ci vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u $ precharge
xm30 p2 ci vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u $ precharge

* set-reset latch
* o1 and o2 drive equal inverters, not the latch, so that their load never depends on the latch state
xm31 o1b o1 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u $ light, equal load on o1 and o2
xm32 o1b o1 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u $ light, equal load on o1 and o2
xm33 o2b o2 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u $ light, equal load on o1 and o2
xm34 o2b o2 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u $ light, equal load on o1 and o2
xm35 sb o1b vss vss sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u $ nor latch, set side
xm36 sb s vss vss sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u $ nor latch
xm37 sb o1b snp vdd sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u $ stacked pull-up
xm38 snp s vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u $ stacked pull-up
xm39 s o2b vss vss sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u $ nor latch, reset side
xm40 s sb vss vss sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u $ nor latch
xm41 s o2b rnp vdd sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u $ stacked pull-up
xm42 rnp sb vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u $ stacked pull-up

* retiming clock
xm43 ck cb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u $ separate from ci to keep the sampler clock light
xm44 ck cb vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u $ balanced edges
xm45 ckb ck vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u $ minimum size
xm46 ckb ck vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u $ minimum size

* retiming master, open while clk is high
xm47 m1 ck s vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u $ minimum size
xm48 m1 ckb s vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u $ minimum size
xm49 m2 m1 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u $ minimum size
xm50 m2 m1 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u $ minimum size
xm51 m1 m2 mfn vss sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u $ weak feedback
xm52 mfn ckb vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u $ weak feedback
xm53 m1 m2 mfp vdd sg13_lv_pmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u $ weak feedback
xm54 mfp ck vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u $ weak feedback

* retiming slave, open while clk is low
xm55 s1 ckb m2 vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u $ minimum size
xm56 s1 ck m2 vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u $ minimum size
xm57 s2 s1 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u $ minimum size
xm58 s2 s1 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u $ minimum size
xm59 s1 s2 sfn vss sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u $ weak feedback
xm60 sfn ck vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u $ weak feedback
xm61 s1 s2 sfp vdd sg13_lv_pmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u $ weak feedback
xm62 sfp ckb vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u $ weak feedback

* output
xm63 q s1 vss vss sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u $ drives the logic input and its wire
xm64 q s1 vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u $ drives the logic input and its wire

cw1 di vss 1f $ estimated wire load
cw2 ci vss 1f $ estimated wire load
cw3 o1 vss 0.5f $ estimated wire load
cw4 o2 vss 0.5f $ estimated wire load
cw5 q vss 5f $ estimated wire load

.ends bbpd
