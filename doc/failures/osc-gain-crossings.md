# Oscillator gain in the outer bands at the crossings

The rows kvco_near_mid_flat and kvco_near_mid_steep hold the local oscillator gain within 0.12 V of mid-window to -116 to -92.8 MHz/V in the lowest and the highest band that a channel uses, a spread of 1.25 to 1. The vco testbench meets them at typ, slow and fast. At the crossings, with the binary bank and the 25 mV gate bias, it gives -88.2 to -112.2 MHz/V at ss_cold (bands 35 and 61) and -90.9 to -118.2 MHz/V at ff_hot (bands 0 and 20) (`signoff sim` with the crossing configurations on the schematic, 23 December). Small varactor segments switched by bank bits 4 and 5 with a gate bias that follows the pmos threshold (attempt 8 below) meet both rows at all five corners with little margin, and are not yet taken.

## Gain along the bank

The mid-window gain of every eighth band is listed below with the band's frequency at mid-window. The figures come from a window sweep of the oscillator with its coil and /2 load, written outside the testbenches with the vco testbench's 13 points and frequency reading, one run per band on the schematic, 23 December. At ff_hot bands 56 and 63 did not give a reading at every point, and no channel uses them there.

| Band | typ | slow | fast | ss_cold | ff_hot |
| --- | --- | --- | --- | --- | --- |
| 0 | -121.5 (7.933) | -125.0 (8.046) | -117.9 (7.778) | -128.4 (8.276) | -116.9 (7.698) |
| 8 | -115.5 (7.781) | -118.8 (7.874) | -111.8 (7.647) | -123.1 (8.128) | -110.4 (7.541) |
| 16 | -109.6 (7.637) | -112.9 (7.713) | -107.2 (7.523) | -117.6 (7.988) | -104.2 (7.393) |
| 24 | -104.4 (7.501) | -107.4 (7.561) | -103.0 (7.405) | -112.9 (7.855) | -98.7 (7.253) |
| 32 | -99.8 (7.372) | -102.7 (7.417) | -98.1 (7.291) | -108.6 (7.728) | -93.9 (7.121) |
| 40 | -95.7 (7.249) | -98.3 (7.281) | -94.2 (7.184) | -104.7 (7.607) | -88.2 (6.996) |
| 48 | -91.4 (7.132) | -94.0 (7.153) | -90.3 (7.080) | -100.8 (7.492) | -84.6 (6.877) |
| 56 | -87.7 (7.021) | -90.1 (7.030) | -86.5 (6.981) | -97.1 (7.382) | no reading |
| 63 | -84.5 (6.927) | -87.0 (6.928) | -83.6 (6.898) | -94.1 (7.289) | no reading |

Gains are in MHz/V and frequencies in GHz. The gain of a band follows the cube of its frequency, slightly less steeply because the varactor is part of the tank capacitance. From band 0 to band 63 it falls by 1.44 at typ against a cube ratio of 1.50. Over the channel range the cube law alone spreads the gain by (7.68/7.32)^3 = 1.155.

## Varactor transition with process and temperature

The varactor transition moves with the pmos threshold. At slow (ss at 125 C) and fast (ff at -40 C) process and temperature move it in opposite directions, while at the crossings they add. The same sweep near 7.5 GHz gives the following.

| Corner | Band | Mid-window gain (MHz/V) | Within 0.12 V of mid-window (MHz/V) | Steepest over flattest | Largest local gain at (V) | Mid-window (V) |
| --- | --- | --- | --- | --- | --- | --- |
| typ | 24 | -104.4 | -98.8 to -105.8 | 1.07 | 0.63 | 0.60 |
| slow | 28 | -105.0 | -100.4 to -105.6 | 1.05 | 0.59 | 0.57 |
| fast | 18 | -105.4 | -101.3 to -105.8 | 1.04 | 0.66 | 0.63 |
| ss_cold | 48 | -100.8 | -93.6 to -105.3 | 1.13 | 0.64 | 0.57 |
| ff_hot | 8 | -110.4 | -99.8 to -112.7 | 1.13 | 0.55 | 0.57 |

