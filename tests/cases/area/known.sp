.subckt leaf a b vss
xn a b vss vss sg13_lv_nmos w=2u l=0.5u ng=2 as=1p ad=1p ps=4u pd=4u $ 1 um2, fingers do not count
xc a vss cap_cmim w=10u l=10u
xr a b vss rppd w=0.5u l=20u
cwire a vss 5f $ estimated wire load, no area
.ends leaf

* 2 leaves, a pmos of 1 um2 and a capacitor of 100 um2 written over two lines
.subckt top a b vss vdd
x1 a b vss leaf
x2 b a vss leaf
xp a b vdd vdd sg13_lv_pmos w=4u l=0.25u ng=1 as=1p ad=1p ps=4u pd=4u
xbig a vss cap_cmim
+ w=20u l=5u
.ends top
