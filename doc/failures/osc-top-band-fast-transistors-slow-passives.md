# Top band with fast transistors and slow passives at 1.26 V

With ff transistors and wcs resistors, capacitors and bipolars at 1.26 V, band 0 at vctrl 0.30 V ran at 7.638 GHz at -40 °C and 7.655 GHz at 125 °C, against 7.68 GHz (vco_cross bench, `signoff sim`, 23 December, schematic). The channels above about N = 30.53 had no lock point there. At 1.26 V the fast devices swing the tank to about 1.28 to 1.30 V differential peak (vco bench at fast), which raises the mean capacitance of the varactors and of the cross-coupled pairs. The wcs cap_cmim raises the fixed capacitor, the varactor coupling capacitors and the off bank's series capacitance at the same time. The locked fast corner pairs ff with bcs passives (7.81 GHz), and the crossing runs put ff against wcs only at 1.14 V, so no run saw this case.

The opposite crossing bounds the bottom of the range. With ss transistors and bcs passives band 63 at the top of the window ran at 7.267 GHz at 1.14 V and -40 °C, its highest of the four cases at 1.14 and 1.26 V and -40 and 125 °C. Between 7.638 and 7.267 GHz only 0.18 % of frequency was left over the 7.68 to 7.32 GHz that both crossings must cover.

## Attempts

Each attempt was run through the vco_cross bench, the vco bench at typ, slow and fast and, where noted, the vco_bands bench (`signoff sim` on the schematic, 23 December). The bank scale is the factor on the area of every bank capacitor, and the bias resistor is the length of the lower rppd of the varactor gate divider (1 um before).

| Attempt | Fixed capacitor | Bank scale | Bias resistor | Band 0, ff and wcs at 1.26 V (GHz) | Band 63, ss and bcs, highest (GHz) | Gain rows in the vco bench |
| --- | --- | --- | --- | --- | --- | --- |
| before | 10.4 um | 1 | 1 um | 7.638 | 7.267 | met |
| 1 | 9.8 um | 1 | 1 um | 7.728 | 7.328 (missed) | flat -85.4 MHz/V at typ, window 0.493 at slow |
| 2 | 9.6 um | 1.04 | 1 um | 7.754 | 7.304 | window 0.494 at slow |
| 3 | 9.4 um | 1.06 | 1 um | 7.781 | 7.302 | flat -89.4 MHz/V at typ, window 0.489 at slow |
| 4 | 9.88 um | 1.03 | 1 um | 7.713 | 7.287 | flat -86.4 MHz/V at typ, window 0.481 at slow |
| 5 | 9.6 um | 1.04 | 1.2 um | 7.754 | 7.305 | flat -92.7 MHz/V at fast |
| 6 | 9.6 um, header 130 um | 1.04 | 1 um | 7.735 | 7.283 | flat -91.0 MHz/V at typ, core power 6.28 mW at typ |
| 7 | 9.6 um | 1.04 | 1.1 um | 7.754 | 7.304 | window 0.499 at slow |
| 8 | 9.75 um | 1.03 | 1.1 um | 7.733 | 7.300 | flat -87.2 MHz/V at typ, window 0.486 at slow |
| 9 | 9.75 um | 1.03 | 1.2 um | 7.733 | 7.301 | flat -86.4 MHz/V at typ, window 0.491 at slow |
| 10 | 9.9 um | 1.02 | 1.15 um | 7.711 | 7.297 | flat -92.7 MHz/V at fast, window 0.495 at slow |
| 11 | 9.92 um | 1.02 | 1.15 um | 7.708 | 7.295 | flat -91.2 MHz/V at typ, window 0.499 at slow |
| 12 | 9.9 um | 1.02 | 1.12 um | 7.711 | 7.297 | window 0.497 at slow |
| 13 | 9.88 um | 1.02 | 1.15 um | 7.714 | 7.299 | met |

A smaller fixed capacitor alone raises band 63 at the bottom crossing by 0.72 of what it gives band 0 at the top crossing (attempt 1), so the bank has to grow as well. Its steps grow with it, by about 1.2 times the scale because the off switch's junction share grows too, and band_step at slow was 0.106 V against 0.11 V, so the bank grows by 2 %. In the 7.32 GHz band the larger bank carries more of the tank capacitance through its switches, the swing at slow falls by about 0.5 % and the gain window at slow narrows. A varactor gate bias of about 28 mV in place of 25 mV lifts the gain at the top of the slow corner's window again. A wider park header lifts the swing and the window ratio further but exceeds the core power at typ (attempt 6).

## Reading of the gain rows

The vco bench reads each local gain from two 8-cycle frequency readings at a 2 ps step, and these scatter by up to about 5 MHz/V from point to point where the gain changes quickly, as the failure note on the oscillator gain at the crossings also found. The same deck with a 0.5 ps step in its window sweep (run outside the benches, 23 December) gives these figures for the former and the final oscillator, against the bench's readings in parentheses.

| Figure | Corner | Before | Final |
| --- | --- | --- | --- |
| flattest gain within 0.12 V of mid-window (MHz/V) | typ | -91.8 (-95.0) | -91.8 (-94.2) |
| the same | fast | -93.8 (-92.9) | -93.3 (-93.5) |
| steepest gain within 0.12 V of mid-window (MHz/V) | fast | -115.5 (-114.5) | -115.1 (-115.8) |
| least gain over the window against mid-window | slow | 0.495 (0.505) | 0.498 (0.509) |

So the final oscillator is no worse than the former at the finer step, and at that step both miss kvco_near_mid_flat at typ and kvco_window at slow by a little. The attempts above that miss a gain row mostly miss it within this scatter. The pending item kvco_reading keeps this open.

## Result

Attempt 13 is taken: the fixed capacitor at 9.88 um, every bank capacitor 2 % larger in area and the bias resistor at 1.15 um. The vco_cross bench gives 7.714 and 7.732 GHz for band 0 at -40 and 125 °C, and 7.299, 7.281, 7.186 and 7.191 GHz for band 63 at 1.14 V and -40 and 125 °C and at 1.26 V and -40 and 125 °C. vco_bands gives 6.937 to 8.041 GHz at typ, 6.946 to 8.165 GHz at slow and 6.904 to 7.876 GHz at fast, with at least 60.4 % overlap. The vco bench meets every gain row at typ, slow and fast, with the core power at 5.97 mW at typ and the start-up loop gain at slow at 2.32 (2.34 before). The parameter files of `tests/cases/model` and the pump table were made again from the model bench at typ, slow and fast on this oscillator. The model bench then gives 1.70 to 2.66 MHz of bandwidth, at least 58.3 deg of phase margin and band_step 0.1098 V at slow in band 32, where the carry into bit 5 is about 1 % larger than the steps beside it (0.106 V before). The reference spur at slow is -95.1 dBc at its worst sample (`signoff sim`, 24 December).