At ss_cold the peak sits 0.07 V above mid-window and the span near mid-window lies on its rising side. At ff_hot the peak lies just below mid-window and the curve is narrower, so the span takes in its falling side. At either crossing the cube law and this spread give 1.155 times 1.13, or 1.31, between the flattest gain of the 7.32 GHz band and the steepest of the 7.68 GHz band. No change of the overall gain can bring that within 1.25.

## Compensation by the bank code

A varactor segment switched in by the bank's upper bits raises the gain of the large-capacitance bands and can cancel the cube law at one corner. The bands that serve a frequency, however, move with the capacitor corner, because cap_cmim moves by 10 % between bcs and wcs. Near 7.5 GHz the channels use band 48 at ss_cold but band 8 at ff_hot. A segment switched by the band code therefore adds more gain at ss_cold than at ff_hot for the same frequency, which turns the spread between the crossings around before it cancels the cube law within either of them.

## Attempts

Every attempt was run through the vco testbench (`signoff sim` on the schematic, 23 December) at typ, slow and fast with the project's configuration and at ss_cold and ff_hot with the crossing configurations. The bands are those that the testbench's own search found. Unless stated otherwise, segments are copies of the wide-swing varactor group, one per side, with the gate coupled to the tank through cap_cmim.

| Attempt | Change |
| --- | --- |
| 1 | Bits 3, 4 and 5 each switch both varactor groups scaled to 5.5, 11 and 22 %, fed through 20 um of rppd from the bit's inverted line (ground when on, vdd when off). The narrow-swing part of bit 3 is held at the kit's least MIM area (1.14 um square, with a 0.36 um device). The main groups are cut to 84 % and the fixed capacitor to 10.3 um. |
| 2 | Bits 4 and 5 switch wide-swing segments of 3.5 and 7 % (0.21 and 0.42 um devices behind 3.46 and 4.90 um cap_cmim), fed through rhigh with the main group's time constant from an inverter between vdd and vbias, so an enabled segment sits at the main bias. The main groups are at 98 %. |
| 3 | As attempt 2, with the main groups at 97 % and a gate bias that follows the pmos threshold. The bias divider (23 um over 17 um of rppd) feeds the source of a 1 um by 0.5 um pmos whose gate and drain form vbias, loaded by 40 um of rhigh to ground. At its own operating point vbias is 30, 29, 46, 2 and 73 mV at typ, slow, fast, ss_cold and ff_hot. |
| 4 | The threshold-following bias of attempt 3 alone, without segments and with the main groups at full size. |
| 5 | As attempt 3, with the bit 4 segment at 8 % and the main groups at 97.5 %. |
| 6 | As attempt 3, with the bit 4 segment at 9.5 % and the main groups at 96.5 %. |
| 7 | As attempt 5 with the main groups at 96.5 % and the bias divider at 24 um over 16 um, which gives 18, 19, 30, 0.6 and 57 mV. |
| 8 | As attempt 5 with the main groups at 96.5 %, and with a narrow-swing part added to the bit 5 segment at the kit's least MIM area (0.36 um device behind 1.14 um cap_cmim). |

The gain within 0.12 V of mid-window is given as the flattest and the steepest value over the two bands, in MHz/V.

| Attempt | typ | slow | fast | ss_cold | ff_hot |
| --- | --- | --- | --- | --- | --- |
| before | -95.0, -114.2 | -95.3, -112.7 | -92.9, -114.5 | -88.2, -112.2 | -90.9, -118.2 |
| 1 | -95.2, -104.4 | -99.3, -107.1 | -90.9, -98.4 | -106.9, -120.4 | -84.9, -101.8 |
| 2 | -97.6, -111.0 | -94.0, -112.4 | -92.9, -113.1 | -92.0, -115.1 | -90.2, -116.4 |
| 3 | -97.2, -110.8 | -92.7, -111.3 | -90.4, -113.6 | -94.0, -115.1 | -96.9, -115.1 |
| 4 | -95.0, -114.8 | -92.0, -113.1 | -91.5, -117.8 | -90.9, -113.8 | -98.4, -118.7 |
| 5 | -90.8, -111.6 | -94.9, -115.6 | -93.5, -113.1 | -97.6, -115.3 | -100.7, -116.2 |
| 6 | -90.2, -110.8 | -96.0, -118.0 | -95.8, -113.1 | -99.1, -114.4 | -103.3, -114.2 |
| 7 | -91.6, -110.8 | -94.2, -114.2 | -94.9, -112.6 | -97.1, -114.2 | -101.3, -115.6 |
| 8 | -98.2, -110.2 | -93.6, -114.9 | -93.1, -113.1 | -97.8, -116.0 | -99.8, -114.4 |

