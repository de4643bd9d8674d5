# Filter isolation switch leakage at 125 C

The isolation switch is two transmission gates in series, and in standby the middle nodes are pulled to the far rails so that the devices on the vctrl side see a reverse gate-source voltage. With 80 um PMOS devices the standby leakage into vctrl was still 6.5 nA at ss and 125 C (vctrl 0.3 V), and it did not depend on the voltage at in. The current is gate-induced drain leakage of the PMOS next to vctrl, about 0.12 nA per um of width at 1 V drain-gate voltage, and it is not reduced by the series arrangement. That PMOS was narrowed to 24 um, which gives at most 3.3 nA (ff, 1.26 V, 125 C). The price is on-resistance near mid-window, which reaches 1.1 kOhm at vctrl 0.6 V in the ss, 1.14 V, -40 C crossing.
