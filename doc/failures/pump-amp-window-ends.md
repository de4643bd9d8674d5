# Error amplifier falls short at the window ends at the slow corner

With a resistor-referenced bias (13 kohm), separate 90 uA tails for the NMOS and PMOS pairs and 7.5 kohm local common-mode feedback resistors, the amp bench at the slow corner (schematic, pump as load) gave 107 MHz and 16.4 dB at the 0.3 V end. Two effects add up there. Only one input pair conducts at each end, and the pump current source on the idle node runs close to the triode edge, so its output resistance lowers the gain. The resistor bias also lost about a quarter of its tail current at 125 C and 1.14 V. Raising the feedback resistors to 10 kohm and doubling the output devices raised the gain, but in a scratch bench with a 3 pF load the phase margin at the typical corner fell to 28 to 40 degrees, because the load-node pole moved below the unity crossing. The fix was a constant-gm bias, a current switch that hands the whole tail to whichever pair is active, and a larger feedback resistor (15 kohm) only on the NMOS half, whose PMOS output path is the weaker one. The slow corner now gives at least 146 MHz and 24.6 dB, and the fast corner keeps at least 42 degrees of margin.
