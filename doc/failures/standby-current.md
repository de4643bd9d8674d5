# Supply current in standby

In standby the sequencer parks the oscillator and the pump bias, but the divide-by-2 and the error amplifier had no park input and kept their bias. The divide-by-2 reference drew about 240 uA through its rppd resistor and the amplifier's constant-gm bias, tail and switch divider stayed on. The output gate keeps its bias as well.

The standby testbench runs the top level parked, with the held codes, the reference running from a driver and refdiv4 toggling, and averages the supply current over one toggle period. Its first run at the typical corner, with the divide-by-2 and the amplifier already parked, gave 4.42 mA against the 0.2 mA row. A copy of the top level with one supply for each block showed where it goes.

| Block | Current at typ, parked |
| --- | --- |
| output gate | 4.36 mA |
| oscillator (varactor bias divider) | 38.7 uA |
| sampler (BBPD), clocked by the reference | 9.1 uA |
| refdiv4, toggling | 8.5 uA |
| PFD, clocked by the reference | 2.5 uA |
| every other block | under 0.2 uA |
| IP without the output gate | 58.9 uA |

The divide-by-2 now has a park input. A PMOS switch in series with its reference resistor opens in park and an NMOS clamp holds the clock bias at ground, so every clock pair is off (6.6 nA at typ). The switch is 16 um wide, which drops about 6 mV of clock bias and moves the current at typ from 4.30 to 4.23 mA and the swing at slow from 0.353 to 0.345 V. After park is released the clock bias is back within 1 % in 3 ns.

The error amplifier also has a park input. An NMOS clamp holds its reference diode at ground, the start-up leak device is switched off by park, and a PMOS switch opens the tap divider of the current switch (12 uA). It draws 0.08 uA in park at typ and 1.0 uA at slow, and its bias is back within 1 % 53 ns after release at typ and 62 ns at slow, well inside the 64 reference periods (512 ns) that the wake sequence waits before the pump is reconnected. The pump's own bias sets the time after which the amplifier's output current is steady (about 0.2 us).

The output gate still has no park input, so the standby_current row is not met until the gate's bias is cut.
