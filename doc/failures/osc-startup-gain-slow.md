# Start-up loop gain below 3 at the slow corner

The start-up loop gain is taken from an operating point of the oscillator with its coil and a 20 fF load per side, as half the sum of the pair transconductances over the real part of the admittance that remains at resonance (coil, bank, varactors and device output conductance). The final core gives 3.6 at the typical corner and 2.5 at the slow corner (ss, 1.14 V, 125 C) in band 32 at vctrl 0.6 V, and 2.1 at the slow corner in band 63 at 0.9 V. Wider pairs raised the transconductance, but their output conductance and capacitance grew as fast, so the ratio stayed near 2.4 for any size that still reached 7.5 GHz. A channel length of 0.15 um and a wider header gave the last gain at 4.9 mA of core current. Reaching 3 at the slow corner needs more current than the 6 mW budget or a coil of higher quality factor. The oscillator starts at every corner in the vco testbench, in 1.9 ns at the slow corner.
