# Gate output duty at the crossing corners

The gate testbench misses runt at both crossing corners: 33.9 % at ss_cold (ss, 1.14 V, -40 C, passives bcs) and 39.3 % at ff_hot (ff, 1.14 V, 125 C, passives wcs), against 41.7 % at slow, 43.6 % at typ and 43.6 % at fast. Every case fails by about the same amount, so the steady duty cycle is the cause rather than a single gating event.

With the enable held high the output is high for 44.6 % of the period at ss_cold, 53 % at slow, 56 % at typ and fast, and 60.6 % at ff_hot. The gated stage itself stays within 49.7 to 50.1 %. The spread comes from the mirror converter and from the inverter chain, whose pmos to nmos ratio of 2.5 is right only at slow. Measured at half the supply, convert is high for 47.7 % of the period at ss_cold, 52.5 % at typ and 56.2 % at ff_hot, and the four inverters add about 3 to 4 points in the same direction. A converter edge that turns the mirror on is fast, while one that turns it off waits for the diode node to drift back towards vdd minus a threshold, so the output pmos keeps sourcing current for part of the falling edge.

At ss_cold the first pulse after the gate opens is about 10 points shorter than the steady pulses. A closed gate leaves convert at ground and convert_mirror fully off, so the first rising edge starts further away than the steady ones do.

## Attempts

Five changes were tried. None holds runt at typ, slow and fast while raising both crossing corners, so the circuit is unchanged. Gate power is supply current times supply voltage. Steady duty is the high share of the period with the enable held high, and first pulse is the first high phase after the enable rises, both from a short run without the sweeps. Runt figures come from the full gate testbench.

| Change | Corner | Steady duty | First pulse | Runt | Gate power |
|---|---|---|---|---|---|
| Present design | typ | 56.3 % | 53.4 % | 43.65 % | 8.74 mW |
| | slow | 53.6 % | 42.2 % | 41.70 % | |
| | fast | 56 % | | 43.61 % | |
| | ss_cold | 44.7 % | 34.6 % | 33.86 % | 8.00 mW |
| | ff_hot | 60.5 % | 56.5 % | 39.33 % | 7.49 mW |
| Gated pair 20 um | ss_cold | 42.6 % | 40.4 % | | |
| | ff_hot | 59.9 % | | | |
| Mirror ratio changed | all | moves every corner together | | | |
| One pair, two mirrors, cross-coupled nmos pull-downs (0.3 to 1 um) | typ, ss_cold, ff_hot | never toggles | | 0 % | |
| Two mirror converters with weak cross-coupled inverters (0.3/0.6 um) between convert and convert_b | typ | 56.5 % | 44.1 % | | 8.83 mW |
| | ss_cold | 34.1 % | 13.8 % | | |
| | ff_hot | 61.5 % | 45.3 % | | |
| Two mirror converters in opposite phase, buffer1 split between them, 12 um pairs | typ | 49.8 % | 46.4 % | | 9.59 mW |
| | slow | 48.9 % | 34.2 % | | 7.57 mW |
| | fast | 49.6 % | 48.0 % | | 11.68 mW |
| | ss_cold | 50.4 % | 38.2 % | | 8.74 mW |
| | ff_hot | 48.6 % | 43.9 % | | 8.28 mW |
| The same with 8 um pairs | typ | | | 47.56 % | 9.48 mW |
| | slow | 49.1 % | 39.6 % | 39.43 % | 7.47 mW |
| | fast | | | 48.88 % | 11.54 mW |
| | ss_cold | 50.5 % | 39.9 % | 39.68 % | 8.57 mW |
| | ff_hot | | | 45.48 % | 8.21 mW |

The cross-coupled nmos pull-downs cannot beat the current a mirror keeps sourcing while its diode node recovers, so both outputs stay high. Cross-coupled inverters between the two converter outputs add hysteresis, and the converters then flip late at ss_cold.

The split buffer1 is the only change that removes the corner spread of the steady duty. A second converter (convert_b) runs from the swapped inputs, and an inverter (restore) brings it back to the phase of convert. Each half of buffer1 is driven from one of the two, so every buffer1 edge averages a fast mirror turn-on with a slow mirror turn-off. The steady duty then stays within 48.6 to 50.5 % at every corner. The two converter pairs double the load on the gated stage, which lengthens the first-pulse deficit, and a steady duty near 50 % leaves no room for it. With 8 um pairs runt rises to 47.6 % at typ, 48.9 % at fast, 39.7 % at ss_cold and 45.5 % at ff_hot, but falls to 39.4 % at slow (en_falling case, with rst at 39.8 % and ramp at 39.5 %), where it is met today. The gate delay at slow is 580 ps, against 231 ps at typ. Keeping the present steady duty above 50 % is what keeps slow above 40 %.

