# Bandwidth at slow fell under its limit with the pump table centred on 500 uA

With the single-type drain switches in the pump, the PFD and pump charge gain at 1 ps is 0.686, 0.696 and 0.914 fC/ps at typ, slow and fast (cp_charge bench, `signoff sim`, 21 December), so the fast corner now carries about a third more gain than typ. The pump table, regenerated from the model bench's parameter files of the same day on the old nominal loop of 500 uA, spread the loop gain of each band from 0.72 to 1.39 of nominal over the three corners. The model then gave 1.46 MHz of bandwidth at slow on the channel at ratio 29.28 (limit 1.5 MHz) and at most 2.48 MHz at fast (model, the three parameter files, `dpc_model figures`).

## Fix

The table's code minimises the worst ratio of the loop gain to nominal over the corners, so the nominal sets where the spread sits in the window of 1.5 to 3 MHz. At 550 uA the same parameter files give 1.59 to 1.74 MHz at slow and 2.53 to 2.80 MHz at fast (2.25 to 2.47 MHz at typ), each about 6 % inside the window, with phase margin from 59.0 to 61.2 deg. The straight test case of the table now takes code 13 (560 uA) at band 28.
