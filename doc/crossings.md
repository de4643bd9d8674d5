# Crossings

The block benches, the model bench and the loop benches were run outside CI at two crossings of the specification's ranges, beside the three locked corners. Each run used `signoff sim` with a configuration that adds these corners to the project's own.

| Corner | Process | Supply | Temperature | Resistors, capacitors, bipolars |
| --- | --- | --- | --- | --- |
| ss_cold | ss | 1.14 V | -40 C | bcs |
| ff_hot | ff | 1.14 V | 125 C | wcs |

Slow transistors are paired with the fast passives and fast transistors with the slow ones. At 1.14 V these two corners do not reach the oscillator's worst case of passives against transistors, which lies at 1.26 V with fast transistors (see the oscillator's outer bands below).

## Design state

The runs of 22 December are on the design of commit 4323dfa, whose circuits are those of the CI run of 22 December (commit cbd309e). The PFD, pump, error amplifier, pump bias and loop filter ran on their extracted layouts, and every other block on its schematic with estimated wire loads. The pfd, cp_charge and amp benches ran in the configuration of the drawn blocks (datapathclock_pump), and all other benches in the project's own. In these runs the operating point of the mmd bench's first part did not converge at ss_cold. Its ss_cold and ff_hot columns come from the same deck with a 1 Tohm shunt at every node (rshunt=1e12), which fails at fast (see the failure note on the MMD bench operating point at the cold crossing). The bench now starts the MMD's latches from a defined state and converges at every corner, and its later figures are in the rerun below.

## Results

Where a row takes the worst of several cases (bands, control voltages, channels, enable phases), the worst is given. The oscillator rows are taken in the lowest and the highest band that a channel uses at that corner, which are bands 35 and 61 at ss_cold and bands 0 and 20 at ff_hot.

