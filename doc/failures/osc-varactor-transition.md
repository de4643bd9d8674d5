# Varactor transition above mid-window

The first oscillator tied the varactors' source, drain and n-well to vctrl with the gate on the tank. At the slow corner the local gain over the control window ran from 0 near 0.4 V, where the device reached accumulation, to -218 MHz/V at 0.9 V.

The varactors were then rebuilt as inversion-mode devices with the n-well on vdd, source and drain on vctrl, and the gate coupled to the tank through cap_cmim and biased through rppd. A small-signal C-V sweep of one device puts its transition near vctrl = vgate + 0.47 V at the typical corner, so a first gate bias of 0.14 V was expected to centre it at mid-window. In the oscillator at the typical corner, band 32, the gate swung from -0.34 to 0.73 V and the local gain was -142 MHz/V at 0.35 V, -254 MHz/V at 0.65 V and -277 MHz/V at 0.75 V. The large gate swing moves the effective transition about 0.2 V above the small-signal one and widens it, so the transition sat near 0.78 V. The gate would have to sit below ground to centre a full-swing varactor, and a small coupling capacitor that cuts the swing centres it but leaves a narrow peak (-139 MHz/V at 0.55 V and -28 MHz/V at 0.75 V).

The fix splits each side into two groups whose gates are held about 20 mV above ground by a kit-resistor divider. A wide-swing group (6 um device behind 18.5 um by 18.5 um of cap_cmim) peaks near 0.65 V with a broad slope, and a narrow-swing group (4 um device behind 3.8 um by 3.8 um of cap_cmim) peaks near 0.5 V. Their sum is flat around mid-window. The vco testbench, band 32 with the final bank, 13 points across the window, gives these local gains.

| Corner | Mid-window (MHz/V) | Within 0.12 V of mid-window (MHz/V) | Least over the window (MHz/V) | Least against mid-window |
| --- | --- | --- | --- | --- |
| typ | -102.0 | -96.4 to -102.4 | -61.8 | 0.61 |
| slow | -104.8 | -98.9 to -104.9 | -51.3 | 0.49 |
| fast | -99.8 | -93.1 to -100.4 | -57.5 | 0.58 |

Over all three corners the gain within 0.12 V of mid-window spans 1.13 to 1. The least gain sits at a window end. At the slow corner the upper end (0.84 V) falls just under half the mid-window value, because the tank swing there (0.97 V differential) is the smallest and broadens the transition least. Before the bank was enlarged for the crossings the same point gave 0.53 with 0.99 V of swing. A gate bias some tens of millivolts higher would move the slow corner's curve toward its upper end at the cost of the lower end at the fast corner, and has not been tried.

Because the gates are AC-coupled, a step of the tank common mode reaches them and decays through the 10 kOhm feed resistors. After park is released the tank common mode rises by about 0.47 V, and the oscillator runs up to 18 MHz fast at the slow corner for some tens of nanoseconds. The 64 reference periods that wake waits cover this. A run started from the operating point with park already low, as in the vco_bands testbench and the loop benches, moves by less than 0.5 MHz over 12 ns.
