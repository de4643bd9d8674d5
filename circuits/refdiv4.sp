.subckt refdiv4 vdd vss ref rst tog

* reset polarity
xm1 rstb rst vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u $ drives three gates
xm2 rstb rst vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u $ drives three gates

* stage 1, clocked by the reference
xm3 ckn1 ref vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u $ light load on the clock source
xm4 ckn1 ref vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u $ light load on the clock source
xm5 ckp1 ckn1 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u $ minimum size
xm6 ckp1 ckn1 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u $ minimum size
xm7 ma1 ckn1 qb1 vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u $ input pass gate, minimum size
xm8 ma1 ckp1 qb1 vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u $ input pass gate, minimum size
xm9 mb1 ma1 man1 vss sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u $ nand stack of two
xm10 man1 rstb vss vss sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u $ nand stack of two
xm11 mb1 ma1 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u $ nand pull-up
xm12 mb1 rstb vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u $ reset holds the master at one
xm13 ma1 mb1 mfn1 vss sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u $ weak feedback
xm14 mfn1 ckp1 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u $ weak feedback
xm15 ma1 mb1 mfp1 vdd sg13_lv_pmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u $ weak feedback
xm16 mfp1 ckn1 vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u $ weak feedback
xm17 sa1 ckp1 mb1 vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u $ slave pass gate, minimum size
xm18 sa1 ckn1 mb1 vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u $ slave pass gate, minimum size
xm19 q1 sa1 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u $ nor pull-down
xm20 q1 rst vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u $ reset clears the output
xm21 q1 sa1 snp1 vdd sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u $ nor stack of two
xm22 snp1 rst vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u $ nor stack of two
xm23 sa1 q1 sfn1 vss sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u $ weak feedback
xm24 sfn1 ckn1 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u $ weak feedback
xm25 sa1 q1 sfp1 vdd sg13_lv_pmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u $ weak feedback
xm26 sfp1 ckp1 vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u $ weak feedback
xm27 qb1 q1 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u $ feeds back to d and clocks the next stage
xm28 qb1 q1 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u $ feeds back to d and clocks the next stage

* stage 2, clocked by the stage before
xm29 ckn2 qb1 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u $ copy of the first stage
xm30 ckn2 qb1 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u $ copy of the first stage
xm31 ckp2 ckn2 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u $ copy of the first stage
xm32 ckp2 ckn2 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u $ copy of the first stage
xm33 ma2 ckn2 qb2 vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u $ copy of the first stage
xm34 ma2 ckp2 qb2 vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u $ copy of the first stage
xm35 mb2 ma2 man2 vss sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u $ copy of the first stage
xm36 man2 rstb vss vss sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u $ copy of the first stage
xm37 mb2 ma2 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u $ copy of the first stage
xm38 mb2 rstb vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u $ copy of the first stage
xm39 ma2 mb2 mfn2 vss sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u $ copy of the first stage
xm40 mfn2 ckp2 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u $ copy of the first stage
xm41 ma2 mb2 mfp2 vdd sg13_lv_pmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u $ copy of the first stage
xm42 mfp2 ckn2 vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u $ copy of the first stage
xm43 sa2 ckp2 mb2 vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u $ copy of the first stage
xm44 sa2 ckn2 mb2 vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u $ copy of the first stage
xm45 q2 sa2 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u $ copy of the first stage
xm46 q2 rst vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u $ copy of the first stage
xm47 q2 sa2 snp2 vdd sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u $ copy of the first stage
xm48 snp2 rst vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u $ copy of the first stage
xm49 sa2 q2 sfn2 vss sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u $ copy of the first stage
xm50 sfn2 ckn2 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u $ copy of the first stage
xm51 sa2 q2 sfp2 vdd sg13_lv_pmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u $ copy of the first stage
xm52 sfp2 ckp2 vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u $ copy of the first stage
xm53 qb2 q2 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u $ copy of the first stage
xm54 qb2 q2 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u $ copy of the first stage

* stage 3, clocked by the stage before
xm55 ckn3 qb2 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u $ copy of the first stage
xm56 ckn3 qb2 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u $ copy of the first stage
xm57 ckp3 ckn3 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u $ copy of the first stage
xm58 ckp3 ckn3 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u $ copy of the first stage
xm59 ma3 ckn3 qb3 vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u $ copy of the first stage
xm60 ma3 ckp3 qb3 vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u $ copy of the first stage
xm61 mb3 ma3 man3 vss sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u $ copy of the first stage
xm62 man3 rstb vss vss sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u $ copy of the first stage
xm63 mb3 ma3 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u $ copy of the first stage
xm64 mb3 rstb vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u $ copy of the first stage
xm65 ma3 mb3 mfn3 vss sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u $ copy of the first stage
xm66 mfn3 ckp3 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u $ copy of the first stage
xm67 ma3 mb3 mfp3 vdd sg13_lv_pmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u $ copy of the first stage
xm68 mfp3 ckn3 vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u $ copy of the first stage
xm69 sa3 ckp3 mb3 vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u $ copy of the first stage
xm70 sa3 ckn3 mb3 vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u $ copy of the first stage
xm71 q3 sa3 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u $ copy of the first stage
xm72 q3 rst vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u $ copy of the first stage
xm73 q3 sa3 snp3 vdd sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u $ copy of the first stage
xm74 snp3 rst vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u $ copy of the first stage
xm75 sa3 q3 sfn3 vss sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u $ copy of the first stage
xm76 sfn3 ckn3 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u $ copy of the first stage
xm77 sa3 q3 sfp3 vdd sg13_lv_pmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u $ copy of the first stage
xm78 sfp3 ckp3 vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u $ copy of the first stage
xm79 qb3 q3 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u $ copy of the first stage
xm80 qb3 q3 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u $ copy of the first stage

* output
xm81 tog qb3 vss vss sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u $ drives the synchroniser and its wire
xm82 tog qb3 vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u $ drives the synchroniser and its wire

cw1 tog vss 5f $ estimated wire load

.ends refdiv4