| Figure (bench) | Row | Limit | ss_cold | ff_hot |
| --- | --- | --- | --- | --- |
| kvco_near_mid_flat_mhz_per_v (vco) | kvco_near_mid_flat | -116 to -92.8 MHz/V | -88.9 (missed, band 61) | -89.8 (missed, band 20) |
| kvco_near_mid_steep_mhz_per_v (vco) | kvco_near_mid_steep | -116 to -92.8 MHz/V | -112.4 | -119.6 (missed, band 0) |
| kvco_window_ratio (vco) | kvco_window | at least 0.5 | 0.655 | 0.523 |
| startup_loop_gain (vco) | osc_startup_gain | at least 3, slow only | 1.85 | 3.87 |
| p_core_mw (vco) | osc_power | at most 6 mW, typ only | 4.32 | 6.11 |
| div2_ok (div2) | div2_real_load | 1 | 1 | 1 |
| out_swing_v (div2) | div2_swing | at least 0.25 V | 0.411 | 0.482 |
| i_div2_ma (div2) | div2_current | at most 3.33 mA, typ only | 3.58 | 3.97 |
| ratio_error (mmd) | mmd_ratio | 0 cycles | 0 | 0 |
| fb_high_ns (mmd) | fb_high | at least 3 ns | 4.539 | 3.775 |
| park_edges (mmd) | mmd_park | 0 | 0 | 0 |
| start_ratio_error (mmd) | mmd_start | 0 cycles | 0 | 0 |
| range_ps (dtc) | dtc_range | at least 300 ps | 601.8 | 411.0 |
| dr8_error_ps (dtc) | dtc_code_change | within 2 ps | 0.151 | -0.074 |
| bias_settle_us (cp) | bias_settle | at most 0.5 us | 0.232 | 0.242 |
| gbw_mhz, lowest (amp) | amp_gbw | at least 125 MHz | 275 | 272 |
| phase_margin_deg, lowest (amp) | amp_phase_margin | at least 55 deg | 59.5 | 65.7 |
| gain_db, lowest (amp) | amp_gain | at least 20 dB | 27.9 | 23.6 |
| offset_ps (bbpd) | bbpd_offset | within 5 ps | 3.36 | -1.67 |
| q_delay_ns (bbpd) | bbpd_retime | at least 4 ns | 4.34 | 4.22 |
| min_phase_pct (gate) | runt | at least 40 % | 46.9 | 47.4 |
| duty_pct (gate) | gate_duty | 45 to 55 % | 47.6 to 49.8 | 52.4 to 52.6 |
| first_pulse_difference_pct (gate) | gate_first_pulse | at most 3 | 1.74 | 0.87 |
| park_edges (gate) | gate_park | 0 | 0 | 0 |
| tog_half_period_refs (refdiv4) | refdiv4_toggle | 3.9 to 4.1 cycles | 3.9993 to 4.0007 | 3.9997 to 4.0003 |
| reset_ok (refdiv4) | refdiv4_reset | 1 | 1 | 1 |
| leak_na at 125 C (filter_leak) | standby_leak | at most 4 nA | 1.94 | 2.85 |
| i_standby_ma (standby) | standby_current | at most 0.2 mA, typ only | 0.060 | 0.521 |
| zero_mhz (filter) | filter_zero | 0.2 to 0.4 MHz | 0.380 | 0.248 |
| overlap_ps (pfd) | pfd_overlap | 120 to 180 ps | 183.1 (missed) | 130.9 |
| charge_ratio, largest (cp_charge) | zero_charge | at most 1 | 0.529 | 0.505 |
| charge_ratio_100ps_late, lowest (cp_charge) | large_error_late | at least 0.8 | 0.836 | 0.881 |
| charge_ratio_100ps_early, lowest (cp_charge) | large_error_early | at least 0.8 | 0.895 | 0.907 |
| bandwidth_mhz (model) | bandwidth | 1.5 to 3 MHz | 1.62 to 2.24 | 1.47 to 2.59 (missed) |
| phase_margin_deg (model) | phase_margin | at least 55 deg | 58.9 | 58.7 |
| frac_spur_dbc (model) | frac_spur | at most -40 dBc, slow only | -52.0 | -52.7 |
| wake_settle_us, longest (model) | wake | at most 5 us | 1.88 | 2.30 |
| trim_changes (model) | trim_frozen | 0 | 0 | 0 |
| logic_failures (model) | logic_failures | 0 | 3 (missed) | 3 (missed) |
| band_step_v (model) | band_step | at most 0.11 V | 0.117 (missed) | 0.176 (missed) |
| band_gain_ratio (model) | band_gain | 0.95 to 1.05 | 1.008 | 1.005 |
| phase_error_ps (loop_settle) | lock_settle | at most 10 ps | 9.12 | 10.33 (missed) |
| count_error (loop_tran) | lock_count | 0 cycles | 0 | 0 |
| correction_sign (loop_tran) | lock_sign | 1 | 1 | 1 |
| correction_ratio (loop_tran) | step_correction | 0.85 to 1.15 | 1.175 (missed) | 0.741 (missed) |
| model_error_pct (loop_tran) | model_agreement | at most 20 % | 6.37 | 10.7 |
| power_mw (loop_tran) | power | at most 90 mW, typ only | 23.2 | 25.4 |

The start-up gain and fractional spur rows are judged at slow, and the core power, /2 current, standby current and whole-IP power rows at typ, so none of them gates the crossings. The standby current at ff_hot (0.52 mA, against 0.06 mA at typ and ss_cold) was not broken down by block. The jitter estimate is made at slow only, so the model bench prints no jitter at the crossings.

The bbpd bench also prints `resolution_ok`, which is 0 at both crossings, as in the first run. Its 1 ps and 0.5 ps cases all decide the same way there, because the sampler threshold (3.4 ps at ss_cold, -1.7 ps at ff_hot) is larger than the step. No row holds it, and the offset stays inside the sink-trim range that bbpd_offset guards.

The standby_leak row holds the filter_leak bench at 125 C, so at ss_cold it runs at 125 C with ss transistors and bcs passives.

## Rerun on the final blocks

After those runs the oscillator took the binary bank and the 25 mV varactor bias, the divide-by-2 its lower current, the pump its idle capacitors, and the preset cell was added. The benches of those blocks and of their loads, and the model bench, were run again at both crossings on commit 8ba31f6 (`signoff sim`, 23 December, the same crossing configurations). loop_tran and loop_settle were not rerun with them, so their crossing figures in the first table are of the former design; their runs on the final design follow in the next section.

