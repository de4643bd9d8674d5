# Crossings

The block benches were run once outside CI at two crossings of the specification's ranges, beside the three locked corners. Each run used `signoff sim` with a configuration that adds these corners to the project's own, on schematic netlists with estimated wire loads.

| Corner | Process | Supply | Temperature | Resistors, capacitors, bipolars |
| --- | --- | --- | --- | --- |
| ss_cold | ss | 1.14 V | -40 C | bcs |
| ff_hot | ff | 1.14 V | 125 C | wcs |

Slow transistors are paired with the fast passives and fast transistors with the slow ones, so these two corners also cover passives against transistors.

## Design state

The oscillator, divide-by-2, output gate, DTC, BBPD, reference divider, PFD, pump, error amplifier and filter ran on the design of the last CI run, unchanged. The gate and divide-by-2 are those after the divide-by-2 was strengthened for the MMD's load at slow and the gate's steal device was narrowed. The mmd and div2 benches ran after the change of the MMD first cell for the start from park at the slow corner, which is the only circuit change since that run.

## Results

The typ, slow and fast columns are the figures of the last CI run, for comparison. The mmd figures there are from the MMD first cell before its change, and the mmd_start row did not exist yet. Where a row takes the worst of several cases (control voltages, enable phases), the worst is given.

| Figure (bench) | Limit | typ | slow | fast | ss_cold | ff_hot |
| --- | --- | --- | --- | --- | --- | --- |
| f_low_ghz (vco_bands) | at most 7.32 GHz | 6.911 | 6.916 | 6.882 | 7.270 | 6.659 |
| f_high_ghz (vco_bands) | at least 7.68 GHz | 8.024 | 8.138 | 7.866 | 8.367 | 7.785 |
| overlap_pct (vco_bands) | at least 20 % | 53.4 | 44.7 | 60.0 | 55.8 | 44.7 |
| kvco_near_mid_flat_mhz_per_v (vco) | -116 to -92.8 MHz/V | -95.4 | -98.7 | -94.2 | -102.9 | -81.8 (missed) |
| kvco_near_mid_steep_mhz_per_v (vco) | -116 to -92.8 MHz/V | -102.8 | -104.7 | -100.0 | -116.2 (missed) | -97.3 |
| kvco_window_ratio (vco) | at least 0.5 | 0.62 | 0.49 | 0.57 | 0.66 | 0.48 (missed) |
| startup_loop_gain (vco) | at least 3, slow only | 3.44 | 2.38 | 4.98 | 2.05 | 3.63 |
| p_core_mw (vco) | at most 6 mW, typ only | 5.97 | 4.52 | 8.08 | 4.13 | 6.42 |
| range_ps (dtc) | at least 300 ps | 427.7 | 596.7 | 323.9 | 601.8 | 411.0 |
| dr8_error_ps (dtc) | within 2 ps | -0.063 | 0.127 | -0.052 | 0.151 | -0.074 |
| offset_ps (bbpd) | within 5 ps | -0.134 | 0.598 | -0.134 | 3.357 | -1.672 |
| q_delay_ns (bbpd) | at least 4 ns | 4.251 | 4.344 | 4.179 | 4.343 | 4.221 |
| tog_period_ns, reset_ok (refdiv4) | no row (64 ns and 1 expected) | not run | not run | not run | 64, 1 | 64, 1 |
| overlap_ps (pfd) | 120 to 180 ps | 163.4 | 176.3 | 140.3 | 186.7 (missed) | 153.1 |
| bias_settle_us (cp) | at most 0.5 us | 0.198 | 0.251 | 0.159 | 0.207 | 0.224 |
| gbw_mhz (amp) | at least 125 MHz | 261 | 138 | 424 | 166 | 231 |
| phase_margin_deg (amp) | at least 55 deg | 70.4 | 76.3 | 61.6 | 66.2 | 72.9 |
| gain_db (amp) | at least 20 dB | 28.4 | 21.1 | 32.2 | 25.4 | 23.3 |
| charge_ratio (cp_charge) | at most 1 | 0.59 | 0.68 | 0.67 | 1.06 (missed) | 0.78 |
| leak_na at 125 C (filter_leak) | at most 4 nA | 2.38 | 1.95 | 3.25 | 1.95 | 2.87 |
| min_phase_pct (gate) | at least 40 % | 43.78 | 40.95 | 43.92 | 40.69 | 39.95 (missed) |
| div2_ok (div2) | 1 | 1 | 1 | 1 | 1 | 1 |
| out_swing_v (div2) | at least 0.25 V | 0.509 | 0.352 | 0.617 | 0.387 | 0.448 |
| i_div2_ma (div2) | at most 3.33 mA, typ only | 4.30 | 3.20 | 5.44 | 3.56 | 3.93 |
| ratio_error (mmd) | 0 cycles | 0 | 0 | 0 | no value (missed) | 0 |
| fb_high_ns (mmd) | at least 3 ns | 3.90 | 4.44 | 4.02 | no value (missed) | 3.77 |
| park_edges (mmd) | 0 | 0 | 0 | 0 | no value (missed) | 0 |
| start_ratio_error (mmd) | 0 cycles | not run | not run | not run | no value (missed) | 0 |

