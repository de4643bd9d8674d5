.subckt dtc vdd vss in c0 c1 c2 c3 c4 c5 c6 out

* ramp driver
xm1n ramp in vss vss sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u $ sets the ramp slope and so the LSB
xm1p ramp in vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u $ holds ramp near vdd while loads switch on

* switched loads
* bit k is 2^k fingers of one varactor and one driver, so the load and its driver bounce scale
* exactly with the weight and the code-to-delay curve stays straight
xv0 load0 ramp load0 vss sg13_lv_nmos w=0.5u l=0.75u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u $ one step, 0.5 x 0.75 um finger
xv1 load1 ramp load1 vss sg13_lv_nmos w=1u l=0.75u ng=2 as=0.34p ad=0.19p ps=3.36u pd=1.76u $ 2 steps
xv2 load2 ramp load2 vss sg13_lv_nmos w=2u l=0.75u ng=4 as=0.53p ad=0.38p ps=5.12u pd=3.52u $ 4 steps
xv3 load3 ramp load3 vss sg13_lv_nmos w=4u l=0.75u ng=8 as=0.91p ad=0.76p ps=8.64u pd=7.04u $ 8 steps
xv4 load4 ramp load4 vss sg13_lv_nmos w=8u l=0.75u ng=16 as=1.67p ad=1.52p ps=15.68u pd=14.08u $ 16 steps
xv5 load5 ramp load5 vss sg13_lv_nmos w=16u l=0.75u ng=32 as=3.19p ad=3.04p ps=29.76u pd=28.16u $ 32 steps
xv6 load6 ramp load6 vss sg13_lv_nmos w=32u l=0.75u ng=64 as=6.23p ad=6.08p ps=57.92u pd=56.32u $ 64 steps
xd0n load0 bit0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u $ sinks the channel charge of one finger
xd0p load0 bit0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u $ holds one finger off at vdd
xd1n load1 bit1 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=2 as=0.204p ad=0.114p ps=2.56u pd=1.36u $ scaled with the bit
xd1p load1 bit1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=2 as=0.204p ad=0.114p ps=2.56u pd=1.36u $ scaled with the bit
xd2n load2 bit2 vss vss sg13_lv_nmos w=1.2u l=0.13u ng=4 as=0.318p ad=0.228p ps=3.92u pd=2.72u $ scaled with the bit
xd2p load2 bit2 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=4 as=0.318p ad=0.228p ps=3.92u pd=2.72u $ scaled with the bit
xd3n load3 bit3 vss vss sg13_lv_nmos w=2.4u l=0.13u ng=8 as=0.546p ad=0.456p ps=6.64u pd=5.44u $ scaled with the bit
xd3p load3 bit3 vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=8 as=0.546p ad=0.456p ps=6.64u pd=5.44u $ scaled with the bit
xd4n load4 bit4 vss vss sg13_lv_nmos w=4.8u l=0.13u ng=16 as=1.002p ad=0.912p ps=12.08u pd=10.88u $ scaled with the bit
xd4p load4 bit4 vdd vdd sg13_lv_pmos w=4.8u l=0.13u ng=16 as=1.002p ad=0.912p ps=12.08u pd=10.88u $ scaled with the bit
xd5n load5 bit5 vss vss sg13_lv_nmos w=9.6u l=0.13u ng=32 as=1.914p ad=1.824p ps=22.96u pd=21.76u $ scaled with the bit
xd5p load5 bit5 vdd vdd sg13_lv_pmos w=9.6u l=0.13u ng=32 as=1.914p ad=1.824p ps=22.96u pd=21.76u $ scaled with the bit
xd6n load6 bit6 vss vss sg13_lv_nmos w=19.2u l=0.13u ng=64 as=3.738p ad=3.648p ps=44.72u pd=43.52u $ scaled with the bit
xd6p load6 bit6 vdd vdd sg13_lv_pmos w=19.2u l=0.13u ng=64 as=3.738p ad=3.648p ps=44.72u pd=43.52u $ scaled with the bit
cramp ramp vss 5f $ estimated wire load

