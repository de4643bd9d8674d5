.subckt leaf a b vss
xn a b vss vss sg13_lv_nmos w=2u l=0.5q ng=2
.ends leaf
