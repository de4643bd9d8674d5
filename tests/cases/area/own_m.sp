.subckt leaf a b vss
xc a vss cap_cmim w=10u l=10u
.ends leaf
.subckt top a b vss
x1 a b vss leaf m=2
.ends top
