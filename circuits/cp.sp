.subckt cp vdd vss up upb dn dnb out idle nbias pbias icp0 icp1 icp2 icp3 icp4 trim0 trim1 trim2 trim3 hiz

* register bit inverters
xi_hiz_p hizb hiz vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u $ static bit, minimum size
xi_hiz_n hizb hiz vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u $ static bit, minimum size
xi_icp0_p icp0b icp0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u $ static bit, minimum size
xi_icp0_n icp0b icp0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u $ static bit, minimum size
xi_icp1_p icp1b icp1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u $ static bit, minimum size
xi_icp1_n icp1b icp1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u $ static bit, minimum size
xi_icp2_p icp2b icp2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u $ static bit, minimum size
xi_icp2_n icp2b icp2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u $ static bit, minimum size
xi_icp3_p icp3b icp3 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u $ static bit, minimum size
xi_icp3_n icp3b icp3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u $ static bit, minimum size
xi_icp4_p icp4b icp4 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u $ static bit, minimum size
xi_icp4_n icp4b icp4 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u $ static bit, minimum size
xi_trim0_p trim0b trim0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u $ static bit, minimum size
xi_trim0_n trim0b trim0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u $ static bit, minimum size
xi_trim1_p trim1b trim1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u $ static bit, minimum size
xi_trim1_n trim1b trim1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u $ static bit, minimum size
xi_trim2_p trim2b trim2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u $ static bit, minimum size
xi_trim2_n trim2b trim2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u $ static bit, minimum size
xi_trim3_p trim3b trim3 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u $ static bit, minimum size
xi_trim3_n trim3b trim3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u $ static bit, minimum size

* switch drive, hiz wins
* Every switch gate has its own two-inverter buffer. Driven straight from the gates, the switch
* gates rose to only about 1 V within the overlap at slow, and the sink conducted for less time than
* the source at mid-window.
xg_up_nor1 up_x hiz vdd vdd sg13_lv_pmos w=8u l=0.13u ng=1 as=2.32p ad=2.32p ps=16.58u pd=16.58u $ series pair
xg_up_nor2 up_on_a upb up_x vdd sg13_lv_pmos w=8u l=0.13u ng=1 as=2.32p ad=2.32p ps=16.58u pd=16.58u $ series pair, wide so the on edge settles within the overlap at slow
xg_up_nor3 up_on_a upb vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u $ ends the on pulse within a gate delay at slow
xg_up_nor4 up_on_a hiz vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u $ static input
xg_up_nand1 up_off_a up vdd vdd sg13_lv_pmos w=4.25u l=0.13u ng=1 as=1.2325p ad=1.2325p ps=9.08u pd=9.08u $ drawn output holds about 11 fF; with the drawn PFD 4.25 um centres the zero-phase charge between slow and fast
xg_up_nand2 up_off_a hizb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u $ static input
xg_up_nand3 up_off_a up up_y vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u $ series pair
xg_up_nand4 up_y hizb vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u $ series pair
xb_up_on1_n up_on_b up_on_a vss vss sg13_lv_nmos w=3u l=0.13u ng=1 as=0.87p ad=0.87p ps=6.58u pd=6.58u $ taper of three
xb_up_on1_p up_on_b up_on_a vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2 as=1.74p ad=1.14p ps=13.16u pd=6.76u $ taper of three
xb_up_on2_n up_on up_on_b vss vss sg13_lv_nmos w=5u l=0.13u ng=1 as=1.45p ad=1.45p ps=10.58u pd=10.58u $ half strength, so the leaving switch opens after the arriving one closes
xb_up_on2_p up_on up_on_b vdd vdd sg13_lv_pmos w=20u l=0.13u ng=4 as=4.8p ad=3.8p ps=31.92u pd=21.52u $ fast rise into 18 um of nmos switch gate
xb_up_off1_n up_off_b up_off_a vss vss sg13_lv_nmos w=3u l=0.13u ng=1 as=0.87p ad=0.87p ps=6.58u pd=6.58u $ taper of three
xb_up_off1_p up_off_b up_off_a vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2 as=1.74p ad=1.14p ps=13.16u pd=6.76u $ taper of three
xb_up_off2_n up_off up_off_b vss vss sg13_lv_nmos w=5u l=0.13u ng=1 as=1.45p ad=1.45p ps=10.58u pd=10.58u $ half strength, so the leaving switch opens after the arriving one closes
xb_up_off2_p up_off up_off_b vdd vdd sg13_lv_pmos w=20u l=0.13u ng=4 as=4.8p ad=3.8p ps=31.92u pd=21.52u $ fast rise into 18 um of nmos switch gate

