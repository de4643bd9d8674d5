* stand-in for the output gate in the settling run, same ports as the cell. The gate takes no
* part in settling and its clock is digital here, so it holds no element.

.subckt gate vdd vss ckp ckn en rst por park out
.ends gate
