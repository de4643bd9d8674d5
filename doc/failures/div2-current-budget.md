# Divide-by-2 current above its budget

The clock devices of the divide-by-2 mirror an rppd-referenced diode and are switched almost fully by the tank swing. The latch current therefore follows both the reference and the strength of the devices. With a 240 uA reference and 370 Ohm loads, sized for the MMD and gate loads at slow, the divider drew 4.34 mA at the typical corner against its 3.33 mA share (CI of 22 December, schematic). At slow it drew 3.22 mA, because the reference and the switched current both fall there. The output swing is close to the latch current times the load resistance, less what the outputs lose by not settling within a clock half-period. A higher load resistance therefore carries the same swing on less current, at the cost of a slower output and a lower common mode.

## Attempts

Each attempt was screened on the first part of the div2 testbench (8 ns of clock at the corner, current and swing over the last 2 ns) run directly in ngspice, and then run whole with `signoff sim div2` at typ and slow on the schematic. The reference current is estimated from the operating point. Currents are from the 7.68 GHz part and swings from the 8.06 GHz part, as the bench reports them.

| Attempt | Reference resistor | Load | Current at typ | Swing at typ | Current at slow | Swing at slow | MMD at slow | Kept |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| Before | 7.4 um, 240 uA | 370 Ohm | 4.34 mA | 0.542 V | 3.22 mA | 0.381 V | divides | |
| 1, reference only | 20 um, 105 uA | 370 Ohm | 3.31 mA | 0.408 V | 2.50 mA | 0.262 V | divides | no |
| 2, higher load | 24 um, 90 uA | 450 Ohm | 3.00 mA | 0.404 V | 2.28 mA | 0.266 V | divides | no |
| 3, higher load | 16 um, 130 uA | 530 Ohm | 3.14 mA | 0.461 V | 2.37 mA | 0.313 V | divides | yes |

The first attempt meets the budget by 0.6 % and leaves the slow swing within 5 % of its 0.25 V limit, so it was not kept. The second cuts the latch current further and restores part of the swing with 450 Ohm loads. At slow it divides 29, 30 and 31, but the operating point of the park and wake run did not converge. The bench then gave no figures at slow and the rows were not measured. Its slow figures in the table are read from that run's log. Two variants with the same loads failed earlier, at the first operating point of the bench at slow: 12 um data and hold pairs with the 24 um reference, and 16 um pairs with a 20 um reference. The mmd bench fails at the same operating point at the ss_cold crossing, and a small change of the divide-by-2 can move it. A 600 Ohm load with a 14 um reference was screened as well (3.03 mA at typ, 0.312 V at slow) and not taken further, because it gave no more swing at slow than the third attempt and moved the output common mode at typ down to 0.75 V, against 0.81 V before.

The figures before the change are from the CI of 22 December at typ and from `signoff sim div2` at slow on the same design. The others are from `signoff sim div2` on the schematic, 22 December.

## Adopted design

The reference resistor is 16 um long (about 130 uA at typ) and the four loads are 3.8 um long (530 Ohm). The clock devices, data and hold pairs and coupling capacitors are unchanged, and the clock bias is 71 mV lower at typ (0.643 V). In an AC run of the divide-by-2 alone at its typical operating point (schematic), the input capacitance of each clock input fell from 16.7 fF to 16.4 fF. The port list is unchanged.

| Figure | typ | slow | fast |
| --- | --- | --- | --- |
| i_div2_ma (div2) | 3.14 | 2.37 | 3.95 |
| out_swing_v (div2) | 0.461 | 0.313 | 0.569 |
| common_mode_v (div2) | 0.794 | 0.804 | 0.795 |
| div2_ok (div2) | 1 | 1 | 1 |
| bias_on_ns (div2) | 4.46 | 5.51 | 3.65 |
| ratio_error, start_ratio_error, park_edges (mmd) | 0, 0, 0 | 0, 0, 0 | 0, 0, 0 |
| fb_high_ns (mmd) | 3.90 | 4.45 | 3.95 |
| min_phase_pct (gate) | 47.6 | 41.5 | 48.4 |
| duty_pct (gate) | 52.0 to 52.2 | 53.0 to 53.4 | 51.5 |
| first_pulse_difference_pct (gate) | 0.66 | 1.44 | 0.29 |
| park_edges (gate) | 0 | 0 | 0 |

The figures come from `signoff sim` of the div2, mmd and gate benches at each corner on the schematic, 22 December. The row div2_current is judged at typ only. The standby bench at typ gives 0.059 mA as before, because park cuts the reference at its top.

The gate keeps less margin at slow than before. Its shortest phase at 7.68 GHz falls from 47.4 % to 41.5 % against the 40 % limit, and every case at that frequency (enable rising and falling, reset, ramp, standby) lies between 41.5 % and 42.7 %, because the steady duty moves to 53.4 %. At 7.32 GHz the shortest phase is 45.8 %. The vco_bands, model and loop benches and the crossings were not run on this change.