xg_dn_nor1 dn_x hiz vdd vdd sg13_lv_pmos w=8u l=0.13u ng=1 as=2.32p ad=2.32p ps=16.58u pd=16.58u $ series pair
xg_dn_nor2 dn_on_a dnb dn_x vdd sg13_lv_pmos w=8u l=0.13u ng=1 as=2.32p ad=2.32p ps=16.58u pd=16.58u $ series pair, wide so the on edge settles within the overlap at slow
xg_dn_nor3 dn_on_a dnb vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u $ ends the on pulse within a gate delay at slow
xg_dn_nor4 dn_on_a hiz vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u $ static input
xg_dn_nand1 dn_off_a dn vdd vdd sg13_lv_pmos w=4.25u l=0.13u ng=1 as=1.2325p ad=1.2325p ps=9.08u pd=9.08u $ drawn output holds about 11 fF; with the drawn PFD 4.25 um centres the zero-phase charge between slow and fast
xg_dn_nand2 dn_off_a hizb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u $ static input
xg_dn_nand3 dn_off_a dn dn_y vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u $ series pair
xg_dn_nand4 dn_y hizb vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u $ series pair
xb_dn_on1_n dn_on_b dn_on_a vss vss sg13_lv_nmos w=3u l=0.13u ng=1 as=0.87p ad=0.87p ps=6.58u pd=6.58u $ taper of three
xb_dn_on1_p dn_on_b dn_on_a vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2 as=1.74p ad=1.14p ps=13.16u pd=6.76u $ taper of three
xb_dn_on2_n dn_on dn_on_b vss vss sg13_lv_nmos w=10u l=0.13u ng=2 as=2.9p ad=1.9p ps=21.16u pd=10.76u $ fast fall into 40 um of pmos switch gate
xb_dn_on2_p dn_on dn_on_b vdd vdd sg13_lv_pmos w=10u l=0.13u ng=2 as=2.9p ad=1.9p ps=21.16u pd=10.76u $ half strength, so the leaving switch opens after the arriving one closes
xb_dn_off1_n dn_off_b dn_off_a vss vss sg13_lv_nmos w=3u l=0.13u ng=1 as=0.87p ad=0.87p ps=6.58u pd=6.58u $ taper of three
xb_dn_off1_p dn_off_b dn_off_a vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2 as=1.74p ad=1.14p ps=13.16u pd=6.76u $ taper of three
xb_dn_off2_n dn_off dn_off_b vss vss sg13_lv_nmos w=10u l=0.13u ng=2 as=2.9p ad=1.9p ps=21.16u pd=10.76u $ fast fall into 40 um of pmos switch gate
xb_dn_off2_p dn_off dn_off_b vdd vdd sg13_lv_pmos w=10u l=0.13u ng=2 as=2.9p ad=1.9p ps=21.16u pd=10.76u $ half strength, so the leaving switch opens after the arriving one closes

* drain switches
* Each DAC is steered by a pair of switches of one type, nmos for the sink and pmos for the source,
* so the current moves between out and idle where the two gates cross, at any output voltage.
* Transmission gates moved it where the conducting half turned on, and the zero-phase charge
* swung by 16 fC across the control window.
xs_sink_out_n sink up_on out vss sg13_lv_nmos w=18u l=0.13u ng=3 as=4.02p ad=4.02p ps=25.34u pd=25.34u $ saturates as a cascode in the upper window, sink node above 0.37 V at 0.84 V, code 31, slow
xs_sink_idle_n sink up_off idle vss sg13_lv_nmos w=18u l=0.13u ng=3 as=4.02p ad=4.02p ps=25.34u pd=25.34u $ same as the output side
xs_source_out_p source dn_off out vdd sg13_lv_pmos w=40u l=0.13u ng=5 as=8.4p ad=8.4p ps=50.1u pd=50.1u $ source node below 0.76 V at 0.3 V, code 31, slow
xs_source_idle_p source dn_on idle vdd sg13_lv_pmos w=40u l=0.13u ng=5 as=8.4p ad=8.4p ps=50.1u pd=50.1u $ same as the output side

