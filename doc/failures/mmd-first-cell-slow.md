# MMD first cell does not divide at the slow corner

The first CML cell of the MMD stacked a load, an input pair, a clock switch and a tail, with its tails mirrored from a (vdd - Vgs)/R reference. At the slow corner (ss, 1.14 V, 125 C) the reference fell to 33 uA and the tails to 167 uA, the clock buffer swung 0.26 V, and the master swung 18 mV after restart at 4.03 GHz, so the mmd bench saw no fb edge at all. Its CML-to-CMOS converter set its level by a 1.5 mirror ratio and stayed high, so the restart synchroniser never released.

The cell is now tail-less, so no path has more than three devices. Each latch is a load of 0.9 kOhm rppd, a pair and a clock device, and the clock devices take the buffered clock through cap_cmim. Their DC level comes from a replica device held by an amplifier at a fixed current density, which puts the level a few tens of mV above threshold at every corner. The clock buffer has its tail on the same replica level, so its swing is set by a resistor ratio. The converter is a differential pair into a 1:1 mirror, which switches where the outputs cross whatever their common mode.

With the divide-by-2 itself driving the MMD, the mmd bench now counts 29, 30 and 31 without error at the slow corner, and fb stays high for 4.45 ns.
