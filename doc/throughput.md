# Simulator throughput

The loop benches and the model bench are the longest runs of the project, so their cost is recorded here from the last whole CI run (`.ci/run` on a clean clone, 8 cores, ngspice 45 with one thread a run, schematic netlists). CPU time is the sum of the ngspice runs of one bench at one corner, as each bench logs them.

## Benches

| Bench | Corner | CPU | Of which | Time points of the main deck |
| --- | --- | --- | --- | --- |
| loop_tran | typ | 67 min | block fits 18 min, chain runs 11 min, whole deck 30.3 min | 43,003 (23.7 a second) |
| loop_tran | fast | 65 min | whole deck 33.2 min | 48,925 (24.6 a second) |
| loop_tran | slow | 17 min | stops in the chain fit | |
| loop_settle | typ | 62 min | settling run 31.9 min, 201 cycles | 72,516 (37.9 a second) |
| loop_settle | fast | 57 min | settling run 28.2 min, 163 cycles | 63,721 (37.6 a second) |
| loop_settle | slow | 18 min | stops in the chain fit | |
| model | typ, slow, fast | 18 min each | block fits; the model itself takes seconds | |

Every other bench (vco_bands, cp_charge, gate, mmd, div2, amp, pfd, dtc, bbpd, cp, filter_leak, vco, logic) takes between a few seconds and 9 minutes a corner, about 60 CPU minutes over the three corners. The three planted faults took 638 s of wall time, most of it the model bench rerun at every corner.

## CI

The whole `.ci/run` took 87 minutes (5211 s) on 8 cores, of which sign-off's spec check took 73 minutes and its fault check 11 minutes. The wall time is set by `loop_tran` at typ and fast. Total CPU is about 450 minutes.

Both figures are over the aims of 45 minutes of wall time and 240 minutes of CPU. A two-core machine would need close to four hours, over CI's 120-minute limit. Most of the excess is the block fits, which the model bench, `loop_tran` and `loop_settle` each run again at every corner (about 18 CPU minutes each, 160 minutes in all), because benches share no results. The DTC table (6.5 minutes) and the chain runs at three bands (3 to 4 minutes each) are the largest fits. `loop_settle` also costs twice its first estimate, because its settling run takes about 38 time points a second on the DTC, PFD, pump and filter transistors and needs the full 200 cycles at typ.

## CI run of 21 December

The block fits have gained three runs of the PFD, pump, amplifier and bias into the free filter and a short start-up run of the oscillator from park, and the slow corner now runs the model bench and both loop benches to the end. In the CI run of 21 December on a clean clone (8 cores) the whole `.ci/run` took 6484 s (108 minutes), of which sign-off's spec check took 5247 s and its fault check 1041 s. All nine model and loop runs started together, so every deck ran on a loaded machine, and the deck times that the benches log are wall times under that load, not CPU times: 28 to 29 minutes for each model bench, 80 to 87 minutes for each loop_tran and 71 to 78 minutes for each loop_settle, 555 minutes in all. The whole decks alone took 30 to 35 minutes each (loop.sp) and 26 to 33 minutes (settle.sp). Both aims, 45 minutes of wall time and 240 minutes of CPU, are still missed, and a two-core machine would not finish within CI's 120 minutes.

## CI run of 21 December, second