The same runs give the least gain over the window against mid-window (kvco_window) and the core power at typ.

| Attempt | kvco_window typ, slow, fast, ss_cold, ff_hot | Core power at typ (mW) | Rows missed at typ, slow or fast |
| --- | --- | --- | --- |
| before | 0.626, 0.505, 0.592, 0.640, 0.532 | 5.96 | none |
| 1 | 0.604, 0.474, 0.591, 0.611, 0.514 | 6.07 | flat at fast, window at slow, power |
| 2 | 0.630, 0.497, 0.588, 0.643, 0.537 | 5.95 | window at slow |
| 3 | 0.626, 0.510, 0.570, 0.653, 0.619 | 5.97 | flat at slow and fast |
| 4 | 0.620, 0.507, 0.574, 0.651, 0.638 | 5.97 | flat at slow and fast, steep at fast |
| 5 | 0.634, 0.502, 0.561, 0.662, 0.596 | 5.97 | flat at typ |
| 6 | 0.626, 0.514, 0.565, 0.657, 0.623 | 5.97 | flat at typ, steep at slow |
| 7 | 0.612, 0.489, 0.574, 0.660, 0.601 | 5.97 | flat at typ, window at slow |
| 8 | 0.617, 0.504, 0.567, 0.653, 0.623 | 5.97 | none |

The start-up loop gain at slow stays at 2.34 in every attempt, as before.

Full compensation flattens the gain along the bank at typ. With the segments of attempt 1 and the main groups at 89 %, the sweep gives -109.6 MHz/V in band 0 and -109.5 MHz/V in band 56. At the crossings, however, attempt 1 moves ss_cold up and ff_hot down as described above. A quarter of that weight (attempt 2) narrows the spread from 1.27 to 1.25 at ss_cold and from 1.30 to 1.29 at ff_hot, and it costs the slow corner's window ratio. The threshold-following bias moves the ss_cold curve down and the ff_hot curve up, and with the segments (attempt 3) both crossings meet both rows. It also raises the bias at fast to 46 mV, partly because the divider follows the 1.26 V supply, and the flattest gain at slow and fast then drops below -92.8 MHz/V. A larger bit 4 segment lifts the fast and slow 7.32 GHz bands (attempts 5 and 6) and keeps both crossings inside the rows, but band 35 at typ reads -90 to -92 MHz/V between 0.50 and 0.55 V. With the bias at 18 mV instead of 30 mV at typ (attempt 7) that point stays at -91.6 MHz/V, and the slow corner's window ratio falls to 0.489, as with the fixed bias in the note on the varactor transition. In the sweep at typ, band 35 with the segments of attempt 5 and the main groups at 96.5 % reads -90.2 MHz/V there with the fixed 25 mV bias and -89.8 MHz/V with the threshold-following bias and the segments fed from the inverted bit lines at ground.

Of the first seven, attempt 6 comes nearest and misses by 2.6 MHz/V at typ and 2.0 MHz/V at slow. Band 35 at typ and band 34 at ss_cold have the same bits set, so the segments cannot separate them, and the steepest gain at ss_cold (-114.4 MHz/V) over the flattest at typ (-90.2 MHz/V) is 1.27. The bias at ss_cold is already 2 mV and cannot go below ground, the point at typ did not follow the bias, and a lower bias at slow loses the window ratio (attempt 7).

Attempt 8 adds a narrow-swing part to the bit 5 segment. It adds gain near 0.5 V, where band 35 at typ was flattest, more than near 0.65 V, where band 34 at ss_cold is steepest. The flattest gain at typ rises to -98.2 MHz/V while the steepest at ss_cold goes to -116.0 MHz/V, and every gain and window row is met at all five corners.

