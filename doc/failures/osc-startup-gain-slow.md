# Start-up loop gain below 3 at the slow corner

The start-up loop gain is taken from an operating point of the oscillator with its coil and a 20 fF load per side, as half the sum of the pair transconductances over the real part of the admittance that remains at resonance (coil, bank, varactors and device output conductance). The final core gives 3.6 at the typical corner and 2.5 at the slow corner (ss, 1.14 V, 125 C) in band 32 at vctrl 0.6 V, and 2.1 at the slow corner in band 63 at 0.9 V. Wider pairs raised the transconductance, but their output conductance and capacitance grew as fast, so the ratio stayed near 2.4 for any size that still reached 7.5 GHz. A channel length of 0.15 um and a wider header gave the last gain at 4.9 mA of core current. Reaching 3 at the slow corner needs more current than the 6 mW budget or a coil of higher quality factor. The oscillator starts at every corner in the vco testbench, in 1.9 ns at the slow corner.

With the inversion-mode varactors behind their coupling capacitors, the vco testbench prints the same figure as `startup_loop_gain` (band 32, mid-window): 3.58 at the typical corner, 2.50 at the slow corner and 5.13 at the fast corner, at 5.80 mW of core power at the typical corner. At the slow corner the pairs give 13.3 mS of negative conductance against 5.3 mS of loss, and a coil of quality factor 10 accounts for about 4.1 mS of that loss. Even with every other loss removed the gain would reach only 3.2, so the row stays open until the core current or the coil changes.
