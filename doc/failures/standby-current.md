# Supply current in standby

In standby the sequencer parks the oscillator and the pump bias, but the divide-by-2 and the error amplifier had no park input and kept their bias. The divide-by-2 reference drew about 240 uA through its rppd resistor, and its clock pairs mirrored it, while the amplifier's constant-gm bias, tail and switch divider stayed on. The output gate keeps its bias as well.

The standby testbench runs the top level parked, with the held codes, the reference running from a driver and refdiv4 toggling, and averages the supply current over one toggle period. With the divide-by-2 and the amplifier parked it gave 4.42 mA at the typical corner against the 0.2 mA row, and 7.04 mA with the divide-by-2 park switch and clamp taken out. A copy of the top level with one supply for each block showed where the rest goes.

| Block, parked | typ | slow |
| --- | --- | --- |
| output gate | 4.36 mA | 3.55 mA |
| oscillator (varactor bias divider) | 38.7 uA | 32.9 uA |
| MMD | 0.08 uA | 38.6 uA |
| sampler (BBPD), clocked by the reference | 9.1 uA | 8.6 uA |
| refdiv4, toggling | 8.5 uA | 7.9 uA |
| PFD, clocked by the reference | 2.5 uA | 2.4 uA |
| error amplifier | 0.07 uA | 1.3 uA |
| divide-by-2 | 0.007 uA | 0.02 uA |
| IP without the output gate | 58.9 uA | 92 uA |

The divide-by-2 now has a park input. A PMOS switch in series with its reference resistor opens in park, and an NMOS clamp holds the clock bias at ground, so every clock pair is off. The switch lowered the clock bias by 6 mV, which cost 0.26 points of the shortest output phase in the gate testbench at the slow corner (40.69 %), so the reference resistor was shortened from 8 um to 7.4 um. That puts the clock bias at slow back within 0.1 mV and the shortest phase back at 40.95 %. After park is released with the clock running, the clock bias is within 1 % in 4.3 ns at slow, and the divider toggles again within 7 ns.

The error amplifier also has a park input. An NMOS clamp holds its reference diode at ground, park turns the start-up leak device off, and a PMOS switch opens the tap divider of the current switch (12 uA). Its bias is back within 1 % 53 ns after release at typ and 62 ns at slow, well inside the 64 reference periods (512 ns) that the wake sequence waits before the pump is reconnected. The amplifier's output current then follows the pump bias, which settles in about 0.2 us.

The output gate still has no park input, so the standby_current row is not met until the gate's bias is cut.
