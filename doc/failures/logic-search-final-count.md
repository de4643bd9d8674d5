# Band search lock point far from mid-window

The band search chose between codes k and k + 1 with two counts over 1024 reference periods. One count is fout / 1024, about 3.6 MHz at the /2 output, while a band step is 7 to 9 MHz, so the choice could go either way whenever the two bands were within about one count of equal distance. An exact tie kept k, whose lock point lies above mid-window where the oscillator gain has fallen to about -22 MHz/V, against -40 to -50 MHz/V below it. At the typical corner the channel N = 29.28 landed in band 37 (+1.44 counts from target) instead of band 38 (-0.85 counts), and N = 30.72 in band 16 instead of 17. Both lock points were beyond the 0.12 V that datapathclock architecture, Frequency plan and loop, allows, and the bandwidth fell to 1.28 and 1.49 MHz against the 1.5 MHz floor.

The last SAR trial and the trial on the other code of the pair now count over 2048 reference periods with a 13-bit counter. The earlier five trials keep the 1024-period window. The pair is compared by the sum of its two counts against twice the target, so the rule still keeps the band nearer in frequency. A tie goes to k + 1 because the higher gain below mid-window makes the same frequency offset cost less vctrl. The window edges cross the synchroniser with the same latency, so the count has no offset, only its quantisation. The search takes 9727 reference periods (77.8 us) against 7677 (61.4 us) before, and a cold start reaches ready after 152 to 164 us.

With the nearer band now chosen, the slow corner's channel N = 30 + 1024/65536 moved from band 37 to band 38, locking at 0.478 V (-0.092 V). The trim and LMS run on the word 1/64 further from the integer, which is 1.95 MHz higher at the /2 output. There the lock point fell to 0.40 V, where the zero-phase charge is beyond the trim's reach, so the trim ran from code 8 to 15 without a reversal and calibration failed at 138.9 us. The search on near-integer channels now runs on the word halfway to the trim word (512 further from the integer), and the trim and LMS word is applied from the SWAP state onwards as before. That channel returned to band 37 (0.633 V) and the fractional spur at slow is -53.5 dBc. At typ the same channel stays in band 26 at +0.124 V, as before the change.

The pump table was then regenerated from the fitted typical and fast parameter files. The table it replaced had been built from older parameter files, and its codes were 5 to 9 steps lower.

Loop model, channels 29.28, 30.00 and 30.72, with the fitted parameter files at typ and fast:

| Corner | N | Before: band, vctrl offset, bandwidth | After: band, Icp code, vctrl offset, bandwidth, phase margin |
|---|---|---|---|
| typ | 29.28 | 37, +0.179 V, 1.28 MHz | 38, 20, -0.080 V, 2.97 MHz, 58.5 deg |
| typ | 30.00 | 27, -0.036 V, 2.27 MHz | 27, 18, -0.036 V, 2.90 MHz, 58.7 deg |
| typ | 30.72 | 16, +0.137 V, 1.49 MHz | 17, 16, -0.072 V, 2.94 MHz, 58.6 deg |
| fast | 29.28 | 32, +0.053 V, 1.48 MHz | 32, 19, +0.053 V, 1.91 MHz, 59.8 deg |
| fast | 30.00 | 20, +0.098 V, 1.33 MHz | 20, 17, +0.098 V, 1.67 MHz, 59.2 deg |
| fast | 30.72 | 9, +0.107 V, 1.33 MHz | 9, 15, +0.106 V, 1.63 MHz, 59.0 deg |

The slow parameter file is typed in and is not part of the pump table. With the new table its bandwidth is 4.74, 2.74 and 3.77 MHz (phase margin 52.6, 60.5 and 56.8 deg), against 3.76, 2.07 and 2.96 MHz before. At N = 30.00 the locked phase error there peaks at 11.9 ps with Icp code 20, against 8.9 ps with code 12 (same band 38 and trim code 13), so the wake never settles within 10 ps.

At fast the three channels keep their bands, because k is the nearer band in frequency there. The lock points stay above mid-window since the gain curve is steeper below it. The rise in bandwidth at fast comes from the new pump table alone.

Two limits remain and belong to the oscillator bank rather than the search. Between some adjacent bands the step is large enough that no band locks within 0.12 V of mid-window. Over channels from 29.00 to 30.72 in steps of 0.002, this holds for 35 of 861 channels at typ (worst 0.155 V) and 14 at fast (worst 0.140 V). Also, the oscillator gain changes from about -50 to -22 MHz/V across the 0.24 V lock window, so the loop gain of one table entry spans 0.72 to 1.40 of nominal. This is nearly the whole 2:1 range of the bandwidth row, and the typical lock points below mid-window already sit at 2.90 to 2.97 MHz.
