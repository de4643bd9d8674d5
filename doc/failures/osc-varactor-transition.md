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

## Gate bias and the slow corner's upper window end

With the bank's switches widened for start-up, kvco_window fell to 0.484 at the slow corner in band 38, the outer band serving 7.32 GHz. The gate bias was then raised by lengthening the lower resistor of the divider. The attempts are listed below. Figures marked exploration come from a 13-point window sweep of the oscillator with its coil and /2 load, written outside the testbenches and timed over 10 periods from 1.2 ns, in band 38 at slow and band 30 at fast. That sweep reads the window ratio about 0.02 below the vco testbench. The other figures are from the vco testbench (`signoff sim` on the schematic, 22 December) at the bands its own search found.

| Lower divider resistor (gate bias at typ) | Run | kvco_window at slow | Gain within 0.12 V of mid-window at fast (MHz/V) | Kept |
| --- | --- | --- | --- | --- |
| 0.5 um (15 mV), before | vco testbench | 0.485 (band 38) | -94.0 (band 30) to -115.6 (band 6) | no |
| 1 um (25 mV) | vco testbench | 0.507 (band 38) | -92.9 (band 30) to -116.4 (band 6), steep row missed | no |
| 2 um and 3 um | exploration | 0.538 and 0.591 | -91.5 and -88.7 at the flat end (band 30) | no |
| wide-swing group alone on a second divider of 3 um or 4 um | exploration | 0.577 and 0.616 | -90.4 and -88.7 at the flat end (band 30) | no |
| 1 um (25 mV), with the binary bank of the note on the bank carry steps | vco testbench | 0.503 (band 38) | -93.3 (band 30) to -115.3 (band 5) | yes, with the bank |

A higher bias moves the whole curve toward the upper window end. At the fast corner the lower half of the near-mid span then flattens, so the flat row is lost before the slow corner's window ratio gains much. Biasing the wide-swing group alone behaves the same way, because that group carries most of the gain near mid-window. The 25 mV bias lifts the slow corner above 0.5 by a small margin, and it holds the gain rows only together with the binary bank, whose outer band at fast (band 5) is slightly less steep near mid-window than band 6 was. Both kvco_window at slow (0.503 against 0.5) and kvco_near_mid_steep at fast (-115.3 against -116 MHz/V) are met with little margin.

The bias is taken together with the binary bank (failure note on the bank carry steps). The vco testbench with both changes gives these figures. Each is the least or the range over the two bands, and the core power is the greater of the two.

| Corner | Bands | kvco_window | Gain within 0.12 V of mid-window (MHz/V) | Start-up loop gain | Core power (mW) |
| --- | --- | --- | --- | --- | --- |
| typ | 36, 13 | 0.630 | -94.4 to -113.6 | 3.41 | 5.97 |
| slow | 38, 17 | 0.503 | -95.1 to -112.4 | 2.34 | 4.54 |
| fast | 30, 5 | 0.607 | -93.3 to -115.3 | 5.06 | 7.98 |

The start-up loop gain at slow is unchanged by the bias (2.34 in band 38), so osc_startup_gain stays open as before.