After the change of the PFD's reset loop and of the loop benches to the pump table's code, the whole `.ci/run` on a clean clone (8 cores) took 5369 s (89 minutes), of which the spec check took 4171 s and the fault check 989 s. The block fits of each model and loop bench took 25 to 30 CPU minutes at every corner (the DTC table 5.4 to 6.6 minutes, the chain run 3.4 to 4.2 minutes, the three free-filter pump runs 4.6 to 8.3 minutes together). The whole loop deck took 23.7 to 28.4 CPU minutes (40,700 to 49,400 time points at 27 to 29 a second), and the settling run 15.5 to 25.8 CPU minutes (42,800 to 70,400 points at 45 to 46 a second). The settling run ran its full 201 cycles at typ and slow and stopped after 114 at fast. Summed from the CPU times that the benches log, the run used about 625 CPU minutes in the model and loop benches (482 in their block fits, the planted faults' model reruns included, and 143 in the whole and settling decks), beside about 60 minutes in the other block benches, which log no CPU time and are taken from the earlier runs. Both aims, 45 minutes of wall time and 240 minutes of CPU, are still missed.

## CPU of the block fits

The benches now log the wall, user and system seconds of every ngspice run in `run_seconds.txt` in their run folder, so the CPU of each deck is known even when the machine is loaded. From the runs of the loop benches through `signoff sim` at typ, slow and fast on 21 December, on a machine shared by six loop benches and ten block benches, the CPU of one corner's decks was:

| Deck | CPU | Wall under that load |
| --- | --- | --- |
| dtc.sp, all 128 codes | 276 to 287 s | 717 to 744 s |
| chain.sp, and each of the three chain runs at the lock band | 160 to 177 s | 446 to 502 s |
| step_low, step_mid and step_high (pump into the free filter) | 114 to 127 s each | 250 to 297 s |
| charge.sp (pump charge at zero phase error) | 129 to 131 s | 309 to 323 s |
| bands_a.sp and bands_b.sp | 60 to 67 s each | 224 to 245 s |
| sampler.sp | 51 to 56 s | 111 to 121 s |
| lock_charge.sp (charge at the lock point, three trim codes) | 72 to 80 s | 216 to 250 s |
| pump_dc.sp, start.sp, filter.sp | 27 s together | |
| preset.sp of loop_tran (whole deck, 21 ns) | 353 to 425 s | 356 to 429 s |
| preset.sp of loop_settle | 32 to 38 s | 53 to 61 s |

The whole set of block fits takes about 19 CPU minutes a corner. The wall times that earlier runs logged for the fits (24 to 30 minutes) were wall times on a loaded machine and overstate their CPU by up to three times.

Since these runs, `loop_settle` runs only the fits that place the loop (bands, the chain at band 32, and the DTC at codes 0 and 127 for its range, about 5 CPU minutes instead of 19), because it needs no loop model. The DTC run at codes 0 and 127 takes 8 CPU seconds and gave a range of 427.60 ps at typ against 427.62 ps from the full table of the same corner (ngspice on the run folder's netlists, outside sign-off). Both loop benches take the sink trim from `lock_charge.sp` and run up to four ngspice runs at a time (two before).

The settling run stops once its detector in the Icarus logic has seen 20 reference cycles in a row within 8 ps, and otherwise runs 200 cycles. In the runs of 21 December it stopped after 117 cycles at fast, while at typ and slow it ran all 201 cycles (32.3 and 28.7 CPU minutes), although the waveform's error stayed within 8 ps over the last 60 cycles or more. The detector takes its edges at the simulator's time points through the bridges, so its view of the error differs from the waveform's, there by enough to leave its band at least once in every 20 cycles. The cause has not been traced further. The row's figure is taken from the waveform, so this costs CPU time only (about 10 CPU minutes at each of those corners).

## Changes for CI's time limit

The CI run of 21 December on the project's CI machine did not finish within its 7200 s, and a local run of the same design on 8 cores was on course for about 95 minutes when it was stopped. Sign-off runs eight bench corners at a time in the order of the locked rows, so `loop_tran` at slow and fast started only after 19 and 25 minutes, behind `vco_bands` (14 to 19 minutes of wall time a corner as one deck) and the mmd bench, and each of its ngspice runs shared the machine with up to 30 others. These changes followed:

| Change | Effect |
| --- | --- |
| `vco_bands` runs its deck as four parts of 16 bands side by side (`benches/vco_bands.sh`, with the parallel runs in `benches/ngspice.sh`) | 3.8 minutes of wall time at typ on a loaded machine, with the same figures (6.9112 and 8.0239 GHz, 53.4 %) |
| `loop_settle` stops after 175 reference cycles where its detector has not stopped it | seven eighths of the settling run's CPU at typ and slow, where the largest error over cycles 155 to 175 was 4.60 and 4.59 ps in the runs above (7.36 and 5.94 ps over cycles 130 to 150) |

| the mmd bench runs its three parts (ratios and park, highest dividing frequency, start from park) as decks of their own side by side (`benches/mmd.sh`) | same figures at typ; the ratios part sets its wall time (about three quarters of the deck's) |
| the model bench, `vco_bands` and the mmd bench run ngspice at nice 10 and `loop_settle` at nice 5 | `loop_tran`, which sets the end of the spec check, gets the cores first while the machine is loaded |

A longest step of 4 ps in place of 2.7 ps for the whole deck and the chain and start runs was tried in a CI run on a clean clone and taken back. It saved less than expected (38,422 time points at typ against 42,919, since most steps are set by the local truncation error), and at slow the trapezoidal error of the longer step moved the deck's lock point out of the control window, so that `loop_tran` stopped there (see the failure note on the 4 ps step).

With these changes and the 4 ps step, `.ci/run` on a clean clone (8 cores) took 4939 s (82 minutes): 3.5 minutes of build and tests, 4099 s for the spec check and 629 s for the three planted faults, which were all caught. `loop_tran` at fast started 25 minutes into the spec check and ended it. With the step back at 2.7 ps its whole deck takes about a tenth longer, so a run of this design should take about 86 minutes here. The ngspice runs of the model and loop benches in that spec check used 289 CPU minutes, summed from their `run_seconds.txt` (with `loop_tran` at slow stopped before its whole deck); the block benches and the faults' reruns log no CPU time and are not in that sum. The CI machine took 1.39 times as long as this one for the spec check of the run before, so this design is still close to CI's limit of 120 minutes there, and both aims, 45 minutes of wall time and 240 minutes of CPU, are still missed.
