# Zero-phase charge on the drawn pump

The first extraction of the drawn pump put the cp_charge bench far over its zero_charge row. At slow and trim code 8 the net charge per cycle was 19.6 fC at 0.3 V and 17.8 fC at 0.45 V against a trim reach of 15.0 and 13.3 fC, a charge_ratio of 2.61 and 2.68, and at typ the first three voltages gave 0.99, 1.03 and 1.51. The schematic gave 4.5 fC at slow and 0.3 V, and a charge_ratio of at most 0.55 at every corner.

## Cause

Extraction loads every internal node of the switch drivers with 11 to 15 fF, which the schematic did not carry. Most of it is fringe between the source and drain metal of the nor, nand and taper devices and their own gate poly, and the rest came from the drivers' tracks, which ran about 20 um because the pmos row was packed independently of the nmos row. The nand output rises through a single 3 um pmos, so at slow the edge of each path that follows the falling input came about 50 ps later than in the schematic, against about 20 ps for the nor side. In the dn path that edge opens the out switch of the source, so the source delivered charge for longer than the sink removed it, and the source's idle and out switches were both closed for 63 ps at the end of each pulse (34 ps in the schematic).

Removing the extracted capacitors of the driver nodes from the netlist brought the charge at slow and 0.3 V back to 5.7 fC, while removing those of the source and sink nodes (about 190 fF each) left it at 19.3 fC. Those runs were made on copies of the bench's own deck with the trim-8 case alone.

## Fix

- Each driver is placed stage by stage in signal order, with the nmos and pmos of a stage side by side, which brings the internal tracks down to 2 to 8 um.
- The out switches sit in the middle of the switch zone with the idle switches outside them, so each driver reaches its out switch directly and the dn driver is drawn as the mirror image of the up driver.
- The nand pull-up (xg_up_nand1 and xg_dn_nand1) grows from 3 um to 4 um in both paths.

With the same trim-8 case at slow and 0.3 V the charge was 19.6 fC as first drawn, 13.1 fC with the drivers placed by stage and 5.7 fC with the 4 um pull-up. A 5 um pull-up gave 1.8 fC at slow but -6.6 fC at fast and 0.45 V, so 4 um centres the three corners.

## Runs on the design

Each bench below ran through `signoff sim` on 22 December, before the change on the schematic with its estimated wire loads and after it on the extracted pump (amplifier, bias, PFD and filter from their schematics).

| Bench, figure | Schematic, typ | slow | fast | Extracted, typ | slow | fast |
| --- | --- | --- | --- | --- | --- | --- |
| cp_charge, charge_ratio (row zero_charge, at most 1) | 0.40 | 0.55 | 0.54 | 0.39 | 0.68 | 0.65 |
| cp_charge, charge at trim code 8 | -3.24 to +0.94 fC | +0.47 to +4.51 fC | -4.35 to +0.20 fC | -3.04 to -0.81 fC | +1.59 to +5.32 fC | -5.04 to -1.49 fC |
| cp, idle_error_mv | 44.0 | 35.0 | 52.9 | 27.9 | 29.1 | 31.3 |
| cp, bias_settle_us (row bias_settle, at most 0.5) | 0.206 | 0.252 | 0.177 | 0.216 | 0.270 | 0.183 |
| amp, phase_margin_deg (row amp_phase_margin, at least 55) | 69.6 | 73.6 | 61.9 | 68.8 | 73.2 | 61.8 |

## With the drawn PFD

With the drawn PFD and the drawn pump together, the model bench's pump fit at slow gave 6.9, 4.7 and 2.4 fC at trim code 8 at the low, middle and high point of the window, against half a trim reach of 6.7 fC, and four channels of the slow sweep ended in cal_fail when the trim ran out of codes. The PFD's extracted output chain widens the up pulse against the dn pulse at slow. A 4.5 um pull-up gave 4.3, 2.0 and 0.3 fC at slow and -2.1, -3.3 and -3.2 fC at fast, but on the slow fits the logic's trim on the 1/8 channel kept code 12 with 0.77 fC left, more than one step at that pump code (row logic_failures). At 4.25 um the slow fit gives 5.5, 3.3 and 1.3 fC, every logic case passes there and the trim on the 1/8 channel keeps code 13 with 0.41 fC left (model bench at slow, 22 December, drawn PFD, pump and amplifier).