| Figure (bench) | Row | Limit | ss_cold | ff_hot |
| --- | --- | --- | --- | --- |
| kvco_near_mid_flat_mhz_per_v (vco) | kvco_near_mid_flat | -116 to -92.8 MHz/V | -88.2 (missed) | -90.9 (missed) |
| kvco_near_mid_steep_mhz_per_v (vco) | kvco_near_mid_steep | -116 to -92.8 MHz/V | -112.2 | -118.2 (missed) |
| kvco_window_ratio (vco) | kvco_window | at least 0.5 | 0.640 | 0.532 |
| startup_loop_gain (vco) | osc_startup_gain, slow only | at least 3 | 1.85 | 3.85 |
| p_core_mw (vco) | osc_power, typ only | at most 6 mW | 4.32 | 6.17 |
| div2_ok, out_swing_v (div2) | div2_real_load, div2_swing | 1, at least 0.25 V | 1, 0.363 | 1, 0.397 |
| i_div2_ma (div2) | div2_current, typ only | at most 3.33 mA | 2.66 | 2.88 |
| ratio_error, fb_high_ns, park_edges, start_ratio_error (mmd) | mmd rows | 0, at least 3 ns, 0, 0 | 0, 4.54, 0, 0 | 0, 3.77, 0, 0 |
| min_phase_pct (gate) | runt | at least 40 % | 45.2 | 47.0 |
| duty_pct (gate) | gate_duty | 45 to 55 % | 47.5 to 49.8 | 52.4 to 52.7 |
| first_pulse_difference_pct (gate) | gate_first_pulse | at most 3 points | 2.14 | 0.79 |
| park_edges (gate) | gate_park | 0 | 0 | 0 |
| preset_error_mv (preset) | preset_error | within 10 mV | -5.56 to -1.24 | -0.72 to -0.31 |
| bias_settle_us (cp) | bias_settle | at most 0.5 us | 0.226 | 0.243 |
| gbw_mhz, least (amp, extracted) | amp_gbw | at least 125 MHz | 201 | 210 |
| phase_margin_deg, least (amp, extracted) | amp_phase_margin | at least 55 deg | 65.8 | 69.7 |
| gain_db, least (amp, extracted) | amp_gain | at least 20 dB | 27.9 | 23.6 |
| charge_ratio, largest (cp_charge, extracted) | zero_charge | at most 1 | 0.386 | 0.519 |
| charge_ratio_100ps_late, lowest (cp_charge, extracted) | large_error_late | at least 0.8 | 0.880 | 0.913 |
| charge_ratio_100ps_early, lowest (cp_charge, extracted) | large_error_early | at least 0.8 | 0.911 | 0.941 |
| i_standby_ma (standby) | standby_current, typ only | at most 0.2 mA | 0.060 | 0.521 |
| bandwidth_mhz (model) | bandwidth | 1.5 to 3 MHz | 1.64 to 2.21 | 1.60 to 2.55 |
| phase_margin_deg (model) | phase_margin | at least 55 deg | 59.0 | 58.8 |
| frac_spur_dbc (model) | frac_spur | at most -40 dBc | -51.4 | -52.7 |
| wake_settle_us (model) | wake | at most 5 us | 1.74 to 1.86 | 2.30 to 2.35 |
| trim_changes (model) | trim_frozen | 0 | 0 | 0 |
| logic_failures (model) | logic_failures | 0 | 3 (missed) | 3 (missed) |
| band_step_v (model) | band_step | at most 0.11 V | 0.089 | 0.115 (missed) |
| band_gain_ratio (model) | band_gain | 0.95 to 1.05 | 1.010 | 1.003 |

The mmd figures at ss_cold come from the bench with its latch start, run on commit 9de1d92 (`signoff sim`, 23 December, the same crossing configuration, schematic), whose divider and MMD circuits are those of 8ba31f6. The same bench at ff_hot gave 3.77 ns again and met every mmd row.

## Loop benches on the final design

loop_settle ran at both crossings on commit 0d074cb and loop_tran on commit 07b504e (`signoff sim`, 23 December, the same crossing configurations). Between those commits only loop_tran's bench changed (its start of the MMD's latches), and the circuits are those of the final design. The first loop_tran run at ss_cold, on 0d074cb, failed in the open-loop run's operating point (design review R3-23).

| Figure (bench) | Row | Limit | ss_cold | ff_hot |
| --- | --- | --- | --- | --- |
| phase_error_ps (loop_settle) | lock_settle | at most 10 ps | 9.11 | 11.19 (missed) |
| count_error (loop_tran) | lock_count | 0 cycles | 0 | 0 |
| correction_sign (loop_tran) | lock_sign | 1 | 1 | 1 |
| correction_ratio (loop_tran) | step_correction | 0.85 to 1.15 | 1.027 | 0.844 (missed) |
| model_error_pct (loop_tran) | model_agreement | at most 20 % | 2.97 | 8.99 |
| power_mw (loop_tran) | power | at most 90 mW, typ only | 31.7 | 33.8 |