* sharpener
xs1n sharp1 ramp vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u $ strong against its light load, so its delay barely depends on the ramp slope
xs1p sharp1 ramp vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u $ twice the NMOS for a mid-rail threshold
xs2n sharp2 sharp1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u $ light load on the first stage
xs2p sharp2 sharp1 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u $ twice the NMOS
xs3n out sharp2 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u $ drives 2 gates and 10 fF of wire
xs3p out sharp2 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u $ twice the NMOS

* register clock
* the register loads on the falling edge of out, when no rising edge is inside, and the
* loads that switch on then pull ramp down by about 0.4 V while out is low
xk1n clock sharp2 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u $ fans out to 14 clock gates
xk1p clock sharp2 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u $ twice the NMOS
xk2n clockn clock vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u $ fans out to 14 clock gates
xk2p clockn clock vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u $ twice the NMOS

* register bit 0
xr0an c0 clock master0 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u $ minimum latch
xr0ap c0 clockn master0 vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u $ minimum latch
xr0bn masterb0 master0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u $ minimum latch
xr0bp masterb0 master0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u $ minimum latch
xr0cn masterf0 masterb0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u $ minimum latch
xr0cp masterf0 masterb0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u $ minimum latch
xr0dn masterf0 clockn master0 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u $ minimum latch
xr0dp masterf0 clock master0 vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u $ minimum latch
xr0en masterb0 clockn slave0 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u $ minimum latch
xr0ep masterb0 clock slave0 vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u $ minimum latch
xr0fn bit0 slave0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u $ minimum, its slow edge on the driver limits the ramp dip
xr0fp bit0 slave0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u $ minimum, its slow edge on the driver limits the ramp dip
xr0gn slavef0 bit0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u $ minimum latch
xr0gp slavef0 bit0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u $ minimum latch
xr0hn slavef0 clock slave0 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u $ minimum latch
xr0hp slavef0 clockn slave0 vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u $ minimum latch

* register bit 1
xr1an c1 clock master1 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u $ minimum latch
xr1ap c1 clockn master1 vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u $ minimum latch
xr1bn masterb1 master1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u $ minimum latch
xr1bp masterb1 master1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u $ minimum latch
xr1cn masterf1 masterb1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u $ minimum latch
xr1cp masterf1 masterb1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u $ minimum latch
xr1dn masterf1 clockn master1 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u $ minimum latch
xr1dp masterf1 clock master1 vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u $ minimum latch
xr1en masterb1 clockn slave1 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u $ minimum latch
xr1ep masterb1 clock slave1 vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u $ minimum latch
xr1fn bit1 slave1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u $ minimum, its slow edge on the driver limits the ramp dip
xr1fp bit1 slave1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u $ minimum, its slow edge on the driver limits the ramp dip
xr1gn slavef1 bit1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u $ minimum latch
xr1gp slavef1 bit1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u $ minimum latch
xr1hn slavef1 clock slave1 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u $ minimum latch
xr1hp slavef1 clockn slave1 vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u $ minimum latch

* register bit 2
xr2an c2 clock master2 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u $ minimum latch
xr2ap c2 clockn master2 vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u $ minimum latch
xr2bn masterb2 master2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u $ minimum latch
xr2bp masterb2 master2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u $ minimum latch
xr2cn masterf2 masterb2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u $ minimum latch
xr2cp masterf2 masterb2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u $ minimum latch
xr2dn masterf2 clockn master2 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u $ minimum latch
xr2dp masterf2 clock master2 vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u $ minimum latch
xr2en masterb2 clockn slave2 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u $ minimum latch
xr2ep masterb2 clock slave2 vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u $ minimum latch
xr2fn bit2 slave2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u $ minimum, its slow edge on the driver limits the ramp dip
xr2fp bit2 slave2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u $ minimum, its slow edge on the driver limits the ramp dip
xr2gn slavef2 bit2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u $ minimum latch
xr2gp slavef2 bit2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u $ minimum latch
xr2hn slavef2 clock slave2 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u $ minimum latch
xr2hp slavef2 clockn slave2 vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u $ minimum latch