A keep-alive current of one unit in each diode node did not shorten the first-pulse deficit (38.1 % at ss_cold with 12 um pairs) and with 8 um pairs it collapsed the converter swing at slow (first pulse 21.9 %). Converter tails of four units instead of six made the first pulse at ss_cold 24.6 %.

## Remaining work

The averaging converter fixes the steady duty, so the first pulse after opening is the remaining limit. It needs the closed gate to leave convert, convert_b and both diode nodes where a running gate leaves them, for example by keeping the converters switching from the ungated clock while the gate is closed and gating at buffer1 instead. The gate also draws 8.74 mW at typ against its 7 mW budget, and the second converter adds about 0.7 mW, so a fix along these lines has to take current out of the synchroniser latches and the clock buffer.

The averaging converter was later adopted together with gating at the last stage, which removes the first-pulse deficit (see the note on the short first pulse at the ends of the output range).

## Runt at slow with the strengthened divide-by-2

After the divide-by-2 was strengthened for the MMD loads (16 um pairs, 240 uA clock reference), the gate testbench gave a runt of 31.28 % at slow (ss, 1.14 V, 125 C), against 41.70 % with the old divide-by-2 and 42.68 % at typ.

The divider now swings ckp from 0.61 to 1.06 V at slow (0.75 to 1.06 V before), and its common mode is about 0.83 V. The gated tail therefore sits at 0.19 to 0.25 V. The gating latch left gating_n at 0.43 to 0.53 V when open, so the 24 um steal device still conducted into gated_p after the gate opened, most of all during the first pulse while gating_n was still falling. The first converter pulse was 128 ps wide against 135 ps in steady operation. The inverter chain then shortened it by 10 to 18 ps a stage, because every chain node starts that pulse from the rail: 119, 109 and 91 ps at buffer1 to buffer3 and 84 ps (31.8 %) at out.

With the old divide-by-2 the same first pulse was swallowed in the chain (51 ps at buffer3, no output edge), and the first output pulse came one period later at 41.2 %. The earlier pass therefore depended on a pulse being dropped, and any change that makes the first converter pulse slightly larger brings the runt back.

The fix removes the steal leakage and then trims the high phase stretch of the chain with the converter tail:

| Device | Before | After |
|---|---|---|
| Gating latch loads (rppd) | l=3.5u, 0.65 V swing | l=4.2u, 0.8 V swing |
| Steal device and its dummy | 24 um, ng=4 | 12 um, ng=2 |
| Converter tail | 24 um, six units | 26 um, six and a half units |

Steady duty and first pulse below come from a short run of the divider and gate at slow with the enable held high. Runt figures come from the full gate testbench.

| Change at slow | Steady duty | First pulse | Runt |
|---|---|---|---|
| Present design, old divide-by-2 | 52.8 % | 41.2 % | 41.70 % |
| Present design, strong divide-by-2 | 59.9 % | 31.8 % | 31.28 % |
| Converter tail 7 units | 53.4 % | 29.5 % | |
| Converter tail 8 units | 49.2 % | 26.1 % | |
| Gating loads l=3.9u | 60.1 % | 34.9 % | |
| Gating loads l=4.2u | 60.2 % | 36.1 % | |
| Steal 12 um, dummy 24 um | 62.6 % | 42.7 % | |
| Steal and dummy 12 um, gating loads l=4.2u | 60.3 % | 42.5 % | |
| The same, converter tail 8 units | 49.9 % | 38.0 % | |
| The same, converter tail 7 units | 53.9 % | 40.3 % | |
| The same, converter tail 7 units, gating loads l=4.6u | 53.9 % | 40.4 % | |
| The same, converter tail 6.5 units (kept) | 56.7 % | 41.4 % | 40.95 % |
| Two inverters (8/20 um, then the driver) after the converter | 17.4 % | 8.7 % | |

The low phase is the limit on the other side, so a steady duty above 60 % fails as well. A smaller steal device alone raises the first pulse but stretches the steady high phase to 62.6 %, and a stronger converter lowers both. The 6.5 unit tail puts the steady duty near the middle of that window.

| Figure (gate testbench) | typ | slow | fast |
|---|---|---|---|
| Runt, before | 42.68 % | 31.28 % | not run |
| Runt, after | 43.78 % | 40.95 % | 43.92 % |
| Gate current, before | 7.18 mA | 5.95 mA | not run |
| Gate current, after | 7.19 mA | 6.00 mA | 8.32 mA |
| Gate delay, after | 205 ps | 279 ps | 159 ps |

The narrower steal device holds less margin when the gate is closed. At slow the closed gate keeps gated_n 0.23 V above gated_p (0.40 V before), and convert rises to at most 0.12 V (0.06 V before) while buffer1 stays at the supply. At fast the figures are 0.26 V and 0.15 V. The runt margin at slow is under one point, and the crossing corners were not rerun with this change.
