# Drift removal in the reference tone

The ripple run leaves vctrl free, so any charge that the zero-charge search leaves over makes vctrl drift by a few microvolts a cycle while the filter settles. The first version of the tone measurement took a least-squares line out of the window before the single DFT bin. A periodic ripple whose dip sits early in the period has a least-squares slope of its own over a finite window, and the line removed with it carries a component at the reference frequency. On the 40 mV case file (a 1 ns dip a period on a slow ramp) the tone read 39.68 mV against 40.00 mV, and on the nominal slow run (schematic, 25 cycles, window of the last 8) 0.1263 mV against 0.1272 mV.

## Fix

The drift is now taken from the mean of the first and of the last period of the window, which is exactly zero for a periodic ripple and exact for a straight ramp. The test of the tone measurement checks a 40 mV tone on a drift of 1 mV a period and the fundamental of both case files from their closed form, each within 1 uV.