The start-up gain row is judged at slow, and the core power and /2 current rows at typ, so none of them gates the crossings. The oscillator still starts at ss_cold, reaching 90 % of its 1.04 V differential amplitude 2.5 ns after park is released. Its core current there is 3.6 mA, against 4.0 mA at slow.

The gain rows are taken in band 32. The vco bench was also run at each crossing with its band parameter set to the band whose mid-window frequency is nearest 7.5 GHz.

| Figure (vco) | ss_cold, band 48 | ff_hot, band 13 |
| --- | --- | --- |
| f_ghz_at_mid | 7.501 | 7.493 |
| kvco_near_mid_flat_mhz_per_v | -95.3 | -98.4 |
| kvco_near_mid_steep_mhz_per_v | -106.7 | -110.2 |
| kvco_window_ratio | 0.65 | 0.52 |
| startup_loop_gain | 1.91 | 4.02 |
| p_core_mw | 4.27 | 6.00 |

The bbpd bench also prints `resolution_ok`, which is 1 at typ, slow and fast and 0 at both crossings. Its 1 ps and 0.5 ps cases all decide the same way there, because the sampler threshold (3.4 ps at ss_cold, -1.7 ps at ff_hot) is larger than the step. No row holds it, and the offset stays inside the sink-trim range that bbpd_offset guards.

The standby_leak row holds the filter_leak bench at 125 C, so at ss_cold it runs at 125 C with ss transistors and bcs passives. No DC current flows through the passives in standby, so the figure equals that of slow.

## PFD and pump after the change of the reset loop and the drain switches

The PFD's reset loop, its state inverters and the pump's switch drive were changed after these runs, for the charge gain at slow, and the pump's drain switches were then changed to single-type steering pairs, for the swing of the zero-phase charge across the window. The pfd, cp_charge, cp, amp and filter_leak benches were rerun on that design at both crossings through `signoff sim` with a configuration that adds the crossings to the project's own (21 December, schematic). The cp_charge bench now samples five control voltages (0.3 V, 0.45 V, mid-window, vdd - 0.45 V and vdd - 0.3 V). The dtc bench was not rerun at the crossings after the change.

| Figure (bench) | Limit | ss_cold | ff_hot |
| --- | --- | --- | --- |
| overlap_ps (pfd) | 120 to 180 ps | 176.8 | 130.0 |
| charge_ratio, largest of the five voltages (cp_charge) | at most 1 | 0.25 | 0.49 |
| gain_fc_per_ps (cp_charge) | no row | 0.650 | 0.640 |
| mismatch_pct (cp) | no row | 1.53 | 3.01 |
| bias_settle_us (cp) | at most 0.5 | 0.207 | 0.225 |
| phase_margin_deg, lowest (amp) | at least 55 | 66.1 | 72.0 |
| leak_na at 125 C (filter_leak) | at most 4 | 1.95 | 2.87 |

