# Isolation switch under large phase errors

The filter's isolation switch stays in series with the pump output while the loop runs, and both of its paths are weak near mid-window. With an NMOS path of two 80 um devices, a 100 uA test current saw 0.8 to 1.1 kOhm at 0.55 to 0.6 V in the ss, 1.14 V, -40 C crossing and about 400 Ohm at 0.65 to 0.7 V at slow. The pump table drives 0.64 to 0.86 mA through it, and the charge bench probed only 1 ps of phase error, so a pump that saturated behind the switch at larger errors would still have passed.

The cp_charge bench now also probes errors of 1, 30 and 100 ps of either sign at pump code 28, the highest code of the pump table, with vctrl held beyond the switch at four points of the lock span. It prints the charge per ps through zero and the charge at 30 and 100 ps against 30 and 100 times that slope, with the charge at zero error taken out.

## Cause

Copies of the bench with the former switch were run directly in ngspice at the corners below (schematic). The ratios are for fb late and early.

| Corner | vctrl (V) | Charge per ps through zero (fC/ps) | 100 ps late | 100 ps early |
| --- | --- | --- | --- | --- |
| ss_cold | 0.45 | 1.14 | 0.96 | 0.95 |
| ss_cold | 0.57 | 0.89 | 1.03 | 0.97 |
| ss_cold | 0.63 | 0.76 | 1.04 | 1.08 |
| ss_cold | 0.69 | 0.72 | 0.96 | 1.15 |
| slow | 0.45 | 1.14 | 0.85 | 1.00 |
| slow | 0.57 | 1.00 | 0.89 | 1.03 |
| slow | 0.63 | 0.88 | 0.92 | 1.05 |
| slow | 0.69 | 0.76 | 0.94 | 1.09 |
| fast | 0.51 | 1.39 | 0.74 | 0.72 |

At ss_cold and slow the ratio stays near 1 where the switch is weakest, so the switch does not saturate the pump at 100 ps. It lowers the charge per ps at every error size alike, by 37 % from 0.45 V to 0.69 V at ss_cold.

## Fix

A wider NMOS path (384 um on the pump side, 128 um on the vctrl side) was tried. It raised the charge per ps through zero at slow by about 10 % in the upper half of the lock span (0.84 against 0.76 fC/ps at 0.69 V, cp_charge bench through `signoff sim`, schematic), and kept the standby leakage at fast at 3.51 nA (a 320 um device on the vctrl side gave 4.96 nA against 4 nA). It was taken back, because with it the filter's admittance at slow departs 2.1 % from R and C1 beside C2 (the model bench's filter fit, which allows 2 %), so the loop model could no longer be fitted at slow, and it does not move the 100 ps ratio. The switch keeps its two 80 um NMOS devices.

## Open

The 100 ps ratio still falls under 0.8 at typ (0.79 for fb early at 0.48 V), at fast (0.68 to 0.92) and at ff_hot (0.79 for fb early at 0.45 V), with either switch. At fast and 0.51 V the former switch gave 0.74 late and 0.72 early, and the wider one 0.75 and 0.72. At fast and mid-window the charge per ps is 1.43 fC/ps through zero, about 1.2 fC/ps over the first 30 ps and about 0.86 fC/ps from 30 to 100 ps, so the compression lies in the pump, not in the switch. In a copy of the bench at fast and mid-window (schematic), the idle node moved 0.12 V away from vctrl during the 100 ps pulse of either sign, against 0.045 V at 1 ps, while the pump output node stayed within 0.065 V of vctrl. This points to the error amplifier, which does not take up about 1 mA of steered current within 100 ps, so the DAC drain node shares charge with the output when the current is steered back. A capacitor straight on the idle node later brought both 100 ps ratios over 0.8 at typ, slow and fast, as given in the failure note on the pump charge at 100 ps of phase error held back by the idle node.
