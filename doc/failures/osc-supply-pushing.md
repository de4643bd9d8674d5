# Supply pushing of the oscillator

The vco testbench prints the oscillator's supply pushing at mid-window in both outer bands as `pushing_mhz_per_v`, from two runs with the supply 10 mV above and below its corner value. The oscillator, its /2 load and the band lines move together, as they share the supply of the IP. No row holds the figure. It is about seven times the control gain, so 1 mV on the supply moves the oscillator by about 0.75 MHz.

| Corner | Band serving 7.32 GHz (MHz/V) | Band serving 7.68 GHz (MHz/V) |
| --- | --- | --- |
| typ | -730.5 (band 36) | -773 (band 13) |
| slow | -730 (band 38) | -779 (band 17) |
| fast | -731 (band 30) | -784 (band 6) |
| ss_cold | -959.5 (band 61) | -1023.5 (band 35) |
| ff_hot | -585.5 (band 21) | -621 (band 0) |

These come from the vco testbench on the schematic with the bank switches a quarter wider, through `signoff sim`, with the two crossings added as corners.

Separate runs that move one supply at a time (typ in band 36 and slow in band 38, same start and measurement as the testbench) place almost all of it on the core supply.

| Supply moved | typ (MHz/V) | slow (MHz/V) |
| --- | --- | --- |
| all together | -741 | -745 |
| core, through the header to the cross-coupled pairs | -744 | -732 |
| varactor n-well and gate bias divider | +14 | +15 |
| /2 supply | -2 | -5 |
| band lines | -9 | -22 |

The varactors are not the path, because their gates are AC-coupled and their wells move the frequency by only 15 MHz/V. The supply sets the common mode and swing of the tail-less core, and the pairs' junction and gate capacitances follow them. A clean, separately decoupled supply for the core is the usual cure and has not been designed. The jitter estimate carries this term next to the DTC's supply sensitivity. The model bench measures the pushing at the noise channel's lock point from two short runs of the oscillator and its /2 load with the supply 10 mV above and below (-772 MHz/V at slow in band 27). With an assumed white 10 nV/rtHz on the supply it gives 205 fs at the output at slow (model estimate, model bench of 22 December). The two supply terms are added as if they were independent, although one supply drives both.