With the transmission-gate switches the charge ratio at ss_cold was 1.30 at vdd - 0.3 V (see the failure note on the swing of the pump's zero-phase charge).

## Isolation switch with the wider NMOS path

The NMOS path of the filter's isolation switch was then widened to 384 um on the pump side and 128 um on the vctrl side, and the cp_charge bench gained probes of 1, 30 and 100 ps of either sign at pump code 28, at mid-window, 0.12 V below it and 0.06 and 0.12 V above it. The cp_charge and filter_leak benches were rerun on that design at the three corners and at both crossings through `signoff sim`, the crossings with a configuration that adds them to the project's own (21 and 22 December, schematic). Each figure is the worst over the control voltages that the bench samples.

| Figure (bench) | Limit | typ | slow | fast | ss_cold | ff_hot |
| --- | --- | --- | --- | --- | --- | --- |
| charge_ratio, largest (cp_charge) | at most 1 | 0.41 | 0.54 | 0.54 | 0.37 | 0.49 |
| slope_fc_per_ps, lowest (cp_charge) | no row | 0.808 | 0.838 | 1.045 | 0.773 | 0.857 |
| charge_ratio_30ps_late, lowest (cp_charge) | no row | 0.877 | 0.950 | 0.841 | 1.018 | 0.906 |
| charge_ratio_30ps_early, lowest (cp_charge) | no row | 1.007 | 1.003 | 0.919 | 1.050 | 0.975 |
| charge_ratio_100ps_late, lowest (cp_charge) | at least 0.8 | 0.816 | 0.864 | 0.676 (missed) | 0.946 | 0.802 |
| charge_ratio_100ps_early, lowest (cp_charge) | at least 0.8 | 0.786 (missed) | 0.974 | 0.717 (missed) | 0.939 | 0.788 (missed) |
| leak_na at 125 C (filter_leak) | at most 4 | 2.43 | 1.94 | 3.51 | 1.94 | 3.11 |

The 100 ps ratios miss at the low end of the lock span at typ and ff_hot and over the whole span at fast. The former switch gave the same ratios at fast and 0.51 V, so the compression lies in the pump (see the failure note on the isolation switch under large phase errors).

## Not run

The loop benches (loop_tran, loop_settle) and the model bench were not run at the crossings, so the loop rows (bandwidth, phase margin, spurs, wake, lock and model agreement) are not covered there. The logic bench has no process corner. Every block bench was run at both crossings, but the mmd bench at ss_cold ended without figures (see below).

## Open at the crossings

| Block | Miss | Cause |
| --- | --- | --- |
| Oscillator | kvco_near_mid_steep -116.2 MHz/V at ss_cold, kvco_near_mid_flat -81.8 MHz/V and kvco_window_ratio 0.48 at ff_hot | Band 32 runs at 7.75 GHz at ss_cold and 7.14 GHz at ff_hot (7.40 GHz at typ) because cap_cmim moves with the passive corner, and the gain of a given varactor scales with about the cube of the frequency. The varactor transition also moves with temperature. The peak gain lies near 0.7 V at ss_cold and near 0.5 V at ff_hot, and at ff_hot the gain falls to -45 MHz/V between 0.80 V and 0.84 V. The loop locks in the band nearest the channel rather than in band 32. In the band nearest 7.5 GHz at mid-window (band 48 at ss_cold, band 13 at ff_hot) all three rows are met. |
| MMD | the mmd bench gives no figures at ss_cold (mmd_ratio, fb_high, mmd_park and mmd_start not measured) | The operating point of the first run (clock running, not parked) does not converge, since gmin stepping and source stepping both fail, and ngspice names the /2's clock bias node (xdivider.ckbias). A copy of the bench with a nodeset on that node failed in the same way at a driver node (xdriver0.mid). The start-from-park case now takes its crossing level from its own run, and in a rerun at ss_cold after that change it divides right (`start_ratio_error` 0), while mmd_ratio, fb_high and mmd_park still give no value. The divider itself works at ss_cold, because the div2 bench there divides 29, 30 and 31 at 4.03 GHz from the /2 under the same first cell. |
| Pump | charge_ratio_100ps_early 0.788 at ff_hot, at 0.12 V below mid-window (also missed at typ and fast) | The charge per ps falls with the length of the pulse in the pump itself. The isolation switch does not set it, because the former switch gave the same ratios at fast (failure note on the isolation switch under large phase errors). |

## Output gate after gating was moved to its last stage

The gate now gates at buffer3 behind two free-running converters and takes park (see the failure note on the short first pulse at the ends of the output range). Its testbench runs the oscillator at 7.32 and 7.68 GHz and adds a standby and wake case at 7.68 GHz. The deck was run by ngspice at both crossings on the schematic, with the models of each crossing (22 December). The typ, slow and fast columns come from the same deck (`signoff sim` at typ, ngspice at slow and fast).

| Figure (gate) | Oscillator | Limit | typ | slow | fast | ss_cold | ff_hot |
| --- | --- | --- | --- | --- | --- | --- | --- |
| min_phase_pct | 7.32 GHz | at least 40 % | 47.95 | 48.32 | 48.31 | 47.95 | 47.58 |
| min_phase_pct | 7.68 GHz | at least 40 % | 47.84 | 47.36 | 48.31 | 46.91 | 47.38 |
| duty_pct | 7.32 GHz | 45 to 55 % | 52.00 | 51.34 | 51.55 | 49.78 | 52.39 |
| duty_pct | 7.68 GHz | 45 to 55 % | 52.12 | 49.13 | 51.60 | 47.59 | 52.58 |
| first_pulse_difference_pct | 7.32 GHz | at most 3 | 0.78 | 1.80 | 0.24 | 1.74 | 0.77 |
| first_pulse_difference_pct | 7.68 GHz | at most 3 | 0.90 | 1.02 | 0.29 | 0.68 | 0.87 |
| park_edges | 7.68 GHz | 0 | 0 | 0 | 0 | 0 | 0 |
| i_gate_park_ua | 7.68 GHz | | 2.4 | 6.1 | 1.5 | 2.6 | 10.5 |
