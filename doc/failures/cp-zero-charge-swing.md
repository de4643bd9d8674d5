# Zero-phase charge of the pump swings across the control window

The pump's net charge per reference cycle at zero phase error is meant to be a small offset that the sink trim cancels once. At typ, trim code 8, it swings from -7.3 fC at 0.45 V to +8.8 fC at 0.75 V at pump code 14 and from -7.0 fC to +11.3 fC at code 22, while a trim step is about 0.8 fC at mid-window. No single trim code then holds the settled phase error over the window, and the three points of the zero_charge row (0.3 V, mid-window and vdd - 0.3 V) miss the swing between them. The figures come from a sweep of the pump charge testbench on copies of the circuits (schematic).

## Cause

Each DAC is switched between out and idle by a pair of transmission gates whose halves share the gate signals (`up_on` on the output nmos and the idle pmos, `up_off` on the others). At zero phase error the pump pulse is about 150 ps long, so a large part of the charge is carried while the gates are still moving. In a transmission gate the current moves from idle to out where the conducting half turns on and off, which is at the gate voltage vctrl + Vtn for the nmos and vctrl - |Vtp| for the pmos, so the effective width of each pulse depends on the output voltage. The sink node moves down and the source node moves up while the current is handed over, which favours the nmos half in the sink and the pmos half in the source, so the two DACs lose width at different output voltages.

Probes in series with the four switches (typ, code 14, trim 8) show the charge of each DAC into out per cycle:

| vctrl | Source into out | Sink from out | Net |
| --- | --- | --- | --- |
| 0.30 V | 93.5 fC | 90.6 fC | +3.0 fC |
| 0.45 V | 81.5 fC | 88.8 fC | -7.3 fC |
| 0.60 V | 85.3 fC | 83.4 fC | +1.8 fC |
| 0.75 V | 90.1 fC | 80.6 fC | +9.5 fC |
| 0.90 V | 90.4 fC | 86.8 fC | +3.6 fC |

The source loses 12 fC at 0.45 V and the sink loses 10 fC at 0.75 V. Most of the difference arises at the end of the pulse. At 0.45 V, 12.1 fC enters out through the source switch while it opens, against 0.5 fC through the sink switch, and at 0.75 V the figures are 18.4 fC and 2.0 fC. Between pulses the sink node sits 61 mV (0.45 V) to 121 mV (0.75 V) below out and the source node 85 mV to 69 mV above it, and each swings by up to 51 mV in a cycle. The idle node stays within 11 mV of out, and the DAC currents change by only 2.5 % (sink) and 3.5 % (source) between 0.3 V and 0.9 V, so neither the error amplifier nor the output conductance of the DACs explains the swing.

## Fix

Each DAC is steered by a pair of switches of one type, the 18 um nmos pair for the sink and the 40 um pmos pair for the source. The two switches of a pair share the DAC node as their source, so the current moves where the two gate waveforms cross, whatever the output voltage. The pmos halves of the sink switches and the nmos halves of the source switches are removed (xs_sink_out_p, xs_sink_idle_p, xs_source_out_n, xs_source_idle_n). The last inverter of each switch driver is skewed 2:1 (the nmos of the up drivers' last stage from 10 um to 5 um, the pmos of the dn drivers' last stage from 20 um to 10 um) so that the arriving switch closes before the leaving one opens (fast rise for the nmos gates, fast fall for the pmos gates), which keeps the DAC node from collapsing at the crossing. The ports are unchanged. With the same probes, the charge of each DAC into out stays between 90.5 and 93.1 fC from 0.3 V to 0.9 V, and the DAC nodes swing by at most 30 mV in a cycle.

Net charge per cycle at trim code 8 (pump charge sweep on copies, same testbench as above):