Note that the local gains read by the testbench scatter by 3 to 5 MHz/V from one point to the next, also on the present design (band 36 at typ reads -82 and -95 MHz/V between 0.45 and 0.55 V in the sweep). Attempt 8 meets the rows with no margin at ss_cold (-116.0 MHz/V), 0.3 MHz/V at fast and 0.8 MHz/V at slow, which is well inside that scatter.

## Result

Attempt 8 is not taken into the oscillator schematic, which keeps the design of the CI run of 23 December. Its gain at ss_cold meets the steep limit with no margin against a point-to-point scatter of 3 to 5 MHz/V, an off segment's gate stress is unchecked (below), and the loop rests on the oscillator's fits, which have not been run with it. The table gives its vco testbench figures, each the range over the two bands (`signoff sim` on the schematic, 23 December).

| Corner | Bands | Gain within 0.12 V of mid-window (MHz/V) | kvco_window | Start-up loop gain | Core power (mW) |
| --- | --- | --- | --- | --- | --- |
| typ | 35, 12 | -98.2 to -110.2 | 0.617 to 0.637 | 3.41 to 3.77 | 5.63 to 5.97 |
| slow | 37, 16 | -93.6 to -114.9 | 0.504 to 0.577 | 2.34 to 2.62 | 4.30 to 4.55 |
| fast | 30, 5 | -93.1 to -113.1 | 0.567 to 0.589 | 5.03 to 5.48 | 7.59 to 7.99 |
| ss_cold | 60, 33 | -97.8 to -116.0 | 0.653 to 0.684 | 1.84 to 2.04 | 4.13 to 4.33 |
| ff_hot | 20, 0 | -99.8 to -114.4 | 0.623 to 0.673 | 3.85 to 4.26 | 5.80 to 6.12 |

The vco_bands testbench (`signoff sim` on the schematic, 23 December) holds its rows at the three locked corners. The figures of the CI run of 23 December on the former oscillator are given in parentheses.

| Corner | Lowest frequency (GHz) | Highest frequency (GHz) | Least overlap (%) |
| --- | --- | --- | --- |
| typ | 6.892 (6.907) | 7.947 (7.963) | 64.0 (67.8) |
| slow | 6.898 (6.911) | 8.059 (8.076) | 58.0 (61.2) |
| fast | 6.862 (6.876) | 7.795 (7.810) | 68.3 (72.5) |

The carry steps at mid-window were checked in the window sweep (schematic, 23 December), against the same sweep of the former oscillator. The bank bits 4 and 5 now switch their segments too, so their carries grow by up to 1.7 MHz.

| Corner | Band 0 at the window top (GHz) | Band 63 at 0.3 V (GHz) | Step 15 to 16 (MHz) | Step 31 to 32 (MHz) | Step 47 to 48 (MHz) |
| --- | --- | --- | --- | --- | --- |
| typ | 7.887 (7.901 before) | 6.937 (6.949) | 18.9 (17.4) | 15.8 (15.8) | 15.4 (14.0) |
| slow | 8.003 (8.017) | 6.938 (6.949) | 20.9 (19.3) | 17.4 (17.4) | 16.7 (15.3) |
| fast | 7.733 (7.746) | 6.910 (6.921) | 17.2 (15.5) | 14.5 (14.6) | 14.2 (12.9) |

The range moves down by 11 to 14 MHz at either end. The carries into bits 4 and 5 were 3 to 8 % smaller than the mean of the 15 steps before them and now lie between 6 % smaller and 8 % larger.

## Hazard of the switched segments

A disabled segment has its gate held at vdd through its feed resistor and carries the tank swing on top, so its gate sits about 1.5 V above its source and drain at the low end of the window. This is above the 1.2 V rating of the thin-oxide device and was not checked against the kit's oxide limits.

## Not run

The model bench was not run on attempt 8, so band_step and the loop rows stand unchecked, and the parameter files under `tests/cases/model` and the pump table are those of the former oscillator. The standby bench was not run either, and the new bias divider draws about 20 uA more than the former one.
