# Settled phase error at typ after the pump table moved to higher codes

In the CI run of 21 December on the design with the faster PFD reset loop and the pump table generated from all three corners, `loop_settle` at typ ended with a largest error of 10.80 ps over the last 20 reference cycles (limit 10 ps). The loop did not stop early on its settling detector and ran the full 201 cycles. The error over those cycles has a mean of +7.8 ps and a ripple of about 3 ps. At slow and fast the figures were 7.34 and 6.13 ps. Every other row of the spec check was met or stands in the pending list.

## Cause

The settling run presets the sink trim from the block fits, which measure the pump's zero-phase charge at code 14 and at three control voltages (0.3 V, mid-window and vdd - 0.3 V), and interpolate between them. The loop runs at the code that the pump table gives its band, now 22 at typ (14 before), and locks at 0.63 V.

The zero-phase charge is steep in vctrl near mid-window and grows faster than the pump current, while the trim step does not grow with the code. With the pump's charge bench run on private copies at typ, trim code 8, the net charge per cycle was:

| Pump code | 0.60 V | 0.63 V | 0.66 V | Trim step at 0.63 V |
| --- | --- | --- | --- | --- |
| 14 | 1.11 fC | 3.32 fC | 5.44 fC | -0.81 fC |
| 22 | 3.79 fC | 5.96 fC | 8.02 fC | -0.83 fC |

The fit's interpolation gave 1.23 fC at 0.63 V and code 14 and a trim code of 9 (9.42 exact). At code 22 and 0.63 V the code that cancels the charge is 15.2, beyond the end of the trim. The trim of 9 leaves about 5 fC a cycle, which the loop balances with a static phase error of about 6 ps at its charge gain of about 0.83 fC/ps at code 22. The loop model, which scales the code-14 charge and trim step with the pump current, predicts 1.6 ps for the same trim.

The CI run's settling deck was rerun with only the trim changed. Trim code 10 gave 9.35 ps (mean +6.40 ps) and trim code 11 gave 8.37 ps (mean +5.34 ps), so each trim step moves the settled error by about 1.05 ps, and about 15 steps would null it. Both reruns also ran the full 201 cycles.

## Zero-phase charge across the window

A finer sweep in the same bench (typ, trim code 8, copies of the circuits) shows that the charge is not the smooth curve that the fit's three points suggest:

| vctrl | 0.45 V | 0.50 V | 0.55 V | 0.60 V | 0.63 V | 0.66 V | 0.70 V | 0.75 V |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| Code 14 | -7.31 fC | -6.19 fC | -2.67 fC | 1.11 fC | 3.32 fC | 5.44 fC | 7.76 fC | 8.79 fC |
| Code 22 | -7.01 fC | -4.10 fC | 0.00 fC | 3.79 fC | 5.96 fC | 8.02 fC | 10.28 fC | 11.33 fC |

At 0.3 V and 0.9 V the charge at code 14 is 3.05 and 3.02 fC, so it swings through about 16 fC between 0.45 V and 0.75 V and back. The average idle node stays within 1.5 to 8.2 mV of the output over the sweep, so the error amplifier is not the cause. A swing of this size over 0.3 V fits the channel charge of the 58 um output switches, which changes with the output voltage, rather than the output conductance of the DACs. Half the trim reach is about 6.1 fC at code 14, so the pump misses the intent of the zero_charge row (FL-6) at 0.45 V and from about 0.7 V up, although the row's three points meet it. The circuits before the change of the PFD's reset loop and the pump's switch drive give the same swing at code 14 (-9.60 fC at 0.45 V, -4.00 fC at 0.60 V, +6.96 fC at 0.75 V), so it is not new. The row needs more points once the pump is mended. The cause and a switch change tried on copies are in the failure note on the swing of the pump's zero-phase charge.

## Fix

The sink units were not widened, because the pump's drain switches were changed instead (failure note on the swing of the pump's zero-phase charge), which moves the charge at trim code 8 close to zero over the window (-3.2 to +0.9 fC at typ, code 14, five voltages of the cp_charge bench). Both loop benches now take the trim from a short run of the PFD, pump, amplifier and bias at the lock band's pump code with vctrl held at the lock point, at trim codes 0, 8 and 15, as the logic's one-shot trim finds it (`lock_charge.sp`, `dpc_fit trim-run`). At typ the loop runs at band 24 and code 20, locks near 0.63 V and takes trim 9 (9.31 exact, 7.74 fC at trim 0 and -0.83 fC a step).

With these changes `loop_settle` gave 4.03, 5.66 and 7.74 ps at typ, slow and fast (`signoff sim`, 21 December, schematic). The run at fast stopped on its detector after 117 cycles with the error still closing from the step (mean -5.9 ps over the last 20 cycles), and the runs at typ and slow ran the full 201 cycles.
