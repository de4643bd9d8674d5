.subckt coil a b vss
* the PDK has no inductor model, so this pi network of plain L, R and C stands in for the drawn coil
l1 a mid 0.5n
r1 mid b 2.34 $ q of 10 at 7.5 GHz with the substrate branches
c1 a suba 12f $ oxide to substrate
r2 suba vss 60
c2 b subb 12f
r3 subb vss 60
.ends coil