* source dac
* Junction areas are those of the drawn arrays, where every unit is a device of its own with
* unshared diffusion.
xp_base_b p_base pbias vdd vdd sg13_lv_pmos w=112.5u l=1u ng=15 as=38.25p ad=38.25p ps=235.2u pd=235.2u $ 15 units of 20 uA for the 300 uA base, long L against mismatch
xp_base_t source pbias p_base vdd sg13_lv_pmos w=450u l=0.5u ng=15 as=153p ad=153p ps=910.2u pd=910.2u $ self-cascode top at 4x W keeps the current within 3 % down to 0.25 V
xp_bit0_b p_bit0 pg0 vdd vdd sg13_lv_pmos w=7.5u l=1u ng=1 as=2.55p ad=2.55p ps=15.68u pd=15.68u $ 1 unit
xp_bit0_t source pg0 p_bit0 vdd sg13_lv_pmos w=30u l=0.5u ng=1 as=10.2p ad=10.2p ps=60.68u pd=60.68u $ self-cascode top
xp_bit1_b p_bit1 pg1 vdd vdd sg13_lv_pmos w=15u l=1u ng=2 as=5.1p ad=5.1p ps=31.36u pd=31.36u $ 2 units
xp_bit1_t source pg1 p_bit1 vdd sg13_lv_pmos w=60u l=0.5u ng=2 as=20.4p ad=20.4p ps=121.36u pd=121.36u $ self-cascode top
xp_bit2_b p_bit2 pg2 vdd vdd sg13_lv_pmos w=30u l=1u ng=4 as=10.2p ad=10.2p ps=62.72u pd=62.72u $ 4 units
xp_bit2_t source pg2 p_bit2 vdd sg13_lv_pmos w=120u l=0.5u ng=4 as=40.8p ad=40.8p ps=242.72u pd=242.72u $ self-cascode top
xp_bit3_b p_bit3 pg3 vdd vdd sg13_lv_pmos w=60u l=1u ng=8 as=20.4p ad=20.4p ps=125.44u pd=125.44u $ 8 units
xp_bit3_t source pg3 p_bit3 vdd sg13_lv_pmos w=240u l=0.5u ng=8 as=81.6p ad=81.6p ps=485.44u pd=485.44u $ self-cascode top
xp_bit4_b p_bit4 pg4 vdd vdd sg13_lv_pmos w=120u l=1u ng=16 as=40.8p ad=40.8p ps=250.88u pd=250.88u $ 16 units
xp_bit4_t source pg4 p_bit4 vdd sg13_lv_pmos w=480u l=0.5u ng=16 as=163.2p ad=163.2p ps=970.88u pd=970.88u $ self-cascode top

* sink dac
xn_base_b n_base nbias vss vss sg13_lv_nmos w=40.95u l=1u ng=15 as=13.923p ad=13.923p ps=92.1u pd=92.1u $ 15 units at 0.91, trim code 8 adds the rest
xn_base_t sink nbias n_base vss sg13_lv_nmos w=327.6u l=0.5u ng=15 as=111.384p ad=111.384p ps=665.4u pd=665.4u $ self-cascode top at 8x W
xn_bit0_b n_bit0 ng0 vss vss sg13_lv_nmos w=2.73u l=1u ng=1 as=0.9282p ad=0.9282p ps=6.14u pd=6.14u $ 1 unit at 0.91
xn_bit0_t sink ng0 n_bit0 vss sg13_lv_nmos w=21.84u l=0.5u ng=1 as=7.4256p ad=7.4256p ps=44.36u pd=44.36u $ self-cascode top
xn_bit1_b n_bit1 ng1 vss vss sg13_lv_nmos w=5.46u l=1u ng=2 as=1.8564p ad=1.8564p ps=12.28u pd=12.28u $ 2 units at 0.91
xn_bit1_t sink ng1 n_bit1 vss sg13_lv_nmos w=43.68u l=0.5u ng=2 as=14.8512p ad=14.8512p ps=88.72u pd=88.72u $ self-cascode top
xn_bit2_b n_bit2 ng2 vss vss sg13_lv_nmos w=10.92u l=1u ng=4 as=3.7128p ad=3.7128p ps=24.56u pd=24.56u $ 4 units at 0.91
xn_bit2_t sink ng2 n_bit2 vss sg13_lv_nmos w=87.36u l=0.5u ng=4 as=29.7024p ad=29.7024p ps=177.44u pd=177.44u $ self-cascode top
xn_bit3_b n_bit3 ng3 vss vss sg13_lv_nmos w=21.84u l=1u ng=8 as=7.4256p ad=7.4256p ps=49.12u pd=49.12u $ 8 units at 0.91
xn_bit3_t sink ng3 n_bit3 vss sg13_lv_nmos w=174.72u l=0.5u ng=8 as=59.4048p ad=59.4048p ps=354.88u pd=354.88u $ self-cascode top
xn_bit4_b n_bit4 ng4 vss vss sg13_lv_nmos w=43.68u l=1u ng=16 as=14.8512p ad=14.8512p ps=98.24u pd=98.24u $ 16 units at 0.91
xn_bit4_t sink ng4 n_bit4 vss sg13_lv_nmos w=349.44u l=0.5u ng=16 as=118.81p ad=118.81p ps=709.76u pd=709.76u $ self-cascode top

