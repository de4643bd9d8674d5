.subckt pfd vdd vss ref fb up upb dn dnb

* input buffers
xm1 refb ref vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u $ small load on the shared ref net
xm2 refb ref vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u $ balanced edges
xm3 refi refb vss vss sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u $ drives two core gates
xm4 refi refb vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u $ balanced edges
xm5 fbb fb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u $ same as ref side
xm6 fbb fb vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u $ same as ref side
xm7 fbi fbb vss vss sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u $ same as ref side
xm8 fbi fbb vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u $ same as ref side

* up flip-flop
xm9 upa refi vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u $ precharge of x, not speed critical
xm10 upx rst upa vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u $ precharge of x
xm11 upx rst vss vss sg13_lv_nmos w=4u l=0.13u as=1.16p ad=1.16p ps=8.58u pd=8.58u $ clears x early on the slow reset ramp
xm12 upy upx vdd vdd sg13_lv_pmos w=14u l=0.13u ng=2 as=2.66p ad=4.76p ps=14.76u pd=29.36u $ wide, raises upy early in the reset so the gate part of the overlap stays small at slow
xm13 upy refi upc vss sg13_lv_nmos w=1.5u l=0.13u as=0.435p ad=0.435p ps=3.58u pd=3.58u $ stack of two, weak so that xm12 wins early in the reset
xm14 upc upx vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.435p ad=0.435p ps=3.58u pd=3.58u $ stack of two

* dn flip-flop
xm15 dna fbi vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u $ mirror of up side
xm16 dnx rst dna vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u $ mirror of up side
xm17 dnx rst vss vss sg13_lv_nmos w=4u l=0.13u as=1.16p ad=1.16p ps=8.58u pd=8.58u $ mirror of up side
xm18 dny dnx vdd vdd sg13_lv_pmos w=14u l=0.13u ng=2 as=2.66p ad=4.76p ps=14.76u pd=29.36u $ mirror of up side
xm19 dny fbi dnc vss sg13_lv_nmos w=1.5u l=0.13u as=0.435p ad=0.435p ps=3.58u pd=3.58u $ mirror of up side
xm20 dnc dnx vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.435p ad=0.435p ps=3.58u pd=3.58u $ mirror of up side

* state inverters
xm21 upq upy vss vss sg13_lv_nmos w=3u l=0.13u as=0.87p ad=0.87p ps=6.58u pd=6.58u $ upq must settle inside the overlap at slow, or the output stage stretches width differences
xm22 upq upy vdd vdd sg13_lv_pmos w=6u l=0.13u as=1.74p ad=1.74p ps=12.58u pd=12.58u $ balanced edges
xm23 dnq dny vss vss sg13_lv_nmos w=3u l=0.13u as=0.87p ad=0.87p ps=6.58u pd=6.58u $ mirror of up side
xm24 dnq dny vdd vdd sg13_lv_pmos w=6u l=0.13u as=1.74p ad=1.74p ps=12.58u pd=12.58u $ mirror of up side

* reset
* A single nor of the two state nodes drives the clear transistors through rhigh. A gate delay
* is 1.8 times longer at slow than at fast while the rc of rhigh changes by under 20 %, so the
* gates of the loop are made fast and the resistor long. The pull-up is split into two stacks of
* opposite order to keep the up and dn sides equal.
xm25 rsq upy vdd vdd sg13_lv_pmos w=8u l=0.13u as=2.32p ad=2.32p ps=16.58u pd=16.58u $ wide, the pull-up resistance adds to rhigh but spreads like a gate
xm26 rsp dny rsq vdd sg13_lv_pmos w=8u l=0.13u as=2.32p ad=2.32p ps=16.58u pd=16.58u $ series pull-ups
xm27 rsr dny vdd vdd sg13_lv_pmos w=8u l=0.13u as=2.32p ad=2.32p ps=16.58u pd=16.58u $ series pull-ups, order swapped
xm28 rsp upy rsr vdd sg13_lv_pmos w=8u l=0.13u as=2.32p ad=2.32p ps=16.58u pd=16.58u $ series pull-ups, order swapped
xm29 rsp upy vss vss sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u $ release only, not in the overlap
xm30 rsp dny vss vss sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u $ release only
xr_rst rsp rst vss rhigh w=0.5u l=1.75u $ long, so the rc is most of the overlap and the gates are the smaller part

* up outputs
xm39 upn upq vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.435p ad=0.435p ps=3.58u pd=3.58u $ matched to the pass gate beside it
xm40 upn upq vdd vdd sg13_lv_pmos w=3u l=0.13u as=0.87p ad=0.87p ps=6.58u pd=6.58u $ matched to the pass gate beside it
xm41 upt vdd upq vss sg13_lv_nmos w=1.5u l=0.13u as=0.435p ad=0.435p ps=3.58u pd=3.58u $ always on, delay equal to one inverter
xm42 upt vss upq vdd sg13_lv_pmos w=3u l=0.13u as=0.87p ad=0.87p ps=6.58u pd=6.58u $ always on, delay equal to one inverter
xm43 upt upn vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u $ weak cross-coupled pair pulls the crossings together
xm44 upt upn vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u $ weak cross-coupled pair
xm45 upn upt vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u $ weak cross-coupled pair
xm46 upn upt vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u $ weak cross-coupled pair
xm47 up upn vss vss sg13_lv_nmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u $ 10 fF pump gate load
xm48 up upn vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.16p ad=1.16p ps=8.58u pd=8.58u $ 10 fF pump gate load
xm49 upb upt vss vss sg13_lv_nmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u $ 10 fF pump gate load
xm50 upb upt vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.16p ad=1.16p ps=8.58u pd=8.58u $ 10 fF pump gate load

* dn outputs
xm51 dnn dnq vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.435p ad=0.435p ps=3.58u pd=3.58u $ mirror of up side
xm52 dnn dnq vdd vdd sg13_lv_pmos w=3u l=0.13u as=0.87p ad=0.87p ps=6.58u pd=6.58u $ mirror of up side
xm53 dnt vdd dnq vss sg13_lv_nmos w=1.5u l=0.13u as=0.435p ad=0.435p ps=3.58u pd=3.58u $ mirror of up side
xm54 dnt vss dnq vdd sg13_lv_pmos w=3u l=0.13u as=0.87p ad=0.87p ps=6.58u pd=6.58u $ mirror of up side
xm55 dnt dnn vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u $ mirror of up side
xm56 dnt dnn vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u $ mirror of up side
xm57 dnn dnt vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u $ mirror of up side
xm58 dnn dnt vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u $ mirror of up side
xm59 dn dnn vss vss sg13_lv_nmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u $ mirror of up side
xm60 dn dnn vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.16p ad=1.16p ps=8.58u pd=8.58u $ mirror of up side
xm61 dnb dnt vss vss sg13_lv_nmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u $ mirror of up side
xm62 dnb dnt vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.16p ad=1.16p ps=8.58u pd=8.58u $ mirror of up side

.ends pfd