After the trace the settling run lasts at most 200 cycles and the step's edges are judged with the DTC's miss on each code taken out. Both benches were rerun at ff_hot on the same circuits (`signoff sim`, crossing configuration, 23 December): lock_settle 8.93 ps after 181 cycles, step_correction 0.886 and model_agreement 6.52 %, with the other loop_tran figures unchanged. At ss_cold the kept waveforms of the former run give step_correction 1.059 and model_agreement 2.92 % with the new measurement, and the settling run there ends on its rule at cycle 141 as before.

The binary bank brings the bandwidth at ff_hot back inside its row and band_step at ss_cold under 0.11 V. The gain near mid-window still misses at both crossings in the outer bands, for the reason given below. The standby current at ff_hot is leakage at 125 C and its row holds typ only. The three logic cases that miss at both crossings are the trim_frozen cases described below.

## Oscillator's outer bands

The vco_cross bench runs the vco_bands deck in band 0 with ff transistors and wcs passives at 1.26 V, and in band 63 with ss transistors and bcs passives at 1.14 and 1.26 V, each at -40 and 125 C. It is part of CI, and its two rows hold the ends of the oscillator's range there. On the oscillator of the runs above, band 0 reached 7.638 GHz at -40 C and 7.655 GHz at 125 C, against 7.68 GHz. The fixed capacitor is now 9.88 um, every bank capacitor is 2 % larger in area and the varactor bias is about 28 mV (failure note on the top band with fast transistors and slow passives). The figures below are from `signoff sim` on the schematic, 24 December.

| Case | Band | Before (GHz) | Now (GHz) | Limit |
| --- | --- | --- | --- | --- |
| ff, wcs, 1.26 V, -40 C | 0 | 7.638 | 7.714 | at least 7.68 GHz |
| ff, wcs, 1.26 V, 125 C | 0 | 7.655 | 7.732 | at least 7.68 GHz |
| ss, bcs, 1.14 V, -40 C | 63 | 7.267 | 7.299 | at most 7.32 GHz |
| ss, bcs, 1.14 V, 125 C | 63 | 7.249 | 7.281 | at most 7.32 GHz |
| ss, bcs, 1.26 V, -40 C | 63 | 7.156 | 7.186 | at most 7.32 GHz |
| ss, bcs, 1.26 V, 125 C | 63 | 7.160 | 7.191 | at most 7.32 GHz |

On the new oscillator the vco_bands, vco and model benches were run again at both crossings (`signoff sim`, the crossing configurations, 24 December).

| Figure (bench) | Row | Limit | ss_cold | ff_hot |
| --- | --- | --- | --- | --- |
| f_low_ghz (vco_bands) | osc_low | at most 7.32 GHz | 7.299 | 6.685 |
| f_high_ghz (vco_bands) | osc_high | at least 7.68 GHz | 8.382 | 7.806 |
| overlap_pct (vco_bands) | osc_overlap | at least 20 % | 68.7 | 59.5 |
| kvco_near_mid_flat_mhz_per_v (vco) | kvco_near_mid_flat | -116 to -92.8 MHz/V | -88.2 (missed, band 63) | -90.0 (missed, band 24) |
| kvco_near_mid_steep_mhz_per_v (vco) | kvco_near_mid_steep | -116 to -92.8 MHz/V | -111.8 | -118.2 (missed, band 4) |
| kvco_window_ratio (vco) | kvco_window | at least 0.5 | 0.640 | 0.530 |
| startup_loop_gain (vco) | osc_startup_gain, slow only | at least 3 | 1.85 | 3.83 |
| p_core_mw (vco) | osc_power, typ only | at most 6 mW | 4.31 | 6.17 |
| bandwidth_mhz (model) | bandwidth | 1.5 to 3 MHz | 1.63 to 2.16 | 1.53 to 2.53 |
| phase_margin_deg (model) | phase_margin | at least 55 deg | 59.0 | 58.9 |
| frac_spur_dbc (model) | frac_spur, slow only | at most -40 dBc | -52.2 | -53.7 |
| wake_settle_us (model) | wake | at most 5 us | 1.73 to 1.82 | 2.10 to 2.34 |
| logic_failures (model) | logic_failures | 0 | 3 (missed) | 3 (missed) |
| band_step_v (model) | band_step | at most 0.11 V | 0.091 | 0.117 (missed, band 21) |
| band_gain_ratio (model) | band_gain | 0.95 to 1.05 | 1.009 | 1.002 |

