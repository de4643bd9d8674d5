# Pump charge at 100 ps of phase error held back by the idle node

With the drawn PFD, pump, amplifier, bias and filter, the cp_charge bench gave a 100 ps early ratio of 0.775 at fast and 0.807 at typ, both 0.12 V under mid-window, against a limit of 0.8 (CI of 22 December, extracted netlists). The late ratio was met there with 0.815 and 0.848.

## Cause

During the single-sided part of a long pulse, only one DAC is steered to the output, so the idle node carries the full pump current (0.86 mA at code 28) until the error amplifier takes it up. The amplifier needs a few hundred ps for that. In the meantime the idle node follows the current through the 210 ohm series resistor of its compensation cap. In a copy of the bench at fast and 0.51 V (extracted netlist, fb 100 ps early) idle fell from 0.509 V to 0.425 V, and the sink node fell with it to 0.387 V. When the up pulse arrived, the sink node was pulled back up to the output, and the charge it took from there came off the charge of the dn pulse. At 1 ps of error idle moves by about 25 mV, so the loss grows with the error and the ratio falls.

## Attempts

Attempts 1 to 3 were run on copies of the cp_charge deck with the extracted netlists of the CI of 22 December, at fast with vctrl 0.12 V under mid-window (0.51 V), the point of the lowest early ratio. The added capacitor of attempt 1 was ideal. Phase margins are from copies of the amp bench on the same netlists, lowest of its three points. The figures of attempt 4 are those of the runs under Result.

| Attempt | Change | 100 ps early | 100 ps late | Phase margin at fast | Result |
| --- | --- | --- | --- | --- | --- |
| none | design of 22 December | 0.775 | 0.815 | 58.4 deg | |
| 1 | 1 pF from idle to ground, no series resistor | 0.847 | 0.831 | 50.1 deg | Not kept, margin under 55 deg (0.5 pF gives 53.6 deg) |
| 2 | Series resistor halved (1.5 um long, about 105 ohm) | 0.806 | 0.830 | 51.4 deg | Not kept, margin under 55 deg and little gain |
| 3 | Series cap 45 um by 45 um, 0.5 pF straight on idle | 0.816 | 0.823 | 59.2 deg | Not kept, the early ratio had too little margin |
| 4 | Series cap 38 um by 66 um (3.8 pF), 1 pF cap_cmim straight on idle (38 um by 17.5 um) | 0.843 | 0.830 | 59.2 deg | Kept |

Attempt 1 showed that the direct capacitance is what holds idle. With the 1 pF in place, a series cap of 50 um by 50 um instead of 38 um by 38 um moved both ratios by less than 0.001. A cap straight on idle forms a pole with the series resistor, so the series cap was grown until the margin at fast came back to its former value. The unity-gain frequency at slow falls from 184 to 135 MHz (row amp_gbw, at least 125 MHz).

The two caps of attempt 4 are drawn in the column left of the arrays, the series cap taller than before and the direct cap under it, so the cell outline and area (34693 um2) are unchanged. The direct cap reaches the idle strap through a TopMetal1 riser beside the resistor. DRC and LVS are clean. With the series cap wired straight to idle, as the idle-zero fault does, the margin at fast falls to 34.5 deg (copy of the amp bench).

## Result

Attempt 4 through `signoff sim` on 22 December, extracted pump, PFD, amplifier, bias and filter. The figures of the CI of 22 December are given for comparison.

| Figure | typ | slow | fast | CI typ | CI slow | CI fast |
| --- | --- | --- | --- | --- | --- | --- |
| charge_ratio_100ps_early, lowest | 0.882 | 1.107 | 0.843 | 0.807 | 1.133 | 0.775 |
| charge_ratio_100ps_late, lowest | 0.860 | 0.845 | 0.830 | 0.848 | 0.849 | 0.815 |
| charge_ratio, highest | 0.229 | 0.724 | 0.522 | 0.269 | 0.673 | 0.507 |
| slope_fc_per_ps, 0.12 V under mid-window | 1.093 | 1.126 | 1.236 | 1.072 | 1.102 | 1.205 |
| amp phase_margin_deg, lowest | 66.0 | 74.7 | 59.2 | 63.2 | 67.9 | 58.4 |
| amp gbw_mhz, lowest | 254 | 134 | 418 | 326 | 184 | 531 |
| cp bias_settle_us | 0.215 | 0.274 | 0.171 | 0.225 | 0.272 | 0.185 |

The cp bench ran in the main configuration on the same day. The charge per ps through zero rises by 2 to 3 %, because idle also moves less at 1 ps of error. The loop benches, the model bench and its parameter files were not rerun with this pump.
