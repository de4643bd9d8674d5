# Start-up loop gain and gain window in the outer bands

The vco testbench used to measure band 32 only. It now searches, at each corner, the two bands around 7.32 GHz and around 7.68 GHz at mid-window as the band search does, and runs the outer band of each pair, so every band that a channel can use lies between the two that are measured. Every figure is printed once for each of the two bands. The start-up loop gain and the least gain over the window against mid-window are lowest in the band that serves 7.32 GHz, where the bank switches carry the most capacitance and the coil the lowest parallel resistance.

At the slow corner the 7.32 GHz channel uses band 40, not band 63. Band 63 runs at 6.93 GHz at mid-window there, and it is needed only at the slow-and-cold crossing (ss, 1.14 V, -40 C, passives bcs), where it runs at 7.29 GHz.

## Loss at the slow corner

An operating point and an AC run of the oscillator with its coil and divide-by-2 load (band 40, vctrl 0.57 V, the design before the change below) split the 5.86 mS of tank loss at resonance as follows. The bank switch share comes from runs with every switch at half and at twice its width, and the /2 share from a run with the /2 coupling capacitors removed.

| Part | Loss (mS) |
| --- | --- |
| coil of Q 10 at 7.38 GHz | about 4.4 |
| output conductance of the cross-coupled pairs | 0.83 |
| bank switches | 0.43 |
| /2 clock inputs | 0.11 |
| varactor feeds, pull-ups and the rest | about 0.09 |

The pairs give 13.4 mS at the operating point, so even a tank with only the coil's loss would reach a loop gain of 3.0. The pairs' transconductance at slow is 0.68 of that at typ (2.6 mA against 3.8 mA at the operating point), and the typical corner already draws 5.97 mW of the 6 mW budget in oscillation. A loop gain of 3 at the slow corner therefore needs about 30 % more transconductance at slow without more power at typ, or a coil of higher quality factor.

## Attempts

Figures marked exploration come from the operating point and AC run above at slow in band 40, power from a 10 ns start-up run at typ in band 37, and the top band from band 0 at 0.3 V at fast. The others are from the vco testbench (`signoff sim`) on the schematic, each at the band that its own search found.

| Change | Start-up gain at slow | Other effect | Kept |
| --- | --- | --- | --- |
| none (new testbench) | 2.28 (band 40) | kvco_window 0.457 at slow, near-mid gain -89.0 MHz/V at typ (band 37) and -116.4 MHz/V at fast (band 8) | no |
| bank switches twice as wide (exploration) | 2.37 | band 0 about 150 MHz lower | no |
| bank switches 1.5 times as wide (exploration) | 2.34 | band 0 108 MHz lower at fast | no |
| header 50 um or 30 um (exploration) | 1.97, 1.70 | 4.94 and 3.93 mW at typ | no |
| header 160 um (exploration) | 2.44 | 6.54 mW at typ | no |
| pairs 200 um wide (exploration) | 2.46 | 6.72 mW at typ, band 0 600 MHz lower | no |
| pairs at 0.13 um (exploration) | 2.36 | 6.01 mW at typ, band 0 227 MHz higher | no |
| nmos pair at 0.13 um or 0.18 um (exploration) | 2.23, 2.31 | 5.89 and 6.20 mW at typ | no |
| pairs 160 um at 0.13 um, switches 1.5 times, fixed capacitor 11.3 um | 2.39 (band 38) | 6.03 mW at typ | no |
| pairs 152 um at 0.13 um, switches 1.5 times, varactors 1.7 % larger, fixed capacitor 12 um | 2.31 (band 36) | gain rows met at typ, slow and fast, but 1.62 at the slow-and-cold crossing (band 63) against 1.83 before | no |
| bank switches of bits 1 to 5 a quarter wider | 2.34 (band 38) | 1.85 at the slow-and-cold crossing (band 61), band range kept | yes |

The minimum-length pairs raise the gain at slow slightly but lower it at the slow-and-cold crossing, so the former core was kept. Wider switches add off-state capacitance to the top band, and a quarter more width is what the top band's margin at the fast-and-hot crossing allows.

## Result

The vco testbench on the schematic with the wider switches gives these figures. osc_startup_gain and kvco_window stay open at the slow corner.

| Corner | Band | Start-up loop gain | Least gain against mid-window | Gain within 0.12 V of mid-window (MHz/V) | Core power (mW) |
| --- | --- | --- | --- | --- | --- |
| typ | 36 | 3.41 | 0.608 | -95.0 to -98.8 | 5.97 |
| typ | 13 | 3.79 | 0.643 | -105.4 to -113.8 | 5.59 |
| slow | 38 | 2.34 | 0.484 | -93.8 to -99.3 | 4.53 |
| slow | 17 | 2.62 | 0.542 | -108.0 to -112.2 | 4.28 |
| fast | 30 | 5.06 | 0.580 | -94.0 to -99.5 | 7.92 |
| fast | 6 | 5.49 | 0.590 | -108.0 to -115.6 | 7.57 |
| ss_cold | 61 | 1.85 | 0.656 | -89.3 to -99.1 | 4.32 |
| ss_cold | 35 | 2.05 | 0.660 | -100.0 to -112.2 | 4.12 |

The vco_bands testbench, run as its four parts on the same schematic, gives 6.906 to 7.962 GHz at typ, 6.911 to 8.073 GHz at slow and 6.876 to 7.809 GHz at fast, with an overlap of at least 48.6 %. Band 63 at the upper window end runs at about 7.27 GHz at the slow-and-cold crossing and band 0 at 0.3 V at about 7.74 GHz at the fast-and-hot crossing, from start-up runs outside that testbench.

The gain within 0.12 V of mid-window spans 1.23 to 1 over the two bands and the three corners, against the 1.25 that the gain rows allow, because the gain at a fixed varactor curve grows roughly as the cube of the frequency. Those rows are met with little margin (0.36 MHz/V at fast in band 6).