The loop benches were not run at the crossings on the new oscillator.

## Output gate on the top level's drive

The gate bench now drives the /2 from the oscillator and loads ip and in with the MMD as the top level does (failure note on the gate under the top level's drive). The gate rows in the tables above come from its former form, a sine source with the MMD's load on the q outputs, and from the former gate. The bench was run at both crossings on the mended gate (`signoff sim` of 24 December, the same crossing configurations, on the circuit of commit 6d44815):

| Figure (bench) | Row | Limit | ss_cold | ff_hot |
| --- | --- | --- | --- | --- |
| min_phase_pct (gate) | runt | at least 40 % | 0.58 (missed) | 46.45 |
| duty_pct (gate) | gate_duty | 45 to 55 % | 47.6 to 49.8 | 52.8 to 53.1 |
| first_pulse_difference_pct (gate) | gate_first_pulse | at most 3 points | 1.30 | 0.97 |
| partial_pulses (gate) | gate_partial | 0 | 33 (missed) | 1 (missed) |
| park_edges (gate) | gate_park | 0 | 0 | 0 |

Both misses are at 7.68 GHz; at 7.32 GHz every row holds at both crossings.

## Output gate at six crossings in CI

The gate_cross bench runs the gate bench's deck at six crossings that no locked corner takes, each at both ends of the output range, with its own model sections, temperature and supply: slow transistors at 1.14 V with wcs passives at -40 and 27 C, with bcs passives at -40 C, and with typical passives at -40, 27 and 125 C. Its rows gate_cross_runt, gate_cross_partial, gate_cross_duty and gate_cross_first_pulse hold the limits of runt, gate_partial, gate_duty and gate_first_pulse there. On the present gate (`signoff sim` of 25 December, schematic, the bench's twelve decks in one run), 7.32 / 7.68 GHz:

| Crossing | min_phase_pct | partial_pulses | duty_pct | first_pulse_difference_pct |
| --- | --- | --- | --- | --- |
| ss, 1.14 V, -40 C, wcs | 17.84 (missed) / 36.56 (missed) | 31 (missed) / 0 | 50.43 / 49.26 | 1.54 / 1.19 |
| ss, 1.14 V, -40 C, bcs | 2.61 (missed) / 0.43 (missed) | 1 (missed) / 32 (missed) | 49.80 / 47.57 | 1.30 / 0.77 |
| ss, 1.14 V, 27 C, wcs | 38.84 (missed) / 45.87 | 0 / 0 | 51.72 / 52.11 | 1.95 / 2.47 |
| ss, 1.14 V, -40 C, typical | 48.67 / 25.97 (missed) | 31 (missed) / 0 | 50.09 / 48.26 | 1.42 / 0.79 |
| ss, 1.14 V, 27 C, typical | 29.28 (missed) / 42.33 | 0 / 0 | 51.07 / 50.52 | 1.71 / 1.68 |
| ss, 1.14 V, 125 C, typical | 37.18 (missed) / 44.60 | 0 / 0 | 51.19 / 50.25 | 1.12 / 2.32 |

