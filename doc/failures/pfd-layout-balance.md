# PFD balance point moved by unequal tracks

The first drawn PFD put both state nodes on tracks that ran the whole channel, upy on one track from the up flip-flop to the dn-side nor gate and dny on the next track up from the dn flip-flop to the up-side nor gate. The two tracks therefore had different neighbours. upy ran beside the rst track for most of its length, and dny ran beside the fbi track instead.

On that extracted netlist at typ (pfd bench, reset resistor 1.65 um) the balance point moved to -2.76 ps against 0.00 ps on the schematic. A 1 ps late fb gave a width difference of 163.06 - 158.71 ps, and a 1 ps early fb gave 161.71 - 159.83 ps, so the two paths no longer answered alike.

## Fix

Each state node now runs on the same track in its own half, so the up and dn halves are mirror images there too. Only the short pieces that take a state node over the axis to the other nor gate sit on tracks of their own, 3.5 um long each. This brought the balance to 0.44, 0.69 and 0.33 ps at typ, slow and fast.

What was left came from rst, which still ran two tracks below the upy crossing and three below the dny crossing, so upy took 1.53 fF from rst and dny 1.33 fF. rst now runs on the lowest track, under every other track of the channel. Its own wiring fell from 7.0 to 4.9 fF, which shortened the overlap by about 15 ps, so the reset resistor was lengthened to 1.75 um in the schematic and the layout.

| Corner | Overlap (ps) | Balance (ps) |
| --- | --- | --- |
| typ | 158.26 | 0.33 |
| slow | 174.15 | 0.55 |
| fast | 129.28 | 0.25 |

These figures are from the pfd bench on the extracted netlist of the final layout. The schematic gives a balance of 0.00 ps at every corner, because it has no wiring.
