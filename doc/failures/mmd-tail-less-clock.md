# MMD tail-less latches starved by the divide-by-2 swing

The first tail-less version coupled the divide-by-2 outputs straight onto the latch clock devices. In a cell bench at the typical corner with 4 um input pairs the latches never left balance (2 mV of swing at 4.03 GHz), because a pair at 160 uA gave a gain below one into the 0.8 kOhm loads. With 8 um pairs and 6 um clock devices the cell divided at typ and, from 0.46 V pulses, at slow. In the full bench the divide-by-2 itself swung only 0.31 V a side at the slow corner into the 120 fF coupling capacitors, and the cell stopped dividing again within 2 ns of start.

A CML clock buffer now sits between the divide-by-2 and the coupling capacitors, with 1 kOhm loads and its tail on the replica level. It loads the divide-by-2 with one 8 um pair a side, so the divide-by-2 keeps 0.40 V a side at slow, and it gives the latch clock devices 0.38 V at their gates. The latch loads went from 0.8 to 0.9 kOhm, because at 0.8 kOhm the cell still failed with a 0.34 V sine at slow. The cell bench at slow now divides by 2 and 3 from a 0.34 V sine.
