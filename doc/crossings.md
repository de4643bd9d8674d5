# Crossings

The block benches were run once outside CI at two crossings of the specification's ranges, beside the three locked corners. Each run used `signoff sim` with a configuration that adds these corners to the project's own, on schematic netlists with estimated wire loads.

| Corner | Process | Supply | Temperature | Resistors, capacitors, bipolars |
| --- | --- | --- | --- | --- |
| ss_cold | ss | 1.14 V | -40 C | bcs |
| ff_hot | ff | 1.14 V | 125 C | wcs |

Slow transistors are paired with the fast passives and fast transistors with the slow ones, so these two corners also cover passives against transistors.

## Results

| Figure (bench) | Limit | typ | slow | fast | ss_cold | ff_hot |
| --- | --- | --- | --- | --- | --- | --- |
| runt, min_phase_pct (gate) | at least 40 % | 43.65 | 41.70 | 43.61 | 33.86 (missed) | 39.33 (missed) |
| div2_ok (div2, 20 fF load) | 1 | 1 | 1 | 1 | 1 | 1 |
| range_ps (dtc) | at least 300 ps | 427.7 | 596.7 | 323.9 | 601.8 | 411.0 |
| dr8_error_ps (dtc) | within 2 ps | -0.063 | 0.127 | -0.052 | 0.151 | -0.074 |
| offset_ps (bbpd) | within 5 ps | -0.134 | 0.598 | -0.134 | 3.357 | -1.672 |
| q_delay_ns (bbpd) | at least 4 ns | 4.251 | 4.344 | 4.179 | 4.343 | 4.221 |
| tog_period_ns, reset_ok (refdiv4) | 64, 1 | 64, 1 | 64, 1 | 64, 1 | 64, 1 | 64, 1 |
| overlap_ps (pfd) | 120 to 180 ps | 163.4 | 176.3 | 140.3 | 186.7 (missed) | 153.1 |
| phase_margin_deg, lowest (amp) | at least 55 deg | 70.4 | 76.3 | 61.6 | 66.2 | 72.9 |
| gbw_mhz, lowest (amp) | at least 125 MHz | 261 | 138 | 424 | 166 | 231 |
| gain_db, lowest (amp) | at least 20 dB | 28.4 | 21.1 | 32.2 | 25.4 | 23.3 |
| charge_ratio, largest (cp_charge) | at most 1 | 0.55 | 0.68 | 0.69 | 0.90 | 0.75 |
| leak_na at 125 C (filter_leak) | at most 4 nA | 2.38 | 1.95 | 3.25 | 1.95 | 2.87 |
| f_low_ghz (vco_bands) | at most 7.32 GHz | 6.912 | 6.917 | 6.882 | 7.272 | 6.660 (4 bands) |
| f_high_ghz (vco_bands) | at least 7.68 GHz | 8.025 | 8.141 | 7.866 | 8.370 | 7.786 (4 bands) |
| overlap_pct (vco_bands) | at least 20 % | 53.4 | 44.7 | 60.0 | 55.8 | not run |

The gate and /2 figures are from the gate and /2 before the /2 was strengthened for the MMD's load at slow. With the final /2 and gate, runt is 43.78, 40.95 and 43.92 % at typ, slow and fast, and the crossings have not been rerun. The PFD figures at ss_cold and ff_hot are from its final reset path. The charge, amplifier and leakage figures at the crossings were taken with the PFD before its last change, and cp_charge at slow with the final PFD gives 0.68. At ff_hot only bands 0, 31, 32 and 63 of the oscillator were run, so the overlap there is not measured.

## Not run

The MMD, the vco bench (gain and start-up) and the cp bench were not run at the crossings. The loop benches and the model were not run there.

## Open at the crossings

| Block | Miss | Cause |
| --- | --- | --- |
| Output gate | runt 33.86 % at ss_cold, 39.33 % at ff_hot | The mirror converter and the inverter chain move the output duty from 44.6 % (ss_cold) to 60.6 % (ff_hot) with the enable held high, while the gated CML stage stays near 50 %. Five attempts are recorded in the failure note on the gate's duty at the crossings. |
| PFD | overlap 186.7 ps at ss_cold | A shorter reset RC meets it but raises the pump's zero-phase charge at slow past the trim reach. The attempts are recorded in the failure note on the overlap pulse. |
