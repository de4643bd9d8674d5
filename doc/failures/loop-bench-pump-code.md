# Loop benches ran at the fit's pump code

The loop benches took their pump code from `dpc_model step`, which used the code of the parameter file, the code at which the block fits run the pump (14). The logic instead sets the code that the pump table gives the lock band. While the table was centred on a 435 uA loop and a charge gain of 0.87 fC/ps at typ, the table's codes for the lock bands of the three corners were 13 to 15, so the difference went unseen.

## Cause

After the PFD and pump change for the charge gain at slow, the gain at typ fell to 0.65 fC/ps and the table, now generated from all three corners on a 500 uA loop, gives codes 21 to 23 for the lock bands of the loop benches (24 at typ, 28 at slow, 18 at fast). The transistor loop would then have run at about 0.6 times the loop gain that the logic sets, and at a lower bandwidth than the model bench reports.

## Fix

`dpc_model step` and `dpc_model linear` take the code for the band from the Verilated `rtl/dpc_pump_table.sv` unless `--icp` is given, and the loop benches pass that code to the deck and to the model's step. `make test` checks that the step's code for band 40 is the table's.