* trim reference, a tenth of icp
xp_rbase_b p_rbase pbias vdd vdd sg13_lv_pmos w=11.25u l=1u ng=1 as=3.825p ad=3.825p ps=23.18u pd=23.18u $ tenth of the base
xp_rbase_t trim_ref pbias p_rbase vdd sg13_lv_pmos w=45u l=0.5u ng=1 as=15.3p ad=15.3p ps=90.68u pd=90.68u $ tenth of the base
xp_rbit0_b p_rbit0 pg0 vdd vdd sg13_lv_pmos w=0.75u l=1u ng=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u $ tenth of bit 0
xp_rbit0_t trim_ref pg0 p_rbit0 vdd sg13_lv_pmos w=3u l=0.5u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ tenth of bit 0
xp_rbit1_b p_rbit1 pg1 vdd vdd sg13_lv_pmos w=1.5u l=1u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ tenth of bit 1
xp_rbit1_t trim_ref pg1 p_rbit1 vdd sg13_lv_pmos w=6u l=0.5u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u $ tenth of bit 1
xp_rbit2_b p_rbit2 pg2 vdd vdd sg13_lv_pmos w=3u l=1u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ tenth of bit 2
xp_rbit2_t trim_ref pg2 p_rbit2 vdd sg13_lv_pmos w=12u l=0.5u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u $ tenth of bit 2
xp_rbit3_b p_rbit3 pg3 vdd vdd sg13_lv_pmos w=6u l=1u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u $ tenth of bit 3
xp_rbit3_t trim_ref pg3 p_rbit3 vdd sg13_lv_pmos w=24u l=0.5u ng=1 as=8.16p ad=8.16p ps=48.68u pd=48.68u $ tenth of bit 3
xp_rbit4_b p_rbit4 pg4 vdd vdd sg13_lv_pmos w=12u l=1u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u $ tenth of bit 4
xp_rbit4_t trim_ref pg4 p_rbit4 vdd sg13_lv_pmos w=48u l=0.5u ng=1 as=16.32p ad=16.32p ps=96.68u pd=96.68u $ tenth of bit 4
xn_tref_b n_tref trim_ref vss vss sg13_lv_nmos w=15u l=1u ng=5 as=5.1p ad=5.1p ps=33.4u pd=33.4u $ five sink units as the diode
xn_tref_t trim_ref trim_ref n_tref vss sg13_lv_nmos w=120u l=0.5u ng=5 as=40.8p ad=40.8p ps=243.4u pd=243.4u $ self-cascode top

* sink trim
xn_trim0_b n_trim0 tg0 vss vss sg13_lv_nmos w=1.62u l=1u ng=1 as=0.5508p ad=0.5508p ps=3.92u pd=3.92u $ 1 %% of icp, 8 %% over half a unit for the replica error
xn_trim0_t sink tg0 n_trim0 vss sg13_lv_nmos w=12.96u l=0.5u ng=1 as=4.4064p ad=4.4064p ps=26.6u pd=26.6u $ self-cascode top
xn_trim1_b n_trim1 tg1 vss vss sg13_lv_nmos w=3.24u l=1u ng=1 as=1.1016p ad=1.1016p ps=7.16u pd=7.16u $ 2 % of icp
xn_trim1_t sink tg1 n_trim1 vss sg13_lv_nmos w=25.92u l=0.5u ng=1 as=8.8128p ad=8.8128p ps=52.52u pd=52.52u $ self-cascode top
xn_trim2_b n_trim2 tg2 vss vss sg13_lv_nmos w=6.48u l=1u ng=2 as=2.2032p ad=2.2032p ps=14.32u pd=14.32u $ 4 % of icp
xn_trim2_t sink tg2 n_trim2 vss sg13_lv_nmos w=51.84u l=0.5u ng=2 as=17.6256p ad=17.6256p ps=105.04u pd=105.04u $ self-cascode top
xn_trim3_b n_trim3 tg3 vss vss sg13_lv_nmos w=12.96u l=1u ng=4 as=4.4064p ad=4.4064p ps=28.64u pd=28.64u $ 8 % of icp
xn_trim3_t sink tg3 n_trim3 vss sg13_lv_nmos w=103.68u l=0.5u ng=4 as=35.2512p ad=35.2512p ps=210.08u pd=210.08u $ self-cascode top