* register bit 3
xr3an c3 clock master3 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u $ minimum latch
xr3ap c3 clockn master3 vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u $ minimum latch
xr3bn masterb3 master3 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u $ minimum latch
xr3bp masterb3 master3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u $ minimum latch
xr3cn masterf3 masterb3 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u $ minimum latch
xr3cp masterf3 masterb3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u $ minimum latch
xr3dn masterf3 clockn master3 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u $ minimum latch
xr3dp masterf3 clock master3 vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u $ minimum latch
xr3en masterb3 clockn slave3 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u $ minimum latch
xr3ep masterb3 clock slave3 vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u $ minimum latch
xr3fn bit3 slave3 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u $ minimum, its slow edge on the driver limits the ramp dip
xr3fp bit3 slave3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u $ minimum, its slow edge on the driver limits the ramp dip
xr3gn slavef3 bit3 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u $ minimum latch
xr3gp slavef3 bit3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u $ minimum latch
xr3hn slavef3 clock slave3 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u $ minimum latch
xr3hp slavef3 clockn slave3 vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u $ minimum latch

* register bit 4
xr4an c4 clock master4 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u $ minimum latch
xr4ap c4 clockn master4 vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u $ minimum latch
xr4bn masterb4 master4 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u $ minimum latch
xr4bp masterb4 master4 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u $ minimum latch
xr4cn masterf4 masterb4 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u $ minimum latch
xr4cp masterf4 masterb4 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u $ minimum latch
xr4dn masterf4 clockn master4 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u $ minimum latch
xr4dp masterf4 clock master4 vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u $ minimum latch
xr4en masterb4 clockn slave4 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u $ minimum latch
xr4ep masterb4 clock slave4 vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u $ minimum latch
xr4fn bit4 slave4 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u $ minimum, its slow edge on the driver limits the ramp dip
xr4fp bit4 slave4 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u $ minimum, its slow edge on the driver limits the ramp dip
xr4gn slavef4 bit4 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u $ minimum latch
xr4gp slavef4 bit4 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u $ minimum latch
xr4hn slavef4 clock slave4 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u $ minimum latch
xr4hp slavef4 clockn slave4 vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u $ minimum latch

* register bit 5
xr5an c5 clock master5 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u $ minimum latch
xr5ap c5 clockn master5 vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u $ minimum latch
xr5bn masterb5 master5 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u $ minimum latch
xr5bp masterb5 master5 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u $ minimum latch
xr5cn masterf5 masterb5 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u $ minimum latch
xr5cp masterf5 masterb5 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u $ minimum latch
xr5dn masterf5 clockn master5 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u $ minimum latch
xr5dp masterf5 clock master5 vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u $ minimum latch
xr5en masterb5 clockn slave5 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u $ minimum latch
xr5ep masterb5 clock slave5 vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u $ minimum latch
xr5fn bit5 slave5 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u $ minimum, its slow edge on the driver limits the ramp dip
xr5fp bit5 slave5 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u $ minimum, its slow edge on the driver limits the ramp dip
xr5gn slavef5 bit5 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u $ minimum latch
xr5gp slavef5 bit5 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u $ minimum latch
xr5hn slavef5 clock slave5 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u $ minimum latch
xr5hp slavef5 clockn slave5 vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u $ minimum latch

* register bit 6
xr6an c6 clock master6 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u $ minimum latch
xr6ap c6 clockn master6 vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u $ minimum latch
xr6bn masterb6 master6 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u $ minimum latch
xr6bp masterb6 master6 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u $ minimum latch
xr6cn masterf6 masterb6 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u $ minimum latch
xr6cp masterf6 masterb6 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u $ minimum latch
xr6dn masterf6 clockn master6 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u $ minimum latch
xr6dp masterf6 clock master6 vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u $ minimum latch
xr6en masterb6 clockn slave6 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u $ minimum latch
xr6ep masterb6 clock slave6 vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u $ minimum latch
xr6fn bit6 slave6 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u $ minimum, its slow edge on the driver limits the ramp dip
xr6fp bit6 slave6 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u $ minimum, its slow edge on the driver limits the ramp dip
xr6gn slavef6 bit6 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u $ minimum latch
xr6gp slavef6 bit6 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u $ minimum latch
xr6hn slavef6 clock slave6 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u $ minimum latch
xr6hp slavef6 clockn slave6 vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u $ minimum latch

.ends dtc