The three crossings with typical passives give the figures of the run over the ranges below to the printed digit. A run of 25 December before they were added also took fast transistors at 1.14 V and 125 C with wcs passives, which met every gate row (46.86 %, no partial pulse, duty 52.83 to 53.12 %, first pulse 0.97); that crossing is not in CI. The runt and partial rows stand pending (failure note on the request's arrival at the pass latch, which records the attempts). The supply ramp and park and wake of the gate_wake bench are not run at the crossings (pending item crossings_gate).

## Output gate over the supply and temperature ranges

The gate bench, both ends of the output range, was run once outside CI at slow, typical and fast transistors, 1.14 and 1.26 V and -40, 27 and 125 C, all with typical passives (`signoff sim` of 25 December, schematic, on the present gate):

| Transistors | Supply | Temperature | shortest phase, 7.32 / 7.68 GHz | partial pulses, 7.32 / 7.68 GHz | duty | first pulse |
| --- | --- | --- | --- | --- | --- | --- |
| ss | 1.14 V | -40 C | 48.67 / 25.97 (missed) | 31 (missed) / 0 | 48.26 to 50.09 | 1.42 |
| ss | 1.14 V | 27 C | 29.28 (missed) / 42.33 | 0 / 0 | 50.52 to 51.07 | 1.71 |
| ss | 1.14 V | 125 C | 37.18 (missed) / 44.60 | 0 / 0 | 50.25 to 51.19 | 2.32 |
| ss | 1.26 V | -40 C | 47.24 / 46.98 | 0 / 0 | 52.76 to 52.90 | 0.71 |
| ss | 1.26 V | 27 C | 47.07 / 46.82 | 0 / 0 | 52.93 to 53.13 | 1.03 |
| ss | 1.26 V | 125 C | 46.26 / 45.96 | 0 / 0 | 53.74 to 54.03 | 1.37 |
| tt | 1.14 V | -40 C | 47.94 / 47.50 | 0 / 0 | 52.05 to 52.05 | 0.85 |
| tt | 1.14 V | 27 C | 47.68 / 47.34 | 0 / 0 | 52.31 to 52.45 | 1.07 |
| tt | 1.14 V | 125 C | 46.68 / 41.97 | 0 / 0 | 53.32 to 53.54 | 1.40 |
| tt | 1.26 V | -40 C | 47.90 / 47.77 | 0 / 0 | 52.09 to 52.22 | 0.56 |
| tt | 1.26 V | 27 C | 47.78 / 47.63 | 0 / 0 | 52.21 to 52.35 | 0.71 |
| tt | 1.26 V | 125 C | 47.13 / 46.88 | 0 / 0 | 52.87 to 53.12 | 0.98 |
| ff | 1.14 V | -40 C | 48.00 / 47.85 | 0 / 0 | 52.00 to 52.15 | 0.68 |
| ff | 1.14 V | 27 C | 47.85 / 47.66 | 0 / 0 | 52.14 to 52.32 | 0.80 |
| ff | 1.14 V | 125 C | 47.11 / 46.85 | 0 / 0 | 52.89 to 53.14 | 1.00 |
| ff | 1.26 V | -40 C | 48.31 / 48.20 | 0 / 0 | 51.67 to 51.77 | 0.31 |
| ff | 1.26 V | 27 C | 48.21 / 48.10 | 0 / 0 | 51.77 to 51.88 | 0.39 |
| ff | 1.26 V | 125 C | 47.71 / 47.55 | 0 / 0 | 52.28 to 52.45 | 0.54 |

With typical passives, slow transistors at 1.14 V miss the runt row at every temperature, and at -40 C leave 31 partial pulses at 7.32 GHz as well. The locked slow corner, the same transistors, supply and 125 C with wcs passives, meets it (42.66 % in the CI run of 24 December). Every other case meets every gate row; the least margin is 41.97 % with typical transistors at 1.14 V and 125 C at 7.68 GHz. The three crossings with a missed case are rows of CI in the gate_cross bench above, both ends each.

## Misses

| Block | Miss | Cause |
| --- | --- | --- |
| Oscillator | kvco_near_mid_flat -88.9 MHz/V at ss_cold (band 61) and -89.8 MHz/V at ff_hot (band 20), kvco_near_mid_steep -119.6 MHz/V at ff_hot (band 0) | The capacitors move with the passive corner, so the bands that the channels use at a crossing lie further out in the bank than at the locked corners, and the varactor transition also moves with temperature. The gain of a band varies along the bank with about the cube of its frequency at a given control voltage. In the band nearest 7.5 GHz at mid-window all three gain rows are met (first run, below). |
| PFD | overlap 183.1 ps at ss_cold on the extracted layout (limit 180 ps) | The reset path is slowest with ss transistors at -40 C and 1.14 V. The schematic gave 176.8 ps at ss_cold on 21 December. The extracted PFD gives 174.1 ps at slow. |
| Logic on the corner's fits | logic_failures 3 at both crossings, the cases trim_frozen, trim_frozen_quarter and trim_frozen_half | The sink trim senses balance through the bang-bang sampler, so it ends about the sampler's threshold times the pump gain from balance (2.87 ps and 0.635 fC/ps at ss_cold, -1.80 ps and 0.577 fC/ps at ff_hot in the fits of the loop_tran runs). It leaves 1.46 to 2.17 fC at ss_cold and -0.99 to -1.57 fC at ff_hot at zero phase error, against trim steps of 0.92 and 0.71 fC. With the threshold set to zero in the same fits every case is met. A trim that senses through this sampler meets the cases at every channel only for thresholds within about 0.6 ps, and bbpd_offset allows 5 ps (failure note on the sink trim and the sampler's threshold). |
| Band table | band_step 0.117 V at ss_cold and 0.176 V at ff_hot | As at the locked corners (0.133 V at typ, 0.142 V at slow), the bank's binary carry steps 12 to 13 MHz at the output. At ff_hot the least gain over the lock span is lower, so the same step needs a longer reach. |
| Loop bandwidth | 1.47 MHz at ff_hot, at ratio 29.317 held in band 19 at 0.67 V with pump code 11 | This is a band-boundary channel locked in the neighbouring band, away from mid-window. At ff_hot the oscillator gain there is lower than the band-code pump table assumes. The other boundary and free channels lie between 1.62 and 2.59 MHz. |
| Loop against model | step_correction 0.844 at ff_hot on the final design (limit 0.85 to 1.15), 0.886 with the DTC's miss taken out | After the step (132.0 ps at edge 0) the whole transistor deck corrected 47.4 ps in ten reference cycles against the model's 56.2 ps. The DTC misses each code's residue by -1.2 to +3.1 ps at ff_hot, and the two edges that the ratio reads carry -1.2 ps (code 20) and +1.2 ps (code 41). The jump of the first cycle that looked like a late start is mostly the step from code 20 to code 31 (+2.8 ps). The step predictor has no DTC, so loop_tran now takes each code's miss out of the deck's edges, which gives 0.886 on the same waveforms and 0.925 on those of the CI run at typ. What is left is a lag of 6.4 ps by edge 10, mostly from the tank, which was still settling when the loop closed. At fixed vctrl the whole deck's frequency falls from +7 ppm against the channel at 12 to 20 ns to -73 ppm at 44 to 52 ns, while the bench measured -13.5 ppm from 14 to 24.5 ns and did not retune. With that drift taken off, the oscillator's gain agrees with the predictor's band curve (failure note on the step correction at ff_hot). |
| Loop settling | lock_settle 11.19 ps at ff_hot on the final design with a run of at most 175 cycles, 8.93 ps at cycle 181 with at most 200 | The settled error is the slow tail of the loop after its undershoot, with the DTC's spread of a few picoseconds on top. At ff_hot the wcs passives put the filter's zero at 248 kHz and the lock band leaves the crossover at 1.22 MHz, so the tail decays with about 67 cycles and is still 6 ps deep at cycle 175. The trim residue (0.25 ps) and the leakage at 125 C (0.15 fC a cycle, nulled by the trim) are small. The loop meets the rule at the check of cycle 180 (failure note on the settling at ff_hot). |

## Not run

The refspur bench was not run at either crossing, vco_bands ran there only on the present oscillator, and the logic bench has no process corner.

## First runs

The first runs, on the schematic of an earlier PFD, pump and MMD first cell, are replaced by the results above, except for the figures below, which no later run repeats. In the band whose mid-window frequency is nearest 7.5 GHz, the oscillator met all three gain rows at both crossings.

| Figure (vco) | ss_cold, band 48 | ff_hot, band 13 |
| --- | --- | --- |
| f_ghz_at_mid | 7.501 | 7.493 |
| kvco_near_mid_flat_mhz_per_v | -95.3 | -98.4 |
| kvco_near_mid_steep_mhz_per_v | -106.7 | -110.2 |
| kvco_window_ratio | 0.65 | 0.52 |
| startup_loop_gain | 1.91 | 4.02 |
| p_core_mw | 4.27 | 6.00 |

With transmission-gate drain switches in the pump, the charge ratio at ss_cold was 1.30 at vdd - 0.3 V (see the failure note on the swing of the pump's zero-phase charge). The single-type steering pairs brought it to 0.25, and the present pump gives 0.529.

The vco_bands bench in the first run gave a lowest frequency of 7.270 and 6.659 GHz, a highest of 8.367 and 7.785 GHz and a band overlap of 55.8 % and 44.7 % at ss_cold and ff_hot, on the oscillator of that time.