* dac gate switches
xw_pg0_n pbias icp0 pg0 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u $ no dc current, minimum size
xw_pg0_p pbias icp0b pg0 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u $ no dc current, minimum size
xw_pg0_off pg0 icp0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u $ holds the bit off
xw_pg1_n pbias icp1 pg1 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u $ no dc current, minimum size
xw_pg1_p pbias icp1b pg1 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u $ no dc current, minimum size
xw_pg1_off pg1 icp1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u $ holds the bit off
xw_pg2_n pbias icp2 pg2 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u $ no dc current, minimum size
xw_pg2_p pbias icp2b pg2 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u $ no dc current, minimum size
xw_pg2_off pg2 icp2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u $ holds the bit off
xw_pg3_n pbias icp3 pg3 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u $ no dc current, minimum size
xw_pg3_p pbias icp3b pg3 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u $ no dc current, minimum size
xw_pg3_off pg3 icp3 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u $ holds the bit off
xw_pg4_n pbias icp4 pg4 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u $ no dc current, minimum size
xw_pg4_p pbias icp4b pg4 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u $ no dc current, minimum size
xw_pg4_off pg4 icp4 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u $ holds the bit off
xw_ng0_n nbias icp0 ng0 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u $ no dc current, minimum size
xw_ng0_p nbias icp0b ng0 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u $ no dc current, minimum size
xw_ng0_off ng0 icp0b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u $ holds the bit off
xw_ng1_n nbias icp1 ng1 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u $ no dc current, minimum size
xw_ng1_p nbias icp1b ng1 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u $ no dc current, minimum size
xw_ng1_off ng1 icp1b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u $ holds the bit off
xw_ng2_n nbias icp2 ng2 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u $ no dc current, minimum size
xw_ng2_p nbias icp2b ng2 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u $ no dc current, minimum size
xw_ng2_off ng2 icp2b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u $ holds the bit off
xw_ng3_n nbias icp3 ng3 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u $ no dc current, minimum size
xw_ng3_p nbias icp3b ng3 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u $ no dc current, minimum size
xw_ng3_off ng3 icp3b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u $ holds the bit off
xw_ng4_n nbias icp4 ng4 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u $ no dc current, minimum size
xw_ng4_p nbias icp4b ng4 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u $ no dc current, minimum size
xw_ng4_off ng4 icp4b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u $ holds the bit off
xw_tg0_n trim_ref trim0 tg0 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u $ no dc current, minimum size
xw_tg0_p trim_ref trim0b tg0 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u $ no dc current, minimum size
xw_tg0_off tg0 trim0b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u $ holds the bit off
xw_tg1_n trim_ref trim1 tg1 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u $ no dc current, minimum size
xw_tg1_p trim_ref trim1b tg1 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u $ no dc current, minimum size
xw_tg1_off tg1 trim1b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u $ holds the bit off
xw_tg2_n trim_ref trim2 tg2 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u $ no dc current, minimum size
xw_tg2_p trim_ref trim2b tg2 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u $ no dc current, minimum size
xw_tg2_off tg2 trim2b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u $ holds the bit off
xw_tg3_n trim_ref trim3 tg3 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u $ no dc current, minimum size
xw_tg3_p trim_ref trim3b tg3 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u $ no dc current, minimum size
xw_tg3_off tg3 trim3b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u $ holds the bit off

* idle node
* 3.8 pF compensates the error amplifier and absorbs the switching charge. The series resistor adds
* the zero that keeps the phase margin with code 31 at fast. Resize both only together with the amplifier.
* The 1 pF straight on idle holds the node while the amplifier takes up a long single pulse. Without
* it the resistor let idle jump by about 0.1 V, and the charge the drain node shared on the next
* hand-over cut the 100 ps charge at fast under 0.8 of the slope.
xr_idle idle idle_c vss rppd w=4u l=3u $ 210 ohm, its zero restores the phase margin at fast
xc_idle idle_c vss cap_cmim w=38u l=66u $ grown with the direct cap to keep the margin at fast
xc_idle_direct idle vss cap_cmim w=38u l=17.5u $ 1 pF, its pole with xr_idle sits above the unity crossing
.ends cp
