# Bandwidth below 1.5 MHz on channels the bench did not run

The model bench judged `bandwidth` and `phase_margin` on three channels (29.28, 30.00 and 30.72), and all three passed. Over 145 channels from 29.28 to 30.72, 7 channels fell below 1.5 MHz at slow (1.214 MHz at N = 29.8397, band 31, lock point 0.744 V), 6 at typ and 1 at fast.

## Cause

Three effects added up. The band fits read the oscillator's gain 8 to 37 % low (failure note on the band fits' forced start), so the lock points of a band spread further from mid-window than the oscillator would place them. The pump table was built for lock points within 0.12 V of mid-window, while channels near the boundary between two bands lock up to 0.22 V away, where the gain falls. The binary carries of the bank (15 to 16 and 31 to 32) are steps of 11 to 13 MHz at the output against 7 to 9 MHz elsewhere, so the bands beside them reach furthest.

## Fix

The model bench cold-starts every channel from 29.28 to 30.72 in steps of 0.01 through the logic, and also the channel nearest each boundary between two bands' mid-window frequencies, held in each of the two bands from the moment the loop closes. It prints the least and the greatest `bandwidth_mhz` and the least `phase_margin_deg`, each with its channel, band, pump code and lock point, and the largest lock-point distance from mid-window (`lock_distance_v`).

The pump table is built from the lock points that each band's channels reach at every corner. These are seven targets from the midpoint with the next band to the midpoint with the band before, each widened by one count of the search's final pair and clipped to the channel range. Each band takes the code that keeps 55 deg at all of them and centres their bandwidth between 1.5 and 3 MHz in log terms.

The project row `band_step` holds the bank itself. For every band that a channel can use, half the larger step to a neighbouring band plus one count of the final pair, over the least gain between the control voltages that reach that offset either side of mid-window, must be at most 0.11 V.

## Results

All figures come from `dpc_model figures` on the committed parameter files (model, fitted from schematic block runs). The runs without a band search of 8192 periods use the logic of this branch, whose final pair counts 2048 periods. The runs with it use the logic branch's search at commit 0439bcb, with the pump table regenerated for it.

| Run | Corner | Bandwidth, least to greatest | Least margin | `band_step_v` |
| --- | --- | --- | --- | --- |
| former table, former band fits | typ | 1.09 to 2.63 MHz | 57.9 deg | 0.403 |
| former table, former band fits | slow | 1.02 to 2.50 MHz | 58.8 deg | 0.381 |
| former table, former band fits | fast | 1.19 to 2.91 MHz | 55.8 deg | 0.366 |
| table for the lock points reached, former band fits | typ | 1.32 to 3.46 MHz | 56.8 deg | 0.403 |
| table for the lock points reached, former band fits | slow | 1.27 to 3.21 MHz | 55.7 deg | 0.381 |
| table for the lock points reached, former band fits | fast | 1.52 to 3.80 MHz | 57.4 deg | 0.366 |
| the same with the 8192-period search | typ | 1.32 to 3.32 MHz | 57.3 deg | 0.307 |
| the same with the 8192-period search | slow | 1.27 to 3.14 MHz | 56.0 deg | 0.313 |
| the same with the 8192-period search | fast | 1.40 to 3.65 MHz | 57.8 deg | 0.266 |
| table for the lock points reached, band fits from the operating point | typ | 1.91 to 2.51 MHz | 59.8 deg | 0.189 |
| table for the lock points reached, band fits from the operating point | slow | 1.96 to 2.94 MHz | 56.9 deg | 0.227 |
| table for the lock points reached, band fits from the operating point | fast | 1.92 to 2.52 MHz | 59.9 deg | 0.169 |
| the same with the 8192-period search | typ | 1.77 to 2.35 MHz | 60.2 deg | 0.147 |
| the same with the 8192-period search | slow | 1.75 to 2.64 MHz | 58.2 deg | 0.161 |
| the same with the 8192-period search | fast | 1.81 to 2.40 MHz | 59.6 deg | 0.131 |

With the former band fits no single code could hold both ends of a band's lock span, because the span was about twice as wide as the oscillator places it. On the band fits from the operating point both binding rows hold at every corner and channel. With the 8192-period search the least bandwidth is at every corner the boundary channel beside the 31-to-32 carry, held in band 31, which locks 0.10 to 0.12 V above mid-window.

`band_step` is still missed. With the 8192-period search the worst bands are 16 at typ and fast (the carry from 15, 13.2 MHz at typ) and 32 at slow (the carry from 31, 12.1 MHz, over 40 MHz/V). The lock points that the sweep reaches lie at most 0.114, 0.122 and 0.111 V from mid-window at typ, slow and fast, so the slow corner is also just outside the plan's 0.12 V. The carry steps of the bank must shrink to about 9 MHz before the row can be met.