| vctrl | 0.30 V | 0.45 V | 0.50 V | 0.55 V | 0.60 V | 0.63 V | 0.66 V | 0.70 V | 0.75 V | 0.90 V |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| Code 14, before | +3.36 | -7.31 | -6.19 | -2.67 | +1.11 | +3.32 | +5.44 | +7.76 | +8.79 | +3.06 |
| Code 14, after | -1.26 | -3.22 | -2.94 | -2.39 | -1.69 | -1.20 | -0.63 | +0.20 | +0.89 | -0.77 |
| Code 22, before | +7.12 | -7.01 | -4.10 | 0.00 | +3.79 | +5.96 | +8.02 | +10.28 | +11.33 | +4.66 |
| Code 22, after | +1.69 | -1.01 | -0.75 | -0.26 | +0.34 | +0.77 | +1.29 | +2.06 | +2.73 | +1.15 |

All figures are in fC at typ. The spread over the window falls from 16.1 fC to 4.1 fC at code 14 and from 18.3 fC to 3.7 fC at code 22. The pump charge testbench at typ gives a charge gain of 0.686 fC/ps (0.654 fC/ps before) and trim steps of 1.17, 0.95 and 0.78 fC at 0.3 V, 0.6 V and 0.9 V.

At slow (1.14 V) and fast (1.26 V) the sweep gives the following, with the window ending at vdd - 0.3 V (0.84 V at slow, so the 0.9 V point lies outside it there):

| Corner, code | Before, 0.3 V to 0.9 V | After, 0.45 V to 0.75 V | After, 0.3 V | After, 0.9 V |
| --- | --- | --- | --- | --- |
| slow, 14 | -5.99 to +10.24 fC | +0.47 to +3.11 fC | +4.54 fC | -2.46 fC |
| slow, 22 | not run | +3.47 to +5.40 fC | +9.49 fC | -1.62 fC |
| fast, 14 | -5.22 to +6.78 fC | -4.54 to -0.72 fC | -2.30 fC | -0.40 fC |
| fast, 22 | not run | -2.73 to +0.75 fC | -0.14 fC | +1.25 fC |

The offset moves with the corner, which the one-shot trim takes out. The spread is about 4 fC at every corner except code 22 at slow, where the 0.3 V end sits 4 fC above the rest of the window and the spread is 6.0 fC.

Without the halves that conducted best near the ends of the window, the DAC nodes move away from out there and the switches run as cascodes. At slow and code 31 the sink node is 0.41 V (0.38 V at its lowest) at 0.84 V and the source node 0.75 V (0.76 V at its highest) at 0.3 V, which leaves at least 0.37 V across either DAC. At the other ends the nodes follow out through the halves that conducted there before (sink node 0.24 V at 0.3 V, source node 0.91 V at 0.84 V).

## Runs on the design

The change is in circuits/cp.sp. Each testbench below ran through `signoff sim` on the schematic netlists on 21 December, at typ, slow and fast and at the ss_cold and ff_hot crossings.

| Bench, figure | typ | slow | fast | ss_cold | ff_hot |
| --- | --- | --- | --- | --- | --- |
| cp_charge, charge_ratio (row zero_charge, at most 1) | 0.39 | 0.56 | 0.54 | 0.25 | 0.49 |
| cp_charge, gain_fc_per_ps | 0.686 | 0.696 | 0.914 | 0.650 | 0.640 |
| cp, idle_error_mv | 44.0 | 35.0 | 52.9 | 42.5 | 42.1 |
| cp, mismatch_pct | 2.21 | 3.44 | 3.07 | 1.53 | 3.01 |
| amp, phase_margin_deg (row amp_phase_margin, at least 55) | 69.8 | 74.3 | 61.8 | 66.1 | 72.0 |
| filter_leak, leak_na at 125 C (row standby_leak, at most 4) | 2.38 | 1.95 | 3.25 | 1.95 | 2.87 |

The cp_charge bench now samples five control voltages (0.3 V, 0.45 V, mid-window, vdd - 0.45 V and vdd - 0.3 V) at pump code 14. The loop benches take the sink trim from a charge run at the loop's own pump code and lock voltage, as described in the failure note on the settled phase error at typ.
